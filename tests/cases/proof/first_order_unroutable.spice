* first_order_unroutable: a netlist drawn at random, whose first proposed order at 5 sites does not route
.subckt first_order_unroutable A B C Y VDD VSS
MN0 n1 A Y VSS sg13_lv_nmos w=370n l=130n ng=1
MN1 VSS B n1 VSS sg13_lv_nmos w=300n l=130n ng=1
MP0 p2 C p1 VDD sg13_lv_pmos w=300n l=130n ng=1
MP1 VDD C p1 VDD sg13_lv_pmos w=840n l=130n ng=1
MP2 VDD A Y VDD sg13_lv_pmos w=300n l=130n ng=1
.ends first_order_unroutable
