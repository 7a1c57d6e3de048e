* long_gates
.subckt long_gates A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=500n ng=1
MP0 Y B VDD VDD sg13_lv_pmos w=1.12u l=500n ng=1
.ends long_gates
