* unequal_inverter
.subckt unequal_inverter A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=150n ng=1
.ends unequal_inverter
