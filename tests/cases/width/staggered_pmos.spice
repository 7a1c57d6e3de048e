* staggered_pmos: two narrow PMOS of no common net, one against each edge of the P band
.subckt staggered_pmos A X Y Z VDD VSS
MN0 X A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 X A VDD VDD sg13_lv_pmos w=560n l=130n ng=1
MP1 Y A Z VDD sg13_lv_pmos w=560n l=130n ng=1
.ends staggered_pmos
