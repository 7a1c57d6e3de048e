* fl_tap
.subckt fl_tap VDD VSS
* flatch: tie VDD nwell
* flatch: tie VSS substrate
.ends fl_tap
