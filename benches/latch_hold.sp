* fl_dlhq_1 hold at EN falling, both D edges, into the input of fl_buf_2
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
.param edge=20p
.param offset_rise=0
.param offset_fall=0
.include dut.sp

VVDD VDD 0 {supply}
VVSS VSS 0 0

* INPUTS
* EN falls at 1 ns with Q low, and D rises offset_rise later. EN opens again from 2 to 4 ns, so Q is high when
* EN falls at 4 ns, and D falls offset_fall later. The sources are inverted because fl_inv_1 drives both pins.
VD d_n 0 PWL(0 {supply} {1n+offset_rise} {supply} {1n+offset_rise+edge} 0 {4n+offset_fall} 0 {4n+offset_fall+edge} {supply})
VEN en_n 0 PWL(0 0 1n 0 {1n+edge} {supply} 2n {supply} {2n+edge} 0 4n 0 {4n+edge} {supply})

* LATCH AND LOAD
XDD d_n d VDD VSS fl_inv_1
XDE en_n en VDD VSS fl_inv_1
XOURS d en q VDD VSS latch
XLOAD b q VDD VSS sg13g2_buf_2
CWIRE q 0 1f

* EDGES AT THE PINS
.meas tran en_fall_1 when v(en)={supply/2} fall=1
.meas tran en_fall_2 when v(en)={supply/2} fall=2
.meas tran d_rise when v(d)={supply/2} rise=1
.meas tran d_fall when v(d)={supply/2} fall=1

* Q AFTER EACH EN FALL
.meas tran q_peak_rise max v(q) from=1n to=1.95n
.meas tran q_dip_fall min v(q) from=4n to=5.95n

.tran 5p 6n 0 5p
.end
