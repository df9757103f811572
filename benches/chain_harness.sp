* bond wires and package, one lead pair for each supply pad
* ngspice ties every node named gnd to node 0, so the chip ground is the reference
* and the supply source (vsup, from sup to board) floats on its return leads
lsup sup sup_l 1n
rsup sup_l vdd 0.1
lret board ret_l 1n
rret ret_l gnd 0.1

lsup_ps sup sup_l_ps 1n
rsup_ps sup_l_ps vdd_ps 0.1
lret_ps board ret_l_ps 1n
rret_ps ret_l_ps gnd 0.1

* ptat references
* a bench sets ptat_scale after this include to scale or remove both references,
* because ngspice keeps the last value of a parameter given twice
.param ptat_scale=1
biptat gnd ipin i='ptat_scale*50u*(temper+273.15)/300.15'
vipm ipin iptat 0
rip iptat gnd 1meg

biptat_ps gnd ipin_ps i='ptat_scale*50u*(temper+273.15)/300.15'
vipm_ps ipin_ps iptat_ps 0
rip_ps iptat_ps gnd 1meg

* range pin, driven from rsrc by the bench
rrng rsrc range 1k
