* a deck with an element that ngspice cannot read
.temp 25
VIN in 0 PWL(0 0 1n 0 1.001n 1.2)
R1 in out
Q9 out 0 nomodel
.tran 1p 2n
.end
