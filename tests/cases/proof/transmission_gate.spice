* transmission_gate: one NMOS and one PMOS between A and Y
.subckt transmission_gate A EN EN_N Y VDD VSS
MN0 Y EN A VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 Y EN_N A VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends transmission_gate
