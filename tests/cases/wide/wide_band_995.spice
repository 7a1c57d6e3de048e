* wide_band_995: the output strips 145 nm apart, the N strip 995 nm long inside the P strip
.subckt wide_band_995 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends wide_band_995
