cbcore: idle pair current of the common-base core against its replica, between its baluns
.include ../ip/bazra_cbcore.sp
.include ../ip/bazra_ibal.sp
.include ../ip/bazra_obal.sp

* supply through the bond-wire leads
vsup sup board {vdd}
lsup sup sup_l 1n
rsup sup_l vdd 0.1
lret board ret_l 1n
rret ret_l gnd 0.1
xcsup vdd sdamp cap_cmim w=120u l=120u
xrsup sdamp gnd gnd rsil w=2u l=2.2u

* i_cb as the bias block sources it in the high range, two ptat units
bicb vdd i_cb i='100u*(temper+273.15)/300.15'
ricb vdd i_cb 1meg

* driver collector seen as 50 ohm, output port loaded
rdrv p vdd 50
xibal p vdd s_p s_n gnd bazra_ibal
xcb s_p s_n c_p c_n vdd gnd rfgnd i_cb line line bazra_cbcore
lrf rfgnd gnd 12p
xobal c_p c_n vdd out gnd bazra_obal
rload out gnd 50

.save l.xobal.lp1#branch l.xobal.lp2#branch @q.xcb.xqr.qnpn13g2[ic]

.control
tran 10p 20n 0 50p
meas tran ip avg l.xobal.lp1#branch from=18n to=20n
meas tran in avg l.xobal.lp2#branch from=18n to=20n
meas tran irep avg @q.xcb.xqr.qnpn13g2[ic] from=18n to=20n
let pair_ma = 1e3*(abs(ip) + abs(in))
let replica_ua = 1e6*irep
let replica_err_pct = 100*((abs(ip) + abs(in))/(32*irep) - 1)
echo "pair_ma = $&pair_ma"
echo "replica_ua = $&replica_ua"
echo "replica_err_pct = $&replica_err_pct"
.endc
.end
