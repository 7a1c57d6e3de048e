* fl_inv_1
.subckt fl_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends fl_inv_1
