cmkick: common-mode ring of the cb pair after a 20 ps kick, idle, both ranges
.include ../ip/bazra.sp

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

xdut rfin rfout vdd gnd iptat range bazra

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
