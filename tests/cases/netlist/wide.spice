* wide inverter, folded into fingers
.subckt wide A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130n ng=1
MP0 Y A VDD VDD
+ sg13_lv_pmos w=2.24u l=130n ng=1
.ends wide
