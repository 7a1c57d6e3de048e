* fl_dlhq_1 beside the extracted sg13g2_dlhq_1: D to Q transparent and EN to Q, into the input of fl_buf_2
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
.param edge=20p
.include dut.sp

VVDD VDD 0 {supply}
VVSS VSS 0 0

* INPUTS
* D and EN come through fl_inv_1, so the sources are inverted. EN is high (transparent) until 4 ns.
* D rises and falls while transparent, then changes while opaque and is taken by EN rising.
VD d_n 0 PWL(0 {supply} 1n {supply} {1n+edge} 0 2.5n 0 {2.5n+edge} {supply} 5n {supply} {5n+edge} 0 8.5n 0 {8.5n+edge} {supply})
VEN en_n 0 PWL(0 0 4n 0 {4n+edge} {supply} 6n {supply} {6n+edge} 0 7.5n 0 {7.5n+edge} {supply} 9.5n {supply} {9.5n+edge} 0)

* LATCHES AND LOADS
* fl_buf_2 is not drawn yet, so the kit's sg13g2_buf_2 schematic stands for its input.
XDD1 d_n d1 VDD VSS fl_inv_1
XDE1 en_n en1 VDD VSS fl_inv_1
XOURS d1 en1 q1 VDD VSS latch
XLOAD1 b1 q1 VDD VSS sg13g2_buf_2
CWIRE1 q1 0 1f

XDD2 d_n d2 VDD VSS fl_inv_1
XDE2 en_n en2 VDD VSS fl_inv_1
XKIT d2 en2 q2 VDD VSS kit_latch
XLOAD2 b2 q2 VDD VSS sg13g2_buf_2
CWIRE2 q2 0 1f

* OURS
.meas tran latch_dq_rise trig v(d1) val={supply/2} rise=1 targ v(q1) val={supply/2} rise=1
.meas tran latch_dq_fall trig v(d1) val={supply/2} fall=1 targ v(q1) val={supply/2} fall=1
.meas tran latch_enq_rise trig v(en1) val={supply/2} rise=1 targ v(q1) val={supply/2} rise=2
.meas tran latch_enq_fall trig v(en1) val={supply/2} rise=2 targ v(q1) val={supply/2} fall=2
.meas tran latch_held_low find v(q1) at=5.9n
.meas tran latch_held_high find v(q1) at=9.4n

* KIT
.meas tran kit_dq_rise trig v(d2) val={supply/2} rise=1 targ v(q2) val={supply/2} rise=1
.meas tran kit_dq_fall trig v(d2) val={supply/2} fall=1 targ v(q2) val={supply/2} fall=1
.meas tran kit_enq_rise trig v(en2) val={supply/2} rise=1 targ v(q2) val={supply/2} rise=2
.meas tran kit_enq_fall trig v(en2) val={supply/2} rise=2 targ v(q2) val={supply/2} fall=2
.meas tran kit_held_low find v(q2) at=5.9n
.meas tran kit_held_high find v(q2) at=9.4n

.tran 5p 11n 0 5p
.end
