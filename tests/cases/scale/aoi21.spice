* aoi21
.subckt aoi21 A1 A2 B Y VDD VSS
MN0 Y A1 n1 VSS sg13_lv_nmos w=740n l=130n ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MN2 Y B VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP2 Y B p1 VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends aoi21
