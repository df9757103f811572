ps_supply: on-chip supply impedance of the power stage and the damping of the bond-wire resonance
.include ../ip/bazra_ps.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra_ps

rsrc rfin gnd 50
rload rfout gnd 50

* test current into the chip supply, with the source shorted for ac
iz gnd vdd dc 0 ac 1

.control
ac dec 200 100e6 100e9
let z = mag(v(vdd))
meas ac zpk max z from=0.2e9 to=5e9
let zhalf = zpk/sqrt(2)
meas ac flo when z=zhalf rise=1
meas ac fhi when z=zhalf fall=last
let fpk = sqrt(flo*fhi)
let supply_q = fpk/(fhi - flo)
let supply_peak_ohm = zpk
let supply_peak_ghz = fpk/1e9
meas ac z24 find z at=24e9
let supply_24g_ohm = z24
echo "supply_q = $&supply_q"
echo "supply_peak_ohm = $&supply_peak_ohm"
echo "supply_peak_ghz = $&supply_peak_ghz"
echo "supply_24g_ohm = $&supply_24g_ohm"
.endc
.end
