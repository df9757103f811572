.subckt bazra_bias vdd gnd iptat range i_ce i_cas i_cb

* reference diode and sinks
xmn_ref iptat iptat gnd gnd sg13_hv_nmos w=160u l=8u ng=16 as=48p ad=48p ps=321.2u pd=321.2u $ wide and long, iptat under 0.9 v and 1:1 sinks
xmn_ce gate_ce iptat gnd gnd sg13_hv_nmos w=160u l=8u ng=16 as=48p ad=48p ps=321.2u pd=321.2u $ l=8u keeps the sinks within 0.7% from 1.8 to 2.2 v, w keeps iptat under 0.9 v
xmn_cas gate_cas iptat gnd gnd sg13_hv_nmos w=160u l=8u ng=16 as=48p ad=48p ps=321.2u pd=321.2u
xmn_cb gate_cb iptat gnd gnd sg13_hv_nmos w=160u l=8u ng=16 as=48p ad=48p ps=321.2u pd=321.2u

* i_ce mirror, units of 0.2 iptat
* a series switch in every unit, range or not, keeps the switch drop matched
xmsw_ce_diode1 ce_diode gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ 50 mv at 13 ua and 125 c
xmp_ce_diode1 gate_ce gate_ce ce_diode vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u $ vsg about 1.0 v, leaves 0.6 v for the load at 1.8 v
xmsw_ce_diode2 ce_diode gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_diode2 gate_ce gate_ce ce_diode vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_diode3 ce_diode gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_diode3 gate_ce gate_ce ce_diode vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_diode4 ce_diode gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_diode4 gate_ce gate_ce ce_diode vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_diode5 ce_diode gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_diode5 gate_ce gate_ce ce_diode vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_fixed1 ce_fixed gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_fixed1 i_ce gate_ce ce_fixed vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_fixed2 ce_fixed gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_fixed2 i_ce gate_ce ce_fixed vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_fixed3 ce_fixed gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_fixed3 i_ce gate_ce ce_fixed vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_fixed4 ce_fixed gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_fixed4 i_ce gate_ce ce_fixed vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_fixed5 ce_fixed gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_fixed5 i_ce gate_ce ce_fixed vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_fixed6 ce_fixed gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_fixed6 i_ce gate_ce ce_fixed vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_fixed7 ce_fixed gnd vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_fixed7 i_ce gate_ce ce_fixed vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_range1 ce_range low_range vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_range1 i_ce gate_ce ce_range vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_range2 ce_range low_range vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_range2 i_ce gate_ce ce_range vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmsw_ce_range3 ce_range low_range vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp_ce_range3 i_ce gate_ce ce_range vdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* i_cas mirror
xmsw_cas_diode cas_diode gnd vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=81.2u pd=81.2u $ 50 mv at 66 ua and 125 c
xmp_cas_diode gate_cas gate_cas cas_diode vdd sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=161.2u pd=161.2u $ same density as the i_ce units
xmsw_cas_fixed cas_fixed gnd vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=81.2u pd=81.2u
xmp_cas_fixed i_cas gate_cas cas_fixed vdd sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=161.2u pd=161.2u

* i_cb mirror
xmsw_cb_diode cb_diode gnd vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=81.2u pd=81.2u
xmp_cb_diode gate_cb gate_cb cb_diode vdd sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=161.2u pd=161.2u
xmsw_cb_fixed cb_fixed gnd vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=81.2u pd=81.2u
xmp_cb_fixed i_cb gate_cb cb_fixed vdd sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=161.2u pd=161.2u
xmsw_cb_range cb_range low_range vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=81.2u pd=81.2u
xmp_cb_range i_cb gate_cb cb_range vdd sg13_hv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=161.2u pd=161.2u

* range input
xmn_pull range vdd gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.15p ad=0.15p ps=2.2u pd=2.2u $ about 2 ua, an open pin reads low
xmp_inv low_range range vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ static, small
xmn_inv low_range range gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=3.2u pd=3.2u

.ends bazra_bias
