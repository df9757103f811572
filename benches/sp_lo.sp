sp_lo: s-parameters 1 to 60 ghz, low range
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board 0

xdut rfin rfout vdd gnd iptat range bazra

* 50 ohm ports
v1 rfin gnd dc 0 ac 1 portnum 1 z0 50
v2 rfout gnd dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
sp lin 60 1e9 60e9
wrs2p sp.s2p
.endc
.end
