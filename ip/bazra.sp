* bazra: 24 ghz two-stage sige hbt power amplifier driver
.include bazra_bias.sp
.include bazra_drv.sp
.include bazra_ibal.sp
.include bazra_cbcore.sp
.include bazra_obal.sp

.subckt bazra rfin rfout vdd gnd iptat range

* bias
xbias vdd gnd iptat range i_ce i_cas i_cb bazra_bias

* input pad to driver, 60 um
lw_in rfin in_d 36p
xw_in in_d gnd cparasitic c=6f

* driver
xdrv in_d out_d vdd gnd i_ce i_cas bazra_drv

* driver to interstage balun, 80 um
lw_d out_d p_i 48p
xw_d p_i gnd cparasitic c=8f

* interstage balun
xibal p_i vdd s_p s_n gnd bazra_ibal

* secondary to cb emitters, 40 um a side
lw_sp s_p e_p 24p
xw_sp e_p gnd cparasitic c=4f
lw_sn s_n e_n 24p
xw_sn e_n gnd cparasitic c=4f

* common-base core, each slice's base decoupling returned through 20 pH
xcb e_p e_n c_p c_n vdd gnd i_cb ret1 ret2 ret3 ret4 bazra_cbcore
lret1 ret1 gnd 20p
lret2 ret2 gnd 20p
lret3 ret3 gnd 20p
lret4 ret4 gnd 20p

* collectors to output balun, 40 um a side
lw_cp c_p p_o 24p
xw_cp p_o gnd cparasitic c=4f
lw_cn c_n n_o 24p
xw_cn n_o gnd cparasitic c=4f

* output balun
xobal p_o n_o vdd out_o gnd bazra_obal

* output balun to pad, 60 um
lw_out out_o rfout 36p
xw_out rfout gnd cparasitic c=6f

* supply decoupling at the pad
* the rsil in the larger bank damps the resonance of the supply lead with the on-chip capacitance
xcsup1 vdd sret1 cap_cmim w=50u l=50u
lsret1 sret1 gnd 20p
xcsup2 vdd sdamp cap_cmim w=80u l=80u
xrsup2 sdamp sret2 gnd rsil w=10u l=1.4u
lsret2 sret2 gnd 20p
.ends bazra
