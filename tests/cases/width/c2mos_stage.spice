* c2mos_stage
.subckt c2mos_stage D EN EN_N X VDD VSS
MP0 p1 D VDD VDD sg13_lv_pmos w=1.2u l=130n ng=1
MP1 X EN_N p1 VDD sg13_lv_pmos w=1.2u l=130n ng=1
MN0 X EN n1 VSS sg13_lv_nmos w=740n l=130n ng=1
MN1 n1 D VSS VSS sg13_lv_nmos w=740n l=130n ng=1
.ends c2mos_stage
