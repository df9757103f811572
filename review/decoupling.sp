decoupling: high-range s-parameters with and without the pad supply decoupling
.include ../ip/bazra.sp

.param wsup1=50u wsup2=120u

.include ../benches/harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range line line bazra_open wsup1={wsup1} wsup2={wsup2}

* 50 ohm ports
v1 rfin gnd dc 0 ac 1 portnum 1 z0 50
v2 rfout gnd dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
sp lin 60 1e9 60e9
wrs2p with.s2p

* a 1 um square stands for no capacitor
alterparam wsup1=1u
alterparam wsup2=1u
reset
sp lin 60 1e9 60e9
wrs2p without.s2p
.endc
.end
