vswr: 24 ghz tone of -2 dbm available into a 2:1 load at reflection angle phase (degrees), high range
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra

* -2 dbm available from 50 ohm, ramped over 10 cycles from 1 ns
.param pin_dbm=-2 vpk='2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))'
bsig sig gnd v='vpk*sin(2*3.14159265*24e9*(time-1n))*min(1, max(0, (time-1n)*24e9/10))'
rsig sig rfin 50

* 2:1 load, gamma = exp(j phase)/3, as r in series with l or c at 24 ghz
* both l and c are always placed, each carrying 1 mohm of reactance beyond its share of x,
* so that x = 0 (0 and 180 degrees) needs no zero inductor or infinite capacitor
.param phase=0
.param rad={phase*3.14159265/180} w0={2*3.14159265*24e9}
.param rload={400/(10 - 6*cos(rad))} xload={300*sin(rad)/(10 - 6*cos(rad))}
.param lload={(max(xload, 0) + 1m)/w0} cload={1/(w0*(max(-xload, 0) + 1m))}
vload rfout load_r 0
rmis load_r load_l {rload}
lmis load_l load_c {lload}
cmis load_c gnd {cload}

.save v(rfout) i(vload) v(sup) v(board) i(vsup) v(xdut.line)
.save v(xdut.xcore.xdrv.c1) v(xdut.xcore.xdrv.e1) v(xdut.xcore.out_d) v(xdut.xcore.xdrv.cb)
.save v(xdut.xcore.c_p) v(xdut.xcore.c_n) v(xdut.xcore.xcb.base1) v(xdut.xcore.xcb.base2) v(xdut.xcore.xcb.base3) v(xdut.xcore.xcb.base4)
.save l.xdut.xcore.xobal.lp1#branch l.xdut.xcore.xobal.lp2#branch

* thermal nodes and ballast nets of the eight pair devices by name, for hog.raw; a
* renamed device in the extraction leaves its vector unknown and voids the run
.save v(xdut.xcore.xcb.xqp1.t) v(xdut.xcore.xcb.xqp2.t) v(xdut.xcore.xcb.xqp3.t) v(xdut.xcore.xcb.xqp4.t)
.save v(xdut.xcore.xcb.xqn1.t) v(xdut.xcore.xcb.xqn2.t) v(xdut.xcore.xcb.xqn3.t) v(xdut.xcore.xcb.xqn4.t)
.save v(xdut.xcore.e_p) v(xdut.xcore.xcb.ep1) v(xdut.xcore.xcb.ep2) v(xdut.xcore.xcb.ep3) v(xdut.xcore.xcb.ep4)
.save v(xdut.xcore.e_n) v(xdut.xcore.xcb.en1) v(xdut.xcore.xcb.en2) v(xdut.xcore.xcb.en3) v(xdut.xcore.xcb.en4)

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
* 12 ns, the 10 ns of tran_hi and 2 ns more for the mismatched load to settle
tran 1p 12n 0 2p

* pair current and base line, last nanosecond
meas tran ip avg l.xdut.xcore.xobal.lp1#branch from=11n to=12n
meas tran in avg l.xdut.xcore.xobal.lp2#branch from=11n to=12n
meas tran line_v avg v(xdut.line) from=11n to=12n
let pair_ma = 1e3*(abs(ip) + abs(in))
echo "pair_ma = $&pair_ma"

let vout = v(rfout)
let iload = i(vload)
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
wrdata tran.dat vout iload psup vce_q1 vcb_cas_q2 vcb_pair_p1 vcb_pair_p2 vcb_pair_p3 vcb_pair_p4 vcb_pair_n1 vcb_pair_n2 vcb_pair_n3 vcb_pair_n4

write hog.raw v(xdut.xcore.xcb.xqp1.t) v(xdut.xcore.xcb.xqp2.t) v(xdut.xcore.xcb.xqp3.t) v(xdut.xcore.xcb.xqp4.t) v(xdut.xcore.xcb.xqn1.t) v(xdut.xcore.xcb.xqn2.t) v(xdut.xcore.xcb.xqn3.t) v(xdut.xcore.xcb.xqn4.t) v(xdut.xcore.e_p) v(xdut.xcore.xcb.ep1) v(xdut.xcore.xcb.ep2) v(xdut.xcore.xcb.ep3) v(xdut.xcore.xcb.ep4) v(xdut.xcore.e_n) v(xdut.xcore.xcb.en1) v(xdut.xcore.xcb.en2) v(xdut.xcore.xcb.en3) v(xdut.xcore.xcb.en4)
.endc
.end
