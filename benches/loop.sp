loop: loop gain of the three bias loops by injection, both ranges
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range line_out line_in bazra_open

rsrc rfin gnd 50
rload rfout gnd 50

* driver loops, broken between the sensed node and its 10 kohm sense resistor
* the extracted driver has no node between the two, so the series injection is a current
* across the resistor, which equals a series voltage of the resistor's value
iser_ce xdut.xdrv.rep_e xdut.xdrv.sense_ce dc 0 ac 0
ishunt_ce gnd xdut.xdrv.rep_e dc 0 ac 0
iser_cas xdut.xdrv.rep_c xdut.xdrv.sense_cas dc 0 ac 0
ishunt_cas gnd xdut.xdrv.rep_c dc 0 ac 0

* cb loop, broken between line driver and base line
vinj_cb line_in line_out dc 0 ac 0
iinj_cb gnd line_out dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

foreach range hi lo

  * ce line
  alter iser_ce acmag = 1
  ac dec 20 1k 10g
  let y = v(xdut.xdrv.rep_e)
  let b = v(xdut.xdrv.sense_ce)
  wrdata loop_ce_{$range}_series.dat y b
  alter iser_ce acmag = 0
  alter ishunt_ce acmag = 1
  ac dec 20 1k 10g
  let y = v(xdut.xdrv.rep_e)
  let b = v(xdut.xdrv.sense_ce)
  wrdata loop_ce_{$range}_shunt.dat y b
  alter ishunt_ce acmag = 0

  * cascode line
  alter iser_cas acmag = 1
  ac dec 20 1k 10g
  let y = v(xdut.xdrv.rep_c)
  let b = v(xdut.xdrv.sense_cas)
  wrdata loop_cas_{$range}_series.dat y b
  alter iser_cas acmag = 0
  alter ishunt_cas acmag = 1
  ac dec 20 1k 10g
  let y = v(xdut.xdrv.rep_c)
  let b = v(xdut.xdrv.sense_cas)
  wrdata loop_cas_{$range}_shunt.dat y b
  alter ishunt_cas acmag = 0

  * cb line
  alter vinj_cb acmag = 1
  ac dec 20 1k 10g
  let x = v(line_in)
  let y = v(line_out)
  wrdata loop_cb_{$range}_series.dat x y
  alter vinj_cb acmag = 0
  alter iinj_cb acmag = 1
  ac dec 20 1k 10g
  let ix = -i(vinj_cb)
  wrdata loop_cb_{$range}_shunt.dat ix
  alter iinj_cb acmag = 0

  * the second pass runs in the low range
  alter vrng dc = 0
end
.endc
.end
