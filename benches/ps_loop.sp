ps_loop: loop gain of the power stage's bias loop by injection, both ranges
.include ../ip/bazra_ps.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range line_out line_in bazra_ps_open

rsrc rfin gnd 50
rload rfout gnd 50

* voltage and current injection at the break between line driver and base line
vinj line_in line_out dc 0 ac 0
iinj gnd line_out dc 0 ac 0

.save v(line_out) v(line_in) i(vinj)

.control
* the phase is unwrapped from 1 khz, where it may start a turn away, so each margin
* is taken back into -180 to 180 degrees
foreach range hi lo

  * tian's combination of the voltage and the current injection
  alter vinj acmag = 1
  ac dec 20 1k 10g
  set vplot = $curplot
  let tv = -v(line_out)/v(line_in)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1k 10g
  let ti = (1 + i(vinj))/(-i(vinj))
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tmag=1 fall=1
  meas ac ph find tph at=fu
  let pm = 180 + ph - 360*floor((360 + ph)/360)
  let tdc = real(t[0])
  echo "t_dc_{$range} = $&tdc"
  echo "fu_{$range}_hz = $&fu"
  echo "pm_{$range}_deg = $&pm"
  set pm_{$range} = "$&pm"
  alter iinj acmag = 0

  * the second pass runs in the low range
  alter vrng dc = 0
end

let pm_min_deg = $pm_hi
if $pm_lo < $pm_hi
  let pm_min_deg = $pm_lo
end
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
