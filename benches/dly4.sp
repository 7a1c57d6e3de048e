* fl_dly4_1 against the latch and two levels of fl_xnor2_1, with sg13g2_dlygate4sd3_1 beside it: one MOUSETRAP stage
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
.param edge=20p
.include dut.sp

VVDD VDD 0 {supply}
VVSS VSS 0 0

* INPUTS
* The request and one data bit change together, each through fl_inv_1. Until 5 ns the launching latches
* are transparent and D launches both edges. Then EN falls, D changes while the latches are closed, and
* EN rising launches each edge, as after a stall. EN comes through fl_inv_1 and the kit's sg13g2_buf_2
* schematic, which stands for fl_buf_2.
VD d_n 0 PWL(0 {supply} 1n {supply} {1n+edge} 0 3n 0 {3n+edge} {supply} 5.5n {supply} {5.5n+edge} 0 8.5n 0 {8.5n+edge} {supply})
XDR d_n dr VDD VSS fl_inv_1
XDD d_n dd VDD VSS fl_inv_1
VEN en_n 0 PWL(0 0 5n 0 {5n+edge} {supply} 6.5n {supply} {6.5n+edge} 0 8n 0 {8n+edge} {supply} 9.5n {supply} {9.5n+edge} 0)
XDE en_n en_b VDD VSS fl_inv_1
XEN en en_b VDD VSS sg13g2_buf_2

* REQUEST PATH
* done_N also drives A of this stage's controller and B of the stage before, each into fl_buf_2's input.
XREQ dr en done VDD VSS latch
XDLY done req VDD VSS dly4
XNEXTR req VDD nqr VDD VSS latch
XCTLN done VSS ctl_n VDD VSS controller
XBUFN bn ctl_n VDD VSS sg13g2_buf_2
CWN ctl_n 0 1f
XCTLP VDD done ctl_p VDD VSS controller
XBUFP bp ctl_p VDD VSS sg13g2_buf_2
CWP ctl_p 0 1f

* KIT DELAY CELL
* The same request path with sg13g2_dlygate4sd3_1, as signoff extracts it, in place of fl_dly4_1.
XREQK dr en donek VDD VSS latch
XDLYK donek reqk VDD VSS kit_dly4
XNEXTK reqk VDD nqk VDD VSS latch
XCTLNK donek VSS ctl_nk VDD VSS controller
XBUFNK bnk ctl_nk VDD VSS sg13g2_buf_2
CWNK ctl_nk 0 1f
XCTLPK VDD donek ctl_pk VDD VSS controller
XBUFPK bpk ctl_pk VDD VSS sg13g2_buf_2
CWPK ctl_pk 0 1f

* DATA PATH
* Two levels of fl_xnor2_1 with B tied high pass the bit unchanged.
XDATA dd en q VDD VSS latch
XL1 q VDD l1 VDD VSS controller
XL2 l1 VDD l2 VDD VSS controller
XNEXTD l2 VDD nqd VDD VSS latch

* PATHS, D TO THE NEXT LATCH'S D
.meas tran request_rise trig v(dr) val={supply/2} rise=1 targ v(req) val={supply/2} rise=1
.meas tran request_fall trig v(dr) val={supply/2} fall=1 targ v(req) val={supply/2} fall=1
.meas tran data_rise trig v(dd) val={supply/2} rise=1 targ v(l2) val={supply/2} rise=1
.meas tran data_fall trig v(dd) val={supply/2} fall=1 targ v(l2) val={supply/2} fall=1

* PATHS LAUNCHED BY EN RISING
.meas tran request_en_rise trig v(en) val={supply/2} rise=1 targ v(req) val={supply/2} rise=2
.meas tran request_en_fall trig v(en) val={supply/2} rise=2 targ v(req) val={supply/2} fall=2
.meas tran data_en_rise trig v(en) val={supply/2} rise=1 targ v(l2) val={supply/2} rise=2
.meas tran data_en_fall trig v(en) val={supply/2} rise=2 targ v(l2) val={supply/2} fall=2

* PARTS
.meas tran latch_rise trig v(dr) val={supply/2} rise=1 targ v(done) val={supply/2} rise=1
.meas tran latch_fall trig v(dr) val={supply/2} fall=1 targ v(done) val={supply/2} fall=1
.meas tran dly4_rise trig v(done) val={supply/2} rise=1 targ v(req) val={supply/2} rise=1
.meas tran dly4_fall trig v(done) val={supply/2} fall=1 targ v(req) val={supply/2} fall=1

.meas tran kit_request_rise trig v(dr) val={supply/2} rise=1 targ v(reqk) val={supply/2} rise=1
.meas tran kit_request_fall trig v(dr) val={supply/2} fall=1 targ v(reqk) val={supply/2} fall=1
.meas tran kit_dly4_rise trig v(donek) val={supply/2} rise=1 targ v(reqk) val={supply/2} rise=1
.meas tran kit_dly4_fall trig v(donek) val={supply/2} fall=1 targ v(reqk) val={supply/2} fall=1

.tran 5p 11n 0 5p
.end
