powerup: supply ramp from zero, then the range pin toggles
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board pwl(0 0 100n {vdd})
vrng rsrc board pwl(0 0 100n {vdd} 1.5u {vdd} 1.51u 0 3u 0 3.01u {vdd})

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
