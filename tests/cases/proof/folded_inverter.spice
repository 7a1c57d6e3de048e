* folded_inverter: two N and two P fingers, each pair interchangeable
.subckt folded_inverter A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.5u l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=2.8u l=130n ng=1
.ends folded_inverter
