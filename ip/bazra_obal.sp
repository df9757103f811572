* output balun: centre-tapped primary on the collectors, secondary into the 50 ohm port
.subckt bazra_obal c_p c_n vdd out gnd lph=83.33p ls=150p lf=50p wcp=5.5u wcs=10.6u wtr=14.4u kw=0.8 kh=0.8
* tight halves (kh 0.8, lph 83.33 ph) keep the whole primary at 300 ph and leave each
* half 17 ph for common mode, so the collectors' common mode does not resonate near 3f
* under a 2:1 load. the primary must be drawn interleaved to reach that coupling
.param w0='2*3.14159265*24e9'

* whole primary and the coupling of each half to the secondary
.param lp='2*lph*(1+kh)' kph='kw*sqrt(2*(1+kh))/2'
.param rph='w0*lph*(1+kh)/10' rs='w0*ls/10' rf='w0*lf/10'

* primary halves, q of 10 on the whole winding
lp1 c_p pa {lph}
rp1 pa ct {rph}
lp2 ct pb {lph}
rp2 pb c_n {rph}

* secondary
ls1 out sa {ls}
rs1 sa gnd {rs}

kp12 lp1 lp2 {kh}
kp1s lp1 ls1 {kph}
kp2s lp2 ls1 {kph}

* winding end capacitance
cep c_p gnd 10f
cen c_n gnd 10f
ceo out gnd 10f

* centre-tap trap
* each half keeps lph (1 - kh) for common mode in series with the collector wire. the
* centre tap is fed from vdd through lf and held capacitive at 48 ghz by its own cap,
* so the collectors' common mode is series-resonant near 2f.
* the rsil across lf damps the centre tap's own resonance near 30 ghz.
lf1 vdd fa {lf}
rf1 fa ct {rf}
xrfd vdd ct gnd rsil w=2u l=18u ; about 80 ohm, halves the collectors' common mode at 2f
xctr ct tret cap_cmim w={wtr} l={wtr} ; 0.3 pf
ltret tret gnd 20p

* supply decoupling, 20 pH return
xcdec vdd dret cap_cmim w=40u l=40u
ldret dret gnd 20p

* tuning
xctp c_p c_n cap_cmim w={wcp} l={wcp}
xcts out gnd cap_cmim w={wcs} l={wcs}
.ends bazra_obal
