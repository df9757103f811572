* bazra_ps: 24 ghz sige hbt power stage, 50 ohm in and out
.include bazra_bias.sp
.include bazra_ps_ibal.sp
.include bazra_ps_core.sp
.include bazra_ps_obal.sp

* the cb bias loop is open between line_out and line_in, for loop-gain injection
.subckt bazra_ps_open rfin rfout vdd gnd iptat range line_out line_in lrfgnd=1.67p wsup1=50u wsup2=120u

* bias
xbias vdd gnd iptat range i_ce i_cas i_cb bazra_bias

* unused bias outputs
* i_ce and i_cas have no load in the stage, and an open output would leave its node
* floating, so each gets a diode. at the density of the driver's ce reference diode the
* pins sit near 0.87 v at ss, 1.8 v and -40 c, which keeps the pmos outputs saturated
xmn_ce_load i_ce i_ce gnd gnd sg13_hv_nmos w=80u l=2u ng=8 as=24p ad=24p ps=161.2u pd=161.2u $ 2 iptat, within 0.3% of its current into 0.3 v
xmn_cas_load i_cas i_cas gnd gnd sg13_hv_nmos w=40u l=2u ng=4 as=12p ad=12p ps=81.2u pd=81.2u $ 1 iptat, same density

* input pad to balun, 60 um
lw_in rfin p_i 36p
xw_in p_i gnd cparasitic c=6f

* input balun
xibal p_i gnd s_p s_n bazra_ps_ibal

* secondary to emitters, 40 um a side
lw_sp s_p e_p 24p
xw_sp e_p gnd cparasitic c=4f
lw_sn s_n e_n 24p
xw_sn e_n gnd cparasitic c=4f

* common-base core
xcb e_p e_n c_p c_n vdd gnd rfgnd i_cb line_out line_in bazra_ps_core

* base decoupling return, 20 ph a slice for twelve slices in parallel
* one inductor, because parallel inductors make a loop that has no dc solution
lrf rfgnd gnd {lrfgnd}

* collectors to output balun, 40 um a side
lw_cp c_p p_o 24p
xw_cp p_o gnd cparasitic c=4f
lw_cn c_n n_o 24p
xw_cn n_o gnd cparasitic c=4f

* output balun
xobal p_o n_o vdd out_o gnd bazra_ps_obal

* output balun to pad, 60 um
lw_out out_o rfout 36p
xw_out rfout gnd cparasitic c=6f

* supply decoupling at the pad
* the rsil in series with the large bank damps the resonance of the bond-wire leads
* with the on-chip capacitance near 1 ghz
xcsup1 vdd sdamp1 cap_cmim w={wsup1} l={wsup1}
xrsup1 sdamp1 sret1 gnd rsil w=4u l=0.6u $ 1.3 ohm as in bazra, though here it lowers the highest supply impedance from 10 to 40 ghz only from 2.0 to 1.9 ohm
lsret1 sret1 gnd 20p
xcsup2 vdd sdamp cap_cmim w={wsup2} l={wsup2} $ 21.6 pf
xrsup2 sdamp sret2 gnd rsil w=2u l=2.2u $ 8 ohm, holds the lead resonance q under 2
lsret2 sret2 gnd 20p
.ends bazra_ps_open

.subckt bazra_ps rfin rfout vdd gnd iptat range
xcore rfin rfout vdd gnd iptat range line line bazra_ps_open
.ends bazra_ps
