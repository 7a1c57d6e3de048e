* wide_supply_300: a pseudo-NMOS inverter, its VSS strip 140 nm from the landing of the grounded PMOS gate
.subckt wide_supply_300 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 Y VSS VDD VDD sg13_lv_pmos w=500n l=130n ng=1
.ends wide_supply_300
