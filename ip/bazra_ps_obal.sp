* power stage output balun: centre-tapped primary on the collectors, secondary into the 50 ohm port
.subckt bazra_ps_obal c_p c_n vdd out gnd lph=29.58p ls=166.05p lf=40p wcp=10.81u wcs=10.25u wtr=10.7u kw=0.8 kh=0.6
.param w0='2*3.14159265*24e9'

* whole primary and the coupling of each half to the secondary
.param lp='2*lph*(1+kh)' kph='kw*sqrt(2*(1+kh))/2'
.param rph='w0*lph*(1+kh)/10' rs='w0*ls/10' rf='w0*lf/10'

* primary halves, q of 10 on the whole winding
* the whole primary is 95 ph, which with xctp and the pair's 0.26 pf a side sets 37 ohm
* differential at the collectors. the driver sets the stage's current, so this load line
* trades the output at ss and 1.8 v against the collector-base peak at ff and 2.2 v,
* which reached 3.58 v at 125 c with 40 ohm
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

* centre-tap feed and trap
* the whole stage current flows through lf, so it is kept at 40 ph (0.6 ohm, under 0.1 v
* when driven), because a larger feed costs the collectors their headroom. the common mode
* then peaks near 37 ghz between the feed and the trap, and the two rsil damp it, which
* leaves about 20 ohm at 48 ghz
lf1 vdd fa {lf}
rf1 fa ct {rf}
xrfd vdd ct gnd rsil w=10u l=3.4u ; 3.3 ohm across the feed
xrtr ct tr gnd rsil w=10u l=2u ; 2.3 ohm in the trap, flattens the peak of the pair capacitance with the wires near 74 ghz
xctr tr tret cap_cmim w={wtr} l={wtr} ; 0.17 pf
ltret tret gnd 20p

* supply decoupling, 20 pH return
xcdec vdd dret cap_cmim w=40u l=40u
ldret dret gnd 20p

* tuning
xctp c_p c_n cap_cmim w={wcp} l={wcp} ; 0.18 pf
xcts out gnd cap_cmim w={wcs} l={wcs} ; 0.16 pf
.ends bazra_ps_obal
