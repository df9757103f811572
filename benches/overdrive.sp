overdrive: 24 ghz tone of +4 dbm available, high range, peak junction voltages
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra

* +4 dbm available from 50 ohm, ramped over 10 cycles from 1 ns
.param pin_dbm=4 vpk='2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))'
bsig sig gnd v='vpk*sin(2*3.14159265*24e9*(time-1n))*min(1, max(0, (time-1n)*24e9/10))'
rsig sig rfin 50
rload rfout gnd 50

.save v(rfout) v(sup) v(board) i(vsup)
.save v(xdut.xcore.xdrv.c1) v(xdut.xcore.xdrv.e1) v(xdut.xcore.out_d) v(xdut.xcore.xdrv.cb)
.save v(xdut.xcore.c_p) v(xdut.xcore.c_n) v(xdut.xcore.xcb.base1) v(xdut.xcore.xcb.base2) v(xdut.xcore.xcb.base3) v(xdut.xcore.xcb.base4)

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
* 8 ns, because 30 ns runs at tt, ff_cold and ss_hot reached each peak of the whole record
* within 4 mv by 8 ns, while 6 ns left the cascode 17 mv short at ff_cold
tran 1p 8n 0 2p
let vout = v(rfout)
let psup = (v(sup) - v(board))*(-i(vsup))
let vce_q1 = v(xdut.xcore.xdrv.c1) - v(xdut.xcore.xdrv.e1)
let vcb_cas_q2 = v(xdut.xcore.out_d) - v(xdut.xcore.xdrv.cb)
let vcb_pair_p1 = v(xdut.xcore.c_p) - v(xdut.xcore.xcb.base1)
let vcb_pair_p2 = v(xdut.xcore.c_p) - v(xdut.xcore.xcb.base2)
let vcb_pair_p3 = v(xdut.xcore.c_p) - v(xdut.xcore.xcb.base3)
let vcb_pair_p4 = v(xdut.xcore.c_p) - v(xdut.xcore.xcb.base4)
let vcb_pair_n1 = v(xdut.xcore.c_n) - v(xdut.xcore.xcb.base1)
let vcb_pair_n2 = v(xdut.xcore.c_n) - v(xdut.xcore.xcb.base2)
let vcb_pair_n3 = v(xdut.xcore.c_n) - v(xdut.xcore.xcb.base3)
let vcb_pair_n4 = v(xdut.xcore.c_n) - v(xdut.xcore.xcb.base4)
wrdata overdrive.dat vout psup vce_q1 vcb_cas_q2 vcb_pair_p1 vcb_pair_p2 vcb_pair_p3 vcb_pair_p4 vcb_pair_n1 vcb_pair_n2 vcb_pair_n3 vcb_pair_n4
.endc
.end
