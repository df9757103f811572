ps_hog: stage device heating and current sharing at +15 dbm, with mismatch
.include ../ip/bazra_ps.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra_ps

* +15 dbm available from 50 ohm, ramped over 10 cycles from 1 ns
.param pin_dbm=15 vpk='2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))'
bsig sig gnd v='vpk*sin(2*3.14159265*24e9*(time-1n))*min(1, max(0, (time-1n)*24e9/10))'
rsig sig rfin 50
rload rfout gnd 50

* the window from 12 to 14 ns covers the junctions' first peak: the pair's current peaks
* from 8 to 14 ns of drive and then falls slowly as the line settles (ps_hold at ff, 125 c,
* 2.2 v). every vector of the window goes to hog.raw on a 5 ps grid, and the post script
* finds the thermal nodes and ballast nets by name
.control
save all
tran 5p 14.1n 11.9n 5p
linearize
write hog.raw
.endc
.end
