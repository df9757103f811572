ps_hold: stage pair current and base line from idle into 40 ns of +15 dbm drive, high range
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

* the pair's dc current flows in the output primary halves, into c_p through lp1 against
* its branch direction and into c_n through lp2 along it, so the difference cancels the
* differential tone
.save l.xdut.xcore.xobal.lp1#branch l.xdut.xcore.xobal.lp2#branch v(xdut.line)

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
tran 1p 41n 0 2p
let i_pair = l.xdut.xcore.xobal.lp2#branch - l.xdut.xcore.xobal.lp1#branch
let v_line = v(xdut.line)
wrdata hold.dat i_pair v_line
.endc
.end
