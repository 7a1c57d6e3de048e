* buf4
.subckt buf4 A X VDD VSS
MN0 X_N A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 X_N A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN1 X X_N VSS VSS sg13_lv_nmos w=2.22u l=130n ng=1
MP1 X X_N VDD VDD sg13_lv_pmos w=3.36u l=130n ng=1
.ends buf4
