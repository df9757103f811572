24 GHz tone with a DC offset and a second harmonic, writes tone.dat for the measurement tests
vfund a 0 dc 0 sin(0.3 0.8 24e9)
vharm vout a dc 0 sin(0 0.2 48e9 0 0 60)
rload vout 0 50
vsup supply 0 pwl(0 0.05 0.2n 0.05 0.21n 0.08)
rsup supply 0 1k
.tran 1p 0.8n
.control
run
set wr_vecnames
set wr_singlescale
let psup = v(supply)
wrdata tone.dat v(vout) psup
.endc
.end
