ps_standby: supply current of the power stage with no reference current, both ranges
.include ../ip/bazra_ps.sp

.include harness.sp

* no reference current
.param ptat_scale=0

* supply ramp and range pin
* the ramp under uic starts every device from zero, because an operating point with
* the stage off can fail silently into a transient one
vsup sup board pwl(0 0 100n {vdd})
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra_ps

rsrc rfin gnd 50
rload rfout gnd 50

.save i(vsup) i(vipm)

.control
* leakage charges the bias lines and their capacitors for about 1.5 ms at 125 c before
* the current settles, so the run lasts 4 ms and the current is read over its last
* 0.1 ms. a reading that still moves by more than 1% from 3 ms on prints no figure.
foreach range hi lo
  tran 1u 4m 0 2u uic
  meas tran isup avg i(vsup) from=3.9m to=4m
  meas tran isup_before avg i(vsup) from=2.9m to=3m
  meas tran iref avg i(vipm) from=3.9m to=4m

  * the source delivers current out of its positive node, so its own current is negative
  let supply_ua = -1e6*isup
  let drift_pct = 100*abs(isup - isup_before)/abs(isup)
  let reference_ua = 1e6*abs(iref)
  set standby_{$range}_ua = "$&supply_ua"
  set drift_{$range}_pct = "$&drift_pct"
  set iptat_{$range}_ua = "$&reference_ua"

  * the low range runs second, with the pin pulled low
  reset
  alter vrng dc = 0
end

echo "standby_hi_ua = $standby_hi_ua"
echo "standby_lo_ua = $standby_lo_ua"
echo "standby_drift_hi_pct = $drift_hi_pct"
echo "standby_drift_lo_pct = $drift_lo_pct"
echo "iptat_hi_ua = $iptat_hi_ua"
echo "iptat_lo_ua = $iptat_lo_ua"

let standby_ua = $standby_hi_ua
if $standby_lo_ua > $standby_hi_ua
  let standby_ua = $standby_lo_ua
end
if $drift_hi_pct < 1 & $drift_lo_pct < 1
  echo "standby_ua = $&standby_ua"
else
  echo "standby current still moves after 3 ms, no figure"
end
.endc
.end
