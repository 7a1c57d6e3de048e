* wide_pair_300: the output strips 140 nm apart, 300 nm across together, the N strip 1005 nm long
.subckt wide_pair_300 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends wide_pair_300
