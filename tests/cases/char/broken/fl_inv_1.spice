* fl_inv_1 with a device model that the kit does not have
.subckt fl_inv_1 A Y VDD VSS
X0 Y A VSS VSS no_such_device w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends fl_inv_1
