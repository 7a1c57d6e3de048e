* cross_coupled: two narrow inverters in a loop, as in a keeper
.subckt cross_coupled Q QB VDD VSS
MN0 Q QB VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP0 Q QB VDD VDD sg13_lv_pmos w=640n l=130n ng=1
MN1 QB Q VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP1 QB Q VDD VDD sg13_lv_pmos w=640n l=130n ng=1
.ends cross_coupled
