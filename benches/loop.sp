loop: loop gain of the three bias loops by injection, both ranges
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range line_out line_in bazra_open

rsrc rfin gnd 50
rload rfout gnd 50

* driver loops: each amplifier input sits behind 10 kohm from its sensed node, so a
* current injected there breaks nothing and T = -v(sensed) / v(gate)
iinj_ce gnd xdut.xdrv.sense_ce dc 0 ac 0
iinj_cas gnd xdut.xdrv.sense_cas dc 0 ac 0

* cb loop: voltage and current injection at the break between line driver and base line
vinj_cb line_in line_out dc 0 ac 0
iinj_cb gnd line_out dc 0 ac 0

.control
* the phase is unwrapped from 1 khz, where it may start a turn away, so each margin
* is taken back into -180 to 180 degrees
set pms = ( )
foreach range hi lo

  alter iinj_ce acmag = 1
  ac dec 20 1k 10g
  let t = -v(xdut.xdrv.rep_e)/v(xdut.xdrv.sense_ce)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tmag=1 fall=1
  meas ac ph find tph at=fu
  let pm = 180 + ph - 360*floor((360 + ph)/360)
  echo "pm_ce_{$range}_deg = $&pm"
  set pms = ( $pms $&pm )
  alter iinj_ce acmag = 0

  alter iinj_cas acmag = 1
  ac dec 20 1k 10g
  let t = -v(xdut.xdrv.rep_c)/v(xdut.xdrv.sense_cas)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tmag=1 fall=1
  meas ac ph find tph at=fu
  let pm = 180 + ph - 360*floor((360 + ph)/360)
  echo "pm_cas_{$range}_deg = $&pm"
  set pms = ( $pms $&pm )
  alter iinj_cas acmag = 0

  * tian's combination of the voltage and the current injection
  alter vinj_cb acmag = 1
  ac dec 20 1k 10g
  set vplot = $curplot
  let tv = -v(line_out)/v(line_in)
  alter vinj_cb acmag = 0
  alter iinj_cb acmag = 1
  ac dec 20 1k 10g
  let ti = (1 + i(vinj_cb))/(-i(vinj_cb))
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tmag=1 fall=1
  meas ac ph find tph at=fu
  let pm = 180 + ph - 360*floor((360 + ph)/360)
  echo "pm_cb_{$range}_deg = $&pm"
  set pms = ( $pms $&pm )
  alter iinj_cb acmag = 0

  * the second pass runs in the low range
  alter vrng dc = 0
end

let pms = vector(6)
let index = 0
foreach value $pms
  let pms[index] = $value
  let index = index + 1
end
let pm_min_deg = vecmin(pms)
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
