* taper_stack
.subckt taper_stack A Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=740n l=130n ng=1
MN1 n1 A n2 VSS sg13_lv_nmos w=550n l=130n ng=1
MN2 n2 A VSS VSS sg13_lv_nmos w=300n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends taper_stack
