* off_nmos: an inverter with a gate-isolated NMOS beside its output
.subckt off_nmos A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MN1 Y VSS VSS VSS sg13_lv_nmos w=300n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends off_nmos
