* output balun: centre-tapped primary on the collectors, secondary into the 50 ohm port
.subckt bazra_obal c_p c_n vdd out gnd lph=88.24p ls=150p lf=50p wcp=4.76u wcs=10.6u wtr=13.5u kw=0.8 kh=0.7
* halves at kh 0.7, which a drawn symmetric spiral reaches, with lph = 300 ph / (2 (1 + kh))
* to keep the whole primary at 300 ph. each half then leaves 26 ph for common mode, and
* the collectors need the third-harmonic traps below to hold the pair's peak vcb into 2:1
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
xctr ct tret cap_cmim w={wtr} l={wtr} ; 0.28 pf, retuned for kh 0.7 to keep that resonance near 2f
ltret tret gnd 20p

* third-harmonic traps
* a series trap near 71 ghz from each collector to ground. the rsil holds its q near 7 at
* 3f, because a longer one costs output balun loss at ss_hot, where rsil is highest.
* the 3.65 um capacitor lies under the 7 um that the kit's model states, as the tuning
* capacitor does.
.param l3=224p
xr3p c_p t3p gnd rsil w=2u l=2u ; 11 ohm at 27 c, 16 ohm at ss_hot
l3p t3p t3pa {l3} ; 244 ph with the return, against 20 ff
r3p t3pa t3pb {w0*l3/10}
xc3p t3pb t3pr cap_cmim w=3.65u l=3.65u ; 20 ff
l3pr t3pr gnd 20p
xr3n c_n t3n gnd rsil w=2u l=2u
l3n t3n t3na {l3}
r3n t3na t3nb {w0*l3/10}
xc3n t3nb t3nr cap_cmim w=3.65u l=3.65u
l3nr t3nr gnd 20p

* supply decoupling, 20 pH return
xcdec vdd dret cap_cmim w=40u l=40u
ldret dret gnd 20p

* tuning
xctp c_p c_n cap_cmim w={wcp} l={wcp} ; 35 ff, 46 ff less the traps' load at 24 ghz
xcts out gnd cap_cmim w={wcs} l={wcs}
.ends bazra_obal
