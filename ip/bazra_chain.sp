* bazra_chain: the driver and the power stage on one 50 ohm track
.include bazra.sp
.include bazra_ps.sp

.subckt bazra_chain rfin rfout vdd vdd_ps gnd iptat iptat_ps range

* driver
xdrv rfin out_d vdd gnd iptat range bazra

* 50 ohm track, 100 um
* the whole track capacitance is placed at the driver end, so that lw_mid carries exactly
* the current into the stage's input
xw_mid out_d gnd cparasitic c=10f
lw_mid out_d in_ps 60p

* power stage
xps in_ps rfout vdd_ps gnd iptat_ps range bazra_ps
.ends bazra_chain
