match: quiescent collector currents of the common-base pair
.include ../ip/bazra.sp

* bond wires and package, supply and return
* ngspice ties every node named gnd to node 0, so the chip ground is the reference
* and the supply source floats on its return lead
vsup sup board {vdd}
lsup sup sup_l 1n
rsup sup_l vdd 0.1
lret board ret_l 1n
rret ret_l gnd 0.1

* ptat reference and range pin
biptat gnd ipin i='50u*(temper+273.15)/300.15'
vipm ipin iptat 0
rip iptat gnd 1meg
vrng rsrc board {vdd}
rrng rsrc range 1k

xdut rfin rfout vdd gnd iptat range bazra

rsrc rfin gnd 50
rload rfout gnd 50

* the pair's side currents are the currents of the output balun's primary halves
.save l.xdut.xcore.xobal.lp1#branch l.xdut.xcore.xobal.lp2#branch
.save @q.xdut.xcore.xcb.xqr.qnpn13g2[ic]

.control
tran 10p 20n 0 50p
meas tran ip avg l.xdut.xcore.xobal.lp1#branch from=18n to=20n
meas tran in avg l.xdut.xcore.xobal.lp2#branch from=18n to=20n
let cb_imbalance_pct = 200*(abs(ip) - abs(in))/(abs(ip) + abs(in))
let cb_pair_ma = 1e3*(abs(ip) + abs(in))
echo "cb_imbalance_pct = $&cb_imbalance_pct"
echo "cb_pair_ma = $&cb_pair_ma"

* eight devices of four stripes against the one-stripe replica
meas tran irep avg @q.xdut.xcore.xcb.xqr.qnpn13g2[ic] from=18n to=20n
let cb_replica_err_pct = 100*((abs(ip) + abs(in))/(32*irep) - 1)
echo "cb_replica_err_pct = $&cb_replica_err_pct"
.endc
.end
