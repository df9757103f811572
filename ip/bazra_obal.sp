* output balun: centre-tapped primary on the collectors, secondary into the 50 ohm port
.subckt bazra_obal c_p c_n vdd out gnd lph=103p ls=166p wcp=7u wcs=10u kw=0.8 kh=0.6
.param w0='2*3.14159265*24e9'
.param lp='2*lph*(1+kh)' kph='kw*sqrt(2*(1+kh))/2'
.param rph='w0*lp/20' rs='w0*ls/10'

* primary halves, q of 10 on the whole winding
lp1 c_p pa {lph}
rp1 pa vdd {rph}
lp2 vdd pb {lph}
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

* centre-tap decoupling, 20 pH return
xcdec vdd dret cap_cmim w=40u l=40u
ldret dret gnd 20p

* tuning
xctp c_p c_n cap_cmim w={wcp} l={wcp}
xcts out gnd cap_cmim w={wcs} l={wcs}
.ends bazra_obal
