series 50 ohm between 50 ohm ports, writes series50.s2p for the measurement tests
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in out 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 60 1e9 60e9
* wrs2p takes its reference impedance from a vector that .sp does not make
let Rbase = 50
wrs2p series50.s2p
.endc
.end
