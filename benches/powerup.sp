powerup: supply ramp from zero, then the range pin toggles
.include ../ip/bazra.sp

* bond wires and package, supply and return
* ngspice ties every node named gnd to node 0, so the chip ground is the reference
* and the supply source floats on its return lead
vsup sup board pwl(0 0 100n {vdd})
lsup sup sup_l 1n
rsup sup_l vdd 0.1
lret board ret_l 1n
rret ret_l gnd 0.1

* ptat reference and range pin
biptat gnd ipin i='50u*(temper+273.15)/300.15'
vipm ipin iptat 0
rip iptat gnd 1meg
vrng rsrc board pwl(0 0 100n {vdd} 1.5u {vdd} 1.51u 0 3u 0 3.01u {vdd})
rrng rsrc range 1k

xdut rfin rfout vdd gnd iptat range bazra

rsrc rfin gnd 50
rload rfout gnd 50

* the driver's current flows in the interstage primary, the pair's in the output primary halves
.save l.xdut.xcore.xibal.lp1#branch l.xdut.xcore.xobal.lp1#branch l.xdut.xcore.xobal.lp2#branch

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
tran 1n 4.5u 0 2n uic
let i_drv = abs(l.xdut.xcore.xibal.lp1#branch)
let i_pair = abs(l.xdut.xcore.xobal.lp1#branch) + abs(l.xdut.xcore.xobal.lp2#branch)
wrdata powerup.dat i_drv i_pair
.endc
.end
