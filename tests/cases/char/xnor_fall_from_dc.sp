* fl_xnor2_1 A falling with B low from its own operating point, 10 ps slew, 8 fF, tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include fl_xnor2_1.spice
VVDD VDD 0 1.2
VVSS VSS 0 0
VB B 0 0
VA A 0 PWL(0 1.2 0.1n 1.2 0.116667n 0)
XDUT A B Y VDD VSS fl_xnor2_1
CLOAD Y 0 0.008p
.tran 1p 3.2n 0 1p
.meas tran delay_fall_edge trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
.end
