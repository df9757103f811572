base_return: high-range s-parameters with 0, 50 and 100 ph in each base decoupling return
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
v1 rfin gnd dc 0 ac 1 portnum 1 z0 50
v2 rfout gnd dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
* the cb returns are four slices in parallel, so each case puts a quarter on rfgnd
foreach return 0.01 50 100
  alter l.xdut.xcore.xdrv.lcret = {$return}p
  let quarter = $return/4
  alter l.xdut.xcore.lrf = $&quarter*1e-12
  sp lin 60 1e9 60e9
  wrs2p ret{$return}.s2p
end
.endc
.end
