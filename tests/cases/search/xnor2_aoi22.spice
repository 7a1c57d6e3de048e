* xnor2_aoi22
.subckt xnor2_aoi22 A B Y VDD VSS
* flatch: match A B
MN0 A_N A VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP0 A_N A VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN1 B_N B VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP1 B_N B VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN2 Y A n1 VSS sg13_lv_nmos w=740n l=130n ng=1
MN3 n1 B_N VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MN4 Y A_N n2 VSS sg13_lv_nmos w=740n l=130n ng=1
MN5 n2 B VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP2 p1 A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP3 p1 B_N VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP4 Y A_N p1 VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP5 Y B p1 VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends xnor2_aoi22
