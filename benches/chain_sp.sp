chain_sp: s-parameters of the chain 1 to 60 ghz, high range then low range
.include ../ip/bazra_chain.sp

.include chain_harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd vdd_ps gnd iptat iptat_ps range bazra_chain

* 50 ohm ports
v1 rfin gnd dc 0 ac 1 portnum 1 z0 50
v2 rfout gnd dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
sp lin 60 1e9 60e9
wrs2p hi.s2p

alter vrng dc = 0
sp lin 60 1e9 60e9
wrs2p lo.s2p
.endc
.end
