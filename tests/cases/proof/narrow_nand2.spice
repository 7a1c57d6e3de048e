* narrow_nand2: a NAND2 of minimum-width devices
.subckt narrow_nand2 A B Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=300n l=130n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=300n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=300n l=130n ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=300n l=130n ng=1
.ends narrow_nand2
