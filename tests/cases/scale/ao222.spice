* ao222
.subckt ao222 A1 A2 B1 B2 C1 C2 X VDD VSS
MN0 X_N A1 n1 VSS sg13_lv_nmos w=740n l=130n ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MN2 X_N B1 n2 VSS sg13_lv_nmos w=740n l=130n ng=1
MN3 n2 B2 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MN4 X_N C1 n3 VSS sg13_lv_nmos w=740n l=130n ng=1
MN5 n3 C2 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 p1 A1 VDD VDD sg13_lv_pmos w=1.4u l=130n ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos w=1.4u l=130n ng=1
MP2 p2 B1 p1 VDD sg13_lv_pmos w=1.4u l=130n ng=1
MP3 p2 B2 p1 VDD sg13_lv_pmos w=1.4u l=130n ng=1
MP4 X_N C1 p2 VDD sg13_lv_pmos w=1.4u l=130n ng=1
MP5 X_N C2 p2 VDD sg13_lv_pmos w=1.4u l=130n ng=1
MN6 X X_N VSS VSS sg13_lv_nmos w=1.48u l=130n ng=1
MP6 X X_N VDD VDD sg13_lv_pmos w=2.24u l=130n ng=1
.ends ao222
