* fl_dlhq_1
.subckt fl_dlhq_1 D EN Q VDD VSS
MN0 EN_N EN VSS VSS sg13_lv_nmos w=550n l=130n ng=1
MP0 EN_N EN VDD VDD sg13_lv_pmos w=825n l=130n ng=1
MN1 X EN n1 VSS sg13_lv_nmos w=700n l=130n ng=1
MN2 n1 D VSS VSS sg13_lv_nmos w=700n l=130n ng=1
MP1 p1 D VDD VDD sg13_lv_pmos w=1.28u l=130n ng=1
MP2 X EN_N p1 VDD sg13_lv_pmos w=1.28u l=130n ng=1
MN3 X EN_N n2 VSS sg13_lv_nmos w=420n l=130n ng=1
MN4 n2 Q VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP3 p2 Q VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MP4 X EN p2 VDD sg13_lv_pmos w=420n l=130n ng=1
MN5 Q X VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP5 Q X VDD VDD sg13_lv_pmos w=640n l=130n ng=1
.ends fl_dlhq_1
