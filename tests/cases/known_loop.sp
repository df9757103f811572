known loop of one transconductor, a series resistor and a capacitive input, writes loop_*.dat for the measurement tests
* the loop runs b -> g1 -> y -> rs -> b, t = gm zy' / (1 + s rs cb), with zy' = ry | cy | (rs + 1/s cb)

* split: a real break between y and the series resistor
g1 y 0 b 0 1m
ry y 0 1meg
cy y 0 15p
vinj x y dc 0 ac 0
iinj 0 y dc 0 ac 0
rs x b 10k
cb b 0 1p

* across: the same loop, its series injection written as a current across the resistor
g2 y2 0 b2 0 1m
ry2 y2 0 1meg
cy2 y2 0 15p
rs2 y2 b2 10k
cb2 b2 0 1p
iser y2 b2 dc 0 ac 0
ishunt 0 y2 dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

alter vinj acmag = 1
ac dec 20 1k 10g
let x = v(x)
let y = v(y)
wrdata loop_split_series.dat x y
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
let ix = -i(vinj)
wrdata loop_split_shunt.dat ix
alter iinj acmag = 0

alter iser acmag = 1
ac dec 20 1k 10g
let y = v(y2)
let b = v(b2)
wrdata loop_across_series.dat y b
alter iser acmag = 0
alter ishunt acmag = 1
ac dec 20 1k 10g
let y = v(y2)
let b = v(b2)
wrdata loop_across_shunt.dat y b
.endc
.end
