decoupling: high-range s-parameters with and without the pad supply decoupling
.include ../ip/bazra.sp

.param wsup1=50u wsup2=120u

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
