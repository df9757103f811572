hfring: ringing of the driver and the pair after a 2 ps kick at the input, idle, high range
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra

* 20 mv for 2 ps from 50 ohm: broadband, far below any drive level
vkick sig gnd pulse(0 20m 0.2n 1p 1p 2p 10n)
rsig sig rfin 50
rload rfout gnd 50

.save v(xdut.xcore.out_d) v(xdut.xcore.xdrv.c1) v(xdut.xcore.c_p) v(xdut.xcore.c_n) v(rfout)

.control
* the step resolves rings up to about 500 ghz; at 2 ps the other benches damp a
* 160 ghz ring numerically and see it only once the drive kicks it up
tran 0.1p 1.5n 0 0.2p

* half peak-to-peak over the last 0.5 ns, a microvolt for a settled node
meas tran pp_out_d pp v(xdut.xcore.out_d) from=1n to=1.5n
meas tran pp_c1 pp v(xdut.xcore.xdrv.c1) from=1n to=1.5n
meas tran pp_c_p pp v(xdut.xcore.c_p) from=1n to=1.5n
meas tran pp_c_n pp v(xdut.xcore.c_n) from=1n to=1.5n
meas tran pp_out pp v(rfout) from=1n to=1.5n
let ring_mv = 500*max(max(max(pp_out_d, pp_c1), max(pp_c_p, pp_c_n)), pp_out)
echo "ring_mv = $&ring_mv"
.endc
.end
