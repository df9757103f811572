drv: q1 collector current of the driver against eight times its one-stripe replica
.include ../ip/bazra_drv.sp
.include ../ip/bazra_ibal.sp

* supply through the bond-wire leads
vsup sup board {vdd}
lsup sup sup_l 1n
rsup sup_l vdd 0.1
lret board ret_l 1n
rret ret_l gnd 0.1
xcsup vdd sdamp cap_cmim w=120u l=120u
xrsup sdamp gnd gnd rsil w=2u l=2.2u

* i_ce and i_cas as the bias block sources them in the high range, two and one ptat units
bice vdd i_ce i='100u*(temper+273.15)/300.15'
rice vdd i_ce 1meg
bicas vdd i_cas i='50u*(temper+273.15)/300.15'
ricas vdd i_cas 1meg

* 50 ohm source, input coil with a q of 10 at 24 ghz, 20 ph returns
vin src gnd 0
rsrc src rfin 50
xdrv rfin out vdd gnd i_ce i_cas match base emit_ret term_ret cas_ret bazra_drv
lin match lin_r 200p
rin lin_r base '2*3.14159265*24e9*200p/10'
lge emit_ret gnd 20p
ltret term_ret gnd 20p
lcret cas_ret gnd 20p

* interstage balun, secondary terminated in 25 ohm a side
xibal out vdd s_p s_n gnd bazra_ibal
rsp s_p gnd 25
rsn s_n gnd 25

* the two q1 devices are renumbered in the extracted netlist, so their collector current
* is taken from the emitter return and the replica's own collector-to-emitter ratio
.save lge#branch @q.xdrv.xqr1.qnpn13g2[ic] @q.xdrv.xqr1.qnpn13g2[ib]

.control
tran 10p 20n 0 50p
meas tran ie1 avg lge#branch from=18n to=20n
meas tran irep avg @q.xdrv.xqr1.qnpn13g2[ic] from=18n to=20n
meas tran ibrep avg @q.xdrv.xqr1.qnpn13g2[ib] from=18n to=20n
let ic1 = ie1*irep/(irep + ibrep)
let q1_ma = 1e3*ic1
let replica_ua = 1e6*irep
let replica_err_pct = 100*(ic1/(8*irep) - 1)
echo "q1_ma = $&q1_ma"
echo "replica_ua = $&replica_ua"
echo "replica_err_pct = $&replica_err_pct"
.endc
.end
