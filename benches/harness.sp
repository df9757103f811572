* bond wires and package, supply and return
* ngspice ties every node named gnd to node 0, so the chip ground is the reference
* and the supply source (vsup, from sup to board) floats on its return lead
lsup sup sup_l 1n
rsup sup_l vdd 0.1
lret board ret_l 1n
rret ret_l gnd 0.1

* ptat reference
* a bench sets ptat_scale after this include to scale or remove the reference,
* because ngspice keeps the last value of a parameter given twice
.param ptat_scale=1
biptat gnd ipin i='ptat_scale*50u*(temper+273.15)/300.15'
vipm ipin iptat 0
rip iptat gnd 1meg

* range pin, driven from rsrc by the bench
rrng rsrc range 1k
