* interstage balun: primary from the driver collector to vdd, centre-tapped secondary on the cb emitters
.subckt bazra_ibal p vdd s_p s_n gnd lp=400p lsh=30p wcp=6.0u wcs=16u kw=0.8 kh=0.5
.param w0='2*3.14159265*24e9'

* whole secondary and the coupling of the primary to each half
* kw to the whole winding is 2 ksh sqrt(lp lsh) over sqrt(lp ls), and the matrix stays
* positive definite for any kw below 1
.param ls='2*lsh*(1+kh)' ksh='kw*sqrt(2*(1+kh))/2'
.param rp='w0*lp/10' rsh='w0*lsh*(1+kh)/10'

* primary, q of 10
lp1 p pa {lp}
rp1 pa vdd {rp}

* secondary halves, centre tap on gnd, q of 10 on the whole winding
ls1 s_p sa {lsh}
rs1 sa gnd {rsh}
ls2 gnd sb {lsh}
rs2 sb s_n {rsh}

ks12 ls1 ls2 {kh}
kp1 lp1 ls1 {ksh}
kp2 lp1 ls2 {ksh}

* winding end capacitance
cep p gnd 10f
cev vdd gnd 10f
cesp s_p gnd 10f
cesn s_n gnd 10f

* tuning
xcp p gnd cap_cmim w={wcp} l={wcp} ; with the driver output at 24 ghz
xcs s_p s_n cap_cmim w={wcs} l={wcs} ; with the emitter wires, sets the load on the secondary

* cold-end decoupling, 20 pH return
xcdec vdd dret cap_cmim w=40u l=40u
ldret dret gnd 20p
.ends bazra_ibal
