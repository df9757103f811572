* bazra: 24 ghz two-stage sige hbt power amplifier driver
.include bazra_bias.sp
.include bazra_drv.sp
.include bazra_ibal.sp
.include bazra_cbcore.sp
.include bazra_obal.sp

* the cb bias loop is open between line_out and line_in, for loop-gain injection
.subckt bazra_open rfin rfout vdd gnd iptat range line_out line_in lrfgnd=12p lin=200p wsup1=50u wsup2=120u

* bias
xbias vdd gnd iptat range i_ce i_cas i_cb bazra_bias

* input pad to driver, 60 um
lw_in rfin in_d 36p $ the drawn rfin is the blocking capacitor's top plate, no track
xw_in in_d gnd cparasitic c=6f

* driver
xdrv in_d out_d vdd gnd i_ce i_cas match base emit_ret term_ret cas_ret bazra_drv

* input coil, q of 10 at 24 ghz
lin match lin_r {lin}
rin lin_r base '2*3.14159265*24e9*lin/10'

* driver returns, 20 ph each and the drawn tracks at 0.6 ph/um
* a track that carries half the current counts a quarter of its length
lge emit_ret gnd 23.8p $ 6.4 um: 4.2 um to each half of rdeg and 8.6 um of bar, the halves in parallel
ltret term_ret gnd 20p
lcret cas_ret gnd 32.5p $ 20.9 um: 14.7 um from q2b's bar to ccb, 3.8 and 20.9 um from the two bases

* driver to interstage balun, 80 um
lw_d out_d p_i 54.6p $ 11 um more: 6.8 um of riser and 17.2 um of bridge from q2a
xw_d p_i gnd cparasitic c=8f

* interstage balun
xibal p_i vdd s_p s_n gnd bazra_ibal

* secondary to cb emitters, 40 um a side and the drawn emitter buses
* each drawn bus is fed beside the row's centre and counts its 13 um feed and, weighted
* by current, 14 um of track and taps at 0.6 ph/um; the two buses are mirror images
lw_sp s_p e_p 40p
xw_sp e_p gnd cparasitic c=4f
lw_sn s_n e_n 40p
xw_sn e_n gnd cparasitic c=4f

* common-base core
xcb e_p e_n c_p c_n vdd gnd rfgnd i_cb line_out line_in bazra_cbcore

* base decoupling returns, 20 ph a slice for four slices in parallel, and the drawn
* rfgnd strap, fed at its centre, 12 um weighted by current at 0.6 ph/um
* one inductor, because parallel inductors make a loop that has no dc solution
lrf rfgnd gnd {lrfgnd}

* collectors to output balun, 40 um a side and the drawn collector buses
* each feed crosses the base capacitor row, 49 um, with 13 um of track and taps
lw_cp c_p p_o 61p
xw_cp p_o gnd cparasitic c=4f
lw_cn c_n n_o 61p
xw_cn n_o gnd cparasitic c=4f

* output balun
xobal p_o n_o vdd out_o gnd bazra_obal

* output balun to pad, 60 um
lw_out out_o rfout 36p
xw_out rfout gnd cparasitic c=6f

* supply decoupling at the pad
* the rsil in series with the large bank damps the resonance of the bond-wire leads
* with the on-chip capacitance near 1 ghz
xcsup1 vdd sdamp1 cap_cmim w={wsup1} l={wsup1}
xrsup1 sdamp1 sret1 gnd rsil w=4u l=0.6u $ 1.3 ohm, damps the ring between this bank and the balun decoupling near 20 ghz
lsret1 sret1 gnd 20p
xcsup2 vdd sdamp cap_cmim w={wsup2} l={wsup2} $ 21.6 pf
xrsup2 sdamp sret2 gnd rsil w=2u l=2.2u $ 8 ohm, holds the lead resonance q under 2 at every corner
lsret2 sret2 gnd 20p
.ends bazra_open

.subckt bazra rfin rfout vdd gnd iptat range
xcore rfin rfout vdd gnd iptat range line line bazra_open
.ends bazra
