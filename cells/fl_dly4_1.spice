* fl_dly4_1
.subckt fl_dly4_1 A X VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=1.1u l=130n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos w=740n l=130n ng=1
MN1 n2 n1 s1 VSS sg13_lv_nmos w=550n l=130n ng=1
MN2 s1 n1 VSS VSS sg13_lv_nmos w=550n l=130n ng=1
MP1 n2 n1 t1 VDD sg13_lv_pmos w=900n l=130n ng=1
MP2 t1 n1 VDD VDD sg13_lv_pmos w=900n l=130n ng=1
MN3 n3 n2 VSS VSS sg13_lv_nmos w=1.1u l=130n ng=1
MP3 n3 n2 VDD VDD sg13_lv_pmos w=740n l=130n ng=1
MN4 X n3 s2 VSS sg13_lv_nmos w=550n l=130n ng=1
MN5 s2 n3 VSS VSS sg13_lv_nmos w=550n l=130n ng=1
MP4 X n3 t2 VDD sg13_lv_pmos w=900n l=130n ng=1
MP5 t2 n3 VDD VDD sg13_lv_pmos w=900n l=130n ng=1
.ends fl_dly4_1
