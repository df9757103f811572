* power stage input balun: dc-blocked primary from the input to gnd, centre-tapped secondary on the cb emitters
.subckt bazra_ps_ibal p gnd s_p s_n lp=295p lsh=21.6p wcb=10.5u wcp=5u wcs=26.8u kw=0.8 kh=0.6
.param w0='2*3.14159265*24e9'

* whole secondary and the coupling of the primary to each half
.param ls='2*lsh*(1+kh)' ksh='kw*sqrt(2*(1+kh))/2'
.param rp='w0*lp/10' rsh='w0*lsh*(1+kh)/10'

* rsh, the dc resistance of one secondary half, is 0.521 ohm. the core's replica copies
* it, so a change of lsh must be carried into rhalf there

* primary, q of 10
xcb p pb cap_cmim w={wcb} l={wcb} ; 0.17 pf, dc block and series tuning of the primary
lp1 pb pa {lp}
rp1 pa gnd {rp}

* secondary halves, centre tap on gnd
ls1 s_p sa {lsh}
rs1 sa gnd {rsh}
ls2 gnd sb {lsh}
rs2 sb s_n {rsh}

ks12 ls1 ls2 {kh}
kp1 lp1 ls1 {ksh}
kp2 lp1 ls2 {ksh}

* winding end capacitance
cep pb gnd 10f
cesp s_p gnd 10f
cesn s_n gnd 10f

* tuning
* the match is centred between the idle emitters (1.4 ohm a side) and the driven ones
* (about 2.2 ohm a side with 0.67 pf), so that both the small-signal and the driven
* input return loss hold
xcp pb gnd cap_cmim w={wcp} l={wcp} ; 38 ff
xcs s_p s_n cap_cmim w={wcs} l={wcs} ; 1.1 pf, lifts the driven emitters and their wires from 4.2 to about 9 ohm differential
.ends bazra_ps_ibal
