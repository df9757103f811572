base_return: high-range s-parameters with the estimated base decoupling returns, then 0, 50 and 100 ph in each
.include ../ip/bazra.sp

.include ../benches/harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra

* 50 ohm ports
v1 rfin gnd dc 0 ac 1 portnum 1 z0 50
v2 rfout gnd dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
* the estimated returns first, 20 ph on the cascode base and lrfgnd from the drawn strap
sp lin 60 1e9 60e9
wrs2p nominal.s2p

* the cb returns are four slices in parallel, so each case puts a quarter on rfgnd
foreach return 0.01 50 100
  alter l.xdut.xcore.lcret = {$return}p
  let quarter = $return/4
  alter l.xdut.xcore.lrf = $&quarter*1e-12
  sp lin 60 1e9 60e9
  wrs2p ret{$return}.s2p
end
.endc
.end
