ps_match: quiescent collector currents of the power stage pair
.include ../ip/bazra_ps.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra_ps

rsrc rfin gnd 50
rload rfout gnd 50

* the pair's side currents are the currents of the output balun's primary halves
.save l.xdut.xcore.xobal.lp1#branch l.xdut.xcore.xobal.lp2#branch
.save @q.xdut.xcore.xcb.xqr.qnpn13g2[ic]

.control
tran 10p 20n 0 50p
meas tran ip avg l.xdut.xcore.xobal.lp1#branch from=18n to=20n
meas tran in avg l.xdut.xcore.xobal.lp2#branch from=18n to=20n
let ps_imbalance_pct = 200*(abs(ip) - abs(in))/(abs(ip) + abs(in))
let ps_pair_ma = 1e3*(abs(ip) + abs(in))
echo "ps_imbalance_pct = $&ps_imbalance_pct"
echo "ps_pair_ma = $&ps_pair_ma"

* 24 devices of ten stripes against the one-stripe replica
meas tran irep avg @q.xdut.xcore.xcb.xqr.qnpn13g2[ic] from=18n to=20n
let ps_replica_err_pct = 100*((abs(ip) + abs(in))/(240*irep) - 1)
echo "ps_replica_err_pct = $&ps_replica_err_pct"
.endc
.end
