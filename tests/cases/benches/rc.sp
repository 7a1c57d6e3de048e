* first-order RC against its hand value
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
VIN in 0 PWL(0 0 1n 0 1.001n {supply})
R1 in out 1k
C1 out 0 1p
.meas tran delay trig v(in) val={supply/2} rise=1 targ v(out) val={supply/2} rise=1
.tran 1p 6n 0 1p
.end
