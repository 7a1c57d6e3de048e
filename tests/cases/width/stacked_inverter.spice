* stacked_inverter
.subckt stacked_inverter A Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=740n l=130n ng=1
MN1 n1 A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 Y A p1 VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends stacked_inverter
