chain_tran: 24 ghz tone of -2 dbm available into the chain, range pin at hi*vdd
.include ../ip/bazra_chain.sp

.include chain_harness.sp

* supply and range pin
.param hi=1
vsup sup board {vdd}
vrng rsrc board {hi*vdd}

xdut rfin rfout vdd vdd_ps gnd iptat iptat_ps range bazra_chain

* -2 dbm available from 50 ohm, ramped over 10 cycles from 1 ns
.param pin_dbm=-2 vpk='2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))'
bsig sig gnd v='vpk*sin(2*3.14159265*24e9*(time-1n))*min(1, max(0, (time-1n)*24e9/10))'
rsig sig rfin 50
rload rfout gnd 50

.save v(rfout) v(sup) v(board) i(vsup) i(lsup_ps)
.save v(xdut.in_ps) l.xdut.lw_mid#branch l.xdut.xps.xcore.lw_cp#branch l.xdut.xps.xcore.lw_cn#branch
.save v(xdut.xdrv.xcore.xdrv.c1) v(xdut.xdrv.xcore.xdrv.e1) v(xdut.xdrv.xcore.out_d) v(xdut.xdrv.xcore.xdrv.cb)
.save v(xdut.xdrv.xcore.c_p) v(xdut.xdrv.xcore.c_n) v(xdut.xdrv.xcore.xcb.base1) v(xdut.xdrv.xcore.xcb.base2) v(xdut.xdrv.xcore.xcb.base3) v(xdut.xdrv.xcore.xcb.base4)
.save v(xdut.xps.xcore.c_p) v(xdut.xps.xcore.c_n)
.save v(xdut.xps.xcore.xcb.base1) v(xdut.xps.xcore.xcb.base2) v(xdut.xps.xcore.xcb.base3) v(xdut.xps.xcore.xcb.base4) v(xdut.xps.xcore.xcb.base5) v(xdut.xps.xcore.xcb.base6)
.save v(xdut.xps.xcore.xcb.base7) v(xdut.xps.xcore.xcb.base8) v(xdut.xps.xcore.xcb.base9) v(xdut.xps.xcore.xcb.base10) v(xdut.xps.xcore.xcb.base11) v(xdut.xps.xcore.xcb.base12)

* thermal nodes and ballast nets of the stage's devices by name, for hog.raw
.save v(xdut.xps.xcore.xcb.xqp1.t) v(xdut.xps.xcore.xcb.xqp2.t) v(xdut.xps.xcore.xcb.xqp3.t) v(xdut.xps.xcore.xcb.xqp4.t) v(xdut.xps.xcore.xcb.xqp5.t) v(xdut.xps.xcore.xcb.xqp6.t)
.save v(xdut.xps.xcore.xcb.xqp7.t) v(xdut.xps.xcore.xcb.xqp8.t) v(xdut.xps.xcore.xcb.xqp9.t) v(xdut.xps.xcore.xcb.xqp10.t) v(xdut.xps.xcore.xcb.xqp11.t) v(xdut.xps.xcore.xcb.xqp12.t)
.save v(xdut.xps.xcore.xcb.xqn1.t) v(xdut.xps.xcore.xcb.xqn2.t) v(xdut.xps.xcore.xcb.xqn3.t) v(xdut.xps.xcore.xcb.xqn4.t) v(xdut.xps.xcore.xcb.xqn5.t) v(xdut.xps.xcore.xcb.xqn6.t)
.save v(xdut.xps.xcore.xcb.xqn7.t) v(xdut.xps.xcore.xcb.xqn8.t) v(xdut.xps.xcore.xcb.xqn9.t) v(xdut.xps.xcore.xcb.xqn10.t) v(xdut.xps.xcore.xcb.xqn11.t) v(xdut.xps.xcore.xcb.xqn12.t)
.save v(xdut.xps.xcore.e_p) v(xdut.xps.xcore.xcb.ep1) v(xdut.xps.xcore.xcb.ep2) v(xdut.xps.xcore.xcb.ep3) v(xdut.xps.xcore.xcb.ep4) v(xdut.xps.xcore.xcb.ep5)
.save v(xdut.xps.xcore.xcb.ep6) v(xdut.xps.xcore.xcb.ep7) v(xdut.xps.xcore.xcb.ep8) v(xdut.xps.xcore.xcb.ep9) v(xdut.xps.xcore.xcb.ep10) v(xdut.xps.xcore.xcb.ep11)
.save v(xdut.xps.xcore.xcb.ep12) v(xdut.xps.xcore.e_n) v(xdut.xps.xcore.xcb.en1) v(xdut.xps.xcore.xcb.en2) v(xdut.xps.xcore.xcb.en3) v(xdut.xps.xcore.xcb.en4)
.save v(xdut.xps.xcore.xcb.en5) v(xdut.xps.xcore.xcb.en6) v(xdut.xps.xcore.xcb.en7) v(xdut.xps.xcore.xcb.en8) v(xdut.xps.xcore.xcb.en9) v(xdut.xps.xcore.xcb.en10)
.save v(xdut.xps.xcore.xcb.en11) v(xdut.xps.xcore.xcb.en12)

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
* 12 ns, where the last two windows agree within 0.1 db at every corner. the stage's
* bias loop still moves after that: in 40 ns runs of this deck the output peaked near
* 22 ns, 0.25 db and the stage's dc power 3.5% above their 12 ns values at tt, and the
* junctions were 0.5 k warmer at 40 ns at ff, 125 c and 2.2 v
tran 1p 12n 0 2p

* peak collector current a stripe, from the collector wires, read as sampled (up to 1.1% low
* at the 2 ps step)
let ic_p = -l.xdut.xps.xcore.lw_cp#branch
let ic_n = -l.xdut.xps.xcore.lw_cn#branch
meas tran ic_p_peak max ic_p from=2n to=12n
meas tran ic_n_peak max ic_n from=2n to=12n
let ps_istripe_peak_ma = 1e3*max(ic_p_peak, ic_n_peak)/120
echo "ps_istripe_peak_ma = $&ps_istripe_peak_ma"

let vout = v(rfout)
let psup = (v(sup) - v(board))*(-i(vsup))
let psup_ps = (v(sup) - v(board))*i(lsup_ps)
let vin = v(xdut.in_ps)
let iin = l.xdut.lw_mid#branch
let vce_q1 = v(xdut.xdrv.xcore.xdrv.c1) - v(xdut.xdrv.xcore.xdrv.e1)
let vcb_cas_q2 = v(xdut.xdrv.xcore.out_d) - v(xdut.xdrv.xcore.xdrv.cb)
let vcb_pair_p1 = v(xdut.xdrv.xcore.c_p) - v(xdut.xdrv.xcore.xcb.base1)
let vcb_pair_p2 = v(xdut.xdrv.xcore.c_p) - v(xdut.xdrv.xcore.xcb.base2)
let vcb_pair_p3 = v(xdut.xdrv.xcore.c_p) - v(xdut.xdrv.xcore.xcb.base3)
let vcb_pair_p4 = v(xdut.xdrv.xcore.c_p) - v(xdut.xdrv.xcore.xcb.base4)
let vcb_pair_n1 = v(xdut.xdrv.xcore.c_n) - v(xdut.xdrv.xcore.xcb.base1)
let vcb_pair_n2 = v(xdut.xdrv.xcore.c_n) - v(xdut.xdrv.xcore.xcb.base2)
let vcb_pair_n3 = v(xdut.xdrv.xcore.c_n) - v(xdut.xdrv.xcore.xcb.base3)
let vcb_pair_n4 = v(xdut.xdrv.xcore.c_n) - v(xdut.xdrv.xcore.xcb.base4)
let vcb_ps_p1 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base1)
let vcb_ps_p2 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base2)
let vcb_ps_p3 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base3)
let vcb_ps_p4 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base4)
let vcb_ps_p5 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base5)
let vcb_ps_p6 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base6)
let vcb_ps_p7 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base7)
let vcb_ps_p8 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base8)
let vcb_ps_p9 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base9)
let vcb_ps_p10 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base10)
let vcb_ps_p11 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base11)
let vcb_ps_p12 = v(xdut.xps.xcore.c_p) - v(xdut.xps.xcore.xcb.base12)
let vcb_ps_n1 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base1)
let vcb_ps_n2 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base2)
let vcb_ps_n3 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base3)
let vcb_ps_n4 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base4)
let vcb_ps_n5 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base5)
let vcb_ps_n6 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base6)
let vcb_ps_n7 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base7)
let vcb_ps_n8 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base8)
let vcb_ps_n9 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base9)
let vcb_ps_n10 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base10)
let vcb_ps_n11 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base11)
let vcb_ps_n12 = v(xdut.xps.xcore.c_n) - v(xdut.xps.xcore.xcb.base12)
wrdata tran.dat vout psup psup_ps vin iin vce_q1 vcb_cas_q2 vcb_pair_p1 vcb_pair_p2 vcb_pair_p3 vcb_pair_p4 vcb_pair_n1 vcb_pair_n2 vcb_pair_n3 vcb_pair_n4 vcb_ps_p1 vcb_ps_p2 vcb_ps_p3 vcb_ps_p4 vcb_ps_p5 vcb_ps_p6 vcb_ps_p7 vcb_ps_p8 vcb_ps_p9 vcb_ps_p10 vcb_ps_p11 vcb_ps_p12 vcb_ps_n1 vcb_ps_n2 vcb_ps_n3 vcb_ps_n4 vcb_ps_n5 vcb_ps_n6 vcb_ps_n7 vcb_ps_n8 vcb_ps_n9 vcb_ps_n10 vcb_ps_n11 vcb_ps_n12

write hog.raw v(xdut.xps.xcore.xcb.xqp1.t) v(xdut.xps.xcore.xcb.xqp2.t) v(xdut.xps.xcore.xcb.xqp3.t) v(xdut.xps.xcore.xcb.xqp4.t) v(xdut.xps.xcore.xcb.xqp5.t) v(xdut.xps.xcore.xcb.xqp6.t) v(xdut.xps.xcore.xcb.xqp7.t) v(xdut.xps.xcore.xcb.xqp8.t) v(xdut.xps.xcore.xcb.xqp9.t) v(xdut.xps.xcore.xcb.xqp10.t) v(xdut.xps.xcore.xcb.xqp11.t) v(xdut.xps.xcore.xcb.xqp12.t) v(xdut.xps.xcore.xcb.xqn1.t) v(xdut.xps.xcore.xcb.xqn2.t) v(xdut.xps.xcore.xcb.xqn3.t) v(xdut.xps.xcore.xcb.xqn4.t) v(xdut.xps.xcore.xcb.xqn5.t) v(xdut.xps.xcore.xcb.xqn6.t) v(xdut.xps.xcore.xcb.xqn7.t) v(xdut.xps.xcore.xcb.xqn8.t) v(xdut.xps.xcore.xcb.xqn9.t) v(xdut.xps.xcore.xcb.xqn10.t) v(xdut.xps.xcore.xcb.xqn11.t) v(xdut.xps.xcore.xcb.xqn12.t) v(xdut.xps.xcore.e_p) v(xdut.xps.xcore.xcb.ep1) v(xdut.xps.xcore.xcb.ep2) v(xdut.xps.xcore.xcb.ep3) v(xdut.xps.xcore.xcb.ep4) v(xdut.xps.xcore.xcb.ep5) v(xdut.xps.xcore.xcb.ep6) v(xdut.xps.xcore.xcb.ep7) v(xdut.xps.xcore.xcb.ep8) v(xdut.xps.xcore.xcb.ep9) v(xdut.xps.xcore.xcb.ep10) v(xdut.xps.xcore.xcb.ep11) v(xdut.xps.xcore.xcb.ep12) v(xdut.xps.xcore.e_n) v(xdut.xps.xcore.xcb.en1) v(xdut.xps.xcore.xcb.en2) v(xdut.xps.xcore.xcb.en3) v(xdut.xps.xcore.xcb.en4) v(xdut.xps.xcore.xcb.en5) v(xdut.xps.xcore.xcb.en6) v(xdut.xps.xcore.xcb.en7) v(xdut.xps.xcore.xcb.en8) v(xdut.xps.xcore.xcb.en9) v(xdut.xps.xcore.xcb.en10) v(xdut.xps.xcore.xcb.en11) v(xdut.xps.xcore.xcb.en12)
.endc
.end
