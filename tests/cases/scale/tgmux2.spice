* tgmux2
.subckt tgmux2 A0 A1 S X VDD VSS
MN0 S_N S VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP0 S_N S VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN1 A0_N A0 VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP1 A0_N A0 VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN2 A1_N A1 VSS VSS sg13_lv_nmos w=370n l=130n ng=1
MP2 A1_N A1 VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MN3 X_N S_N A0_N VSS sg13_lv_nmos w=740n l=130n ng=1
MP3 X_N S A0_N VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN4 X_N S A1_N VSS sg13_lv_nmos w=740n l=130n ng=1
MP4 X_N S_N A1_N VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN5 X X_N VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP5 X X_N VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends tgmux2
