ps_cmkick: common-mode ring of the power stage pair after a 20 ps kick, idle, both ranges
.include ../ip/bazra_ps.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra_ps

* 50 ohm ports
rsrc rfin gnd 50
rload rfout gnd 50

* in-phase kick into the base line and both emitters, 20 ps at half height
ikick_b gnd xdut.line pulse(0 2m 0.2n 5p 5p 15p 1)
ikick_p gnd xdut.xcore.e_p pulse(0 2m 0.2n 5p 5p 15p 1)
ikick_n gnd xdut.xcore.e_n pulse(0 2m 0.2n 5p 5p 15p 1)

.save v(xdut.xcore.e_p) v(xdut.xcore.e_n) v(xdut.xcore.c_p) v(xdut.xcore.c_n)

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
foreach range hi lo
  tran 0.5p 3.2n 0 1p
  let cm_e = (v(xdut.xcore.e_p) + v(xdut.xcore.e_n))/2
  let cm_c = (v(xdut.xcore.c_p) + v(xdut.xcore.c_n))/2
  wrdata cm_{$range}.dat cm_e cm_c

  * the second pass runs in the low range. reset clears the first pass's state, from
  * which the operating point fails to converge, so the alter comes after it.
  reset
  alter vrng dc = 0
end
.endc
.end
