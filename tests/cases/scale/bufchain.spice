* bufchain
.subckt bufchain A X VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN2 X_N n2 VSS VSS sg13_lv_nmos w=1.48u l=130n ng=1
MP2 X_N n2 VDD VDD sg13_lv_pmos w=2.24u l=130n ng=1
MN3 X X_N VSS VSS sg13_lv_nmos w=2.96u l=130n ng=1
MP3 X X_N VDD VDD sg13_lv_pmos w=4.48u l=130n ng=1
.ends bufchain
