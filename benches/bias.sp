bias: each output of the bias block against its design multiple of iptat, both ranges
.include ../ip/bazra_bias.sp
.include ../ip/bazra_drv.sp
.include ../ip/bazra_ibal.sp
.include ../ip/bazra_cbcore.sp
.include ../ip/bazra_obal.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

* each output drives the amplifier's own receiving circuit, so every pin sits at the
* voltage that it has in the amplifier at this corner: the driver's reference string
* (i_ce), its cascode target (i_cas) and the core's reference diode (i_cb). The driver
* and core are whole, with their baluns for the dc paths, rather than copies of those
* devices, so that a change there reaches this bench
vin iptat iptat_pin 0
xdut vdd gnd iptat_pin range ce_out cas_out cb_out bazra_bias
vce ce_out i_ce 0
vcas cas_out i_cas 0
vcb cb_out i_cb 0

rin rfin gnd 50
xdrv rfin out_d vdd gnd i_ce i_cas match base emit_ret term_ret cas_ret bazra_drv
lin match base 200p
lge emit_ret gnd 20p
ltret term_ret gnd 20p
lcret cas_ret gnd 20p
xibal out_d vdd e_p e_n gnd bazra_ibal
xcb e_p e_n c_p c_n vdd gnd rfgnd i_cb line line bazra_cbcore
lrf rfgnd gnd 12p
xobal c_p c_n vdd out gnd bazra_obal
rload out gnd 50

* design multiples from the unit counts of the schematic. The sinks are 1:1 with the
* reference, so each mirror's diode carries iptat. i_ce has 5 diode, 7 fixed and 3 range
* units (2.0 high, 1.4 low), i_cas 1 diode and 1 fixed (1.0 in both ranges), i_cb 1
* diode, 1 fixed and 1 range (2.0 high, 1.0 low)

.control
let multiple = vector(6)
let multiple[0] = 2.0
let multiple[1] = 1.0
let multiple[2] = 2.0
let multiple[3] = 1.4
let multiple[4] = 1.0
let multiple[5] = 1.0

* high range with range at vdd, then low range
op
let iptat_ua = 1e6*vin#branch
echo "iptat_ua = $&iptat_ua"
echo "v_ce = $&v(i_ce)"
echo "v_cas = $&v(i_cas)"
echo "v_cb = $&v(i_cb)"
set ce_high = $&vce#branch
set cas_high = $&vcas#branch
set cb_high = $&vcb#branch
set iptat_high = $&vin#branch

alter vrng dc=0
op
let ratio = vector(6)
let ratio[0] = $ce_high/$iptat_high
let ratio[1] = $cas_high/$iptat_high
let ratio[2] = $cb_high/$iptat_high
let ratio[3] = vce#branch/vin#branch
let ratio[4] = vcas#branch/vin#branch
let ratio[5] = vcb#branch/vin#branch
let ce_ratio_high = ratio[0]
let cas_ratio_high = ratio[1]
let cb_ratio_high = ratio[2]
let ce_ratio_low = ratio[3]
let cas_ratio_low = ratio[4]
let cb_ratio_low = ratio[5]
echo "ce_ratio_high = $&ce_ratio_high"
echo "cas_ratio_high = $&cas_ratio_high"
echo "cb_ratio_high = $&cb_ratio_high"
echo "ce_ratio_low = $&ce_ratio_low"
echo "cas_ratio_low = $&cas_ratio_low"
echo "cb_ratio_low = $&cb_ratio_low"

* worst error, signed
let error = 100*(ratio/multiple - 1)
let mult_err_pct = error[0]
let k = 1
while k < 6
  if abs(error[k]) > abs(mult_err_pct)
    let mult_err_pct = error[k]
  end
  let k = k + 1
end
echo "mult_err_pct = $&mult_err_pct"
.endc
.end
