* fl_xnor2_1 schematic as a netlist of kit devices, for the characteriser's tests
.subckt fl_xnor2_1 A B Y VDD VSS
XN0 A_N A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
XP0 A_N A VDD VDD sg13_lv_pmos w=1.11u l=130n ng=1
XN1 B_N B VSS VSS sg13_lv_nmos w=740n l=130n ng=1
XP1 B_N B VDD VDD sg13_lv_pmos w=1.11u l=130n ng=1
XN2 Y A n1 VSS sg13_lv_nmos w=370n l=130n ng=1
XN3 n1 B_N VSS VSS sg13_lv_nmos w=370n l=130n ng=1
XN4 Y A_N n2 VSS sg13_lv_nmos w=550n l=130n ng=1
XN5 n2 B VSS VSS sg13_lv_nmos w=550n l=130n ng=1
XP2 p2 A VDD VDD sg13_lv_pmos w=740n l=130n ng=1
XP3 p1 B_N VDD VDD sg13_lv_pmos w=1.28u l=130n ng=1
XP4 Y A_N p1 VDD sg13_lv_pmos w=1.28u l=130n ng=1
XP5 Y B p2 VDD sg13_lv_pmos w=740n l=130n ng=1
.ends fl_xnor2_1
