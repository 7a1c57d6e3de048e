* overlapped_pmos: two PMOS of no common net, too wide to clear each other across the P band
.subckt overlapped_pmos A X Y Z VDD VSS
MN0 X A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 X A VDD VDD sg13_lv_pmos w=640n l=130n ng=1
MP1 Y A Z VDD sg13_lv_pmos w=640n l=130n ng=1
.ends overlapped_pmos
