* dlatch_buf
.subckt dlatch_buf D EN Q VDD VSS
MN0 D_N D VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP0 D_N D VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN1 EN_N EN VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP1 EN_N EN VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN2 X EN n1 VSS sg13_lv_nmos w=740n l=130n ng=1
MN3 n1 D_N VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP2 p1 D_N VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP3 X EN_N p1 VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN4 X EN_N n2 VSS sg13_lv_nmos w=420n l=130n ng=1
MN5 n2 X_N VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP4 p2 X_N VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MP5 X EN p2 VDD sg13_lv_pmos w=420n l=130n ng=1
MN6 X_N X VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP6 X_N X VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN7 Q X_N VSS VSS sg13_lv_nmos w=1.48u l=130n ng=1
MP7 Q X_N VDD VDD sg13_lv_pmos w=2.24u l=130n ng=1
.ends dlatch_buf
