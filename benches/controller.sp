* fl_xnor2_1 controller: the four MOUSETRAP loop events into the input of fl_buf_2
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
.param edge=20p
.include dut.sp

VVDD VDD 0 {supply}
VVSS VSS 0 0

* INPUTS
* A (done_N) and B (done_N+1) come through fl_inv_1, in the loop's order A, B, A, B.
VA a_n 0 PWL(0 {supply} 0.5n {supply} {0.5n+edge} 0 3.5n 0 {3.5n+edge} {supply})
VB b_n 0 PWL(0 {supply} 2n {supply} {2n+edge} 0 5n 0 {5n+edge} {supply})
XDA a_n a VDD VSS fl_inv_1
XDB b_n b VDD VSS fl_inv_1

* CONTROLLER AND LOAD
* The driver writes bench_load: fl_buf_2's input and 1 fF of wire for the study, a capacitor for the kit's
* Liberty check. fl_buf_2 is not drawn yet, so the kit's sg13g2_buf_2 schematic stands for it.
XDUT a b y VDD VSS controller
VSENSE y y_load 0
XLOAD y_load VDD VSS bench_load

* LOOP EVENTS
.meas tran xnor_a_rise trig v(a) val={supply/2} rise=1 targ v(y) val={supply/2} fall=1
.meas tran xnor_b_rise trig v(b) val={supply/2} rise=1 targ v(y) val={supply/2} rise=1
.meas tran xnor_a_fall trig v(a) val={supply/2} fall=1 targ v(y) val={supply/2} fall=2
.meas tran xnor_b_fall trig v(b) val={supply/2} fall=1 targ v(y) val={supply/2} rise=2

* INPUT SLEWS, 20% TO 80%
.meas tran slew_a_rise trig v(a) val={0.2*supply} rise=1 targ v(a) val={0.8*supply} rise=1
.meas tran slew_b_rise trig v(b) val={0.2*supply} rise=1 targ v(b) val={0.8*supply} rise=1
.meas tran slew_a_fall trig v(a) val={0.8*supply} fall=1 targ v(a) val={0.2*supply} fall=1
.meas tran slew_b_fall trig v(b) val={0.8*supply} fall=1 targ v(b) val={0.2*supply} fall=1

* CHARGE INTO THE LOAD WHILE Y RISES ON B
.meas tran load_charge integ i(VSENSE) from=1.9n to=3.4n

.tran 5p 6.5n 0 5p
.end
