* interstage balun: primary from the driver collector to vdd, centre-tapped secondary on the cb emitters
.subckt bazra_ibal p vdd s_p s_n gnd lp=400p lsh=95p wct=10u kw=0.8 kh=0.6
.param w0='2*3.14159265*24e9'
.param ls='2*lsh*(1+kh)' ksh='kw*sqrt(2*(1+kh))/2'
.param rp='w0*lp/10' rsh='w0*ls/20'

* primary, q of 10
lp1 p pa {lp}
rp1 pa vdd {rp}

* secondary halves, centre tap on gnd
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

* primary tuning
xct p gnd cap_cmim w={wct} l={wct}

* cold-end decoupling, 20 pH return
xcdec vdd dret cap_cmim w=40u l=40u
ldret dret gnd 20p
.ends bazra_ibal
