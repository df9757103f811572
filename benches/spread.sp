spread: high-range s21 at 24 ghz from -40 to 125 c
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra

* 50 ohm ports
v1 rfin gnd dc 0 ac 1 portnum 1 z0 50
v2 rfout gnd dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control

option temp=-40
op
let iptat_m40_ua = i(vipm)*1e6
echo "iptat_m40_ua = $&iptat_m40_ua"
sp lin 3 23e9 25e9
wrs2p spread_m40.s2p

option temp=27
op
let iptat_27_ua = i(vipm)*1e6
echo "iptat_27_ua = $&iptat_27_ua"
sp lin 3 23e9 25e9
wrs2p spread_27.s2p

option temp=85
op
let iptat_85_ua = i(vipm)*1e6
echo "iptat_85_ua = $&iptat_85_ua"
sp lin 3 23e9 25e9
wrs2p spread_85.s2p

option temp=125
op
let iptat_125_ua = i(vipm)*1e6
echo "iptat_125_ua = $&iptat_125_ua"
sp lin 3 23e9 25e9
wrs2p spread_125.s2p
.endc
.end
