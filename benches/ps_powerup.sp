ps_powerup: supply ramp from zero, then the range pin toggles, power stage alone
.include ../ip/bazra_ps.sp

.include harness.sp

* supply and range pin
vsup sup board pwl(0 0 100n {vdd})
vrng rsrc board pwl(0 0 100n {vdd} 1.5u {vdd} 1.51u 0 3u 0 3.01u {vdd})

xdut rfin rfout vdd gnd iptat range bazra_ps

rsrc rfin gnd 50
rload rfout gnd 50

* the pair's current flows in the output primary halves
.save l.xdut.xcore.xobal.lp1#branch l.xdut.xcore.xobal.lp2#branch

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
tran 1n 4.5u 0 2n uic
let i_pair = abs(l.xdut.xcore.xobal.lp1#branch) + abs(l.xdut.xcore.xobal.lp2#branch)
wrdata powerup.dat i_pair
.endc
.end
