* mux2
.subckt mux2 A0 A1 S X VDD VSS
MN0 S_N S VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP0 S_N S VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN1 X_N A0 n1 VSS sg13_lv_nmos w=740n l=130n ng=1
MN2 n1 S_N VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MN3 X_N A1 n2 VSS sg13_lv_nmos w=740n l=130n ng=1
MN4 n2 S VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP1 p1 A0 VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP2 p1 S_N VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP3 X_N A1 p1 VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP4 X_N S p1 VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN5 X X_N VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP5 X X_N VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends mux2
