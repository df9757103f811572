.subckt bazra_drv rfin out vdd gnd i_ce i_cas match base emit_ret term_ret cas_ret wblk=25u wsh=3u wdeg=11u rbf=1k

* resistor lengths from the nominal sheet and head resistance
* rppd 1u wide is 257 ohm a micron plus 70 ohm
.param lbf={(rbf-70)*1e-6/257}
.param lbf8={(8*rbf-70)*1e-6/257}

* input match, the coil from match to base is outside the cell
xcblk rfin match cap_cmim w={wblk} l={wblk}
xcsh match gnd cap_cmim w={wsh} l={wsh}
xrbf line_ce base gnd rppd w=1u l={lbf}

* input termination
* the 60 ohm shunt sets the base drive, so the gain no longer follows q1's input
* impedance, which moves with transit time and base resistance over temperature
xrterm base bterm gnd rppd w=4u l=0.655u $ 60 ohm, on the 5 nm grid
xcterm bterm term_ret cap_cmim w=40u l=40u $ 2.4 pf

* common emitter
xq1a c1 base e1 gnd npn13G2 Nx=4
xq1b c1 base e1 gnd npn13G2 Nx=4
xrdeg e1 emit_ret gnd rppd w={wdeg} l=0.5u $ 18 ohm, rppd because rsil rises by half from -40 to 125 c and takes the gain with it

* cascode
xq2a out cb c1 gnd npn13G2 Nx=4
xq2b out cb c1 gnd npn13G2 Nx=4
xrcb line_cas cb gnd rppd w=2u l=1.28u $ 200 ohm
xccb cb cdamp cap_cmim w=36u l=36u
xrdamp cdamp cas_ret gnd rppd w=10u l=0.5u $ 20 ohm, damps the base return's 20 ph, with which the cascode oscillated near 160 ghz

* replica, one stripe of q1's eight
xrrb line_ce rep_b gnd rppd w=1u l={lbf8} $ 8 rbf
xqr1 rep_c rep_b rep_e gnd npn13G2 Nx=1
xrre rep_e gnd gnd rppd w={wdeg/8} l=0.5u $ 8 rdeg, same length as rdeg
xrrcb line_cas rep_cb gnd rppd w=1u l=5.95u $ 1.6 kohm, 8 times the cascode feed
xqr2 vdd rep_cb rep_c gnd npn13G2 Nx=1

* the pull-down keeps the replica collector from floating high at power-up
* otherwise the cascode line is held low, q1 saturates and its base current clamps the ce line
xrpd rep_c gnd gnd rppd w=0.5u l=97u $ 50 kohm, under 1% of the replica current

* ce reference, i_ce into 80 rdeg
xmn_ref i_ce i_ce ref_ce gnd sg13_hv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u $ pin under 0.95 v at ss -40 c
xrref1 ref_ce ref1 gnd rppd w=0.69u l=0.5u $ 16 rdeg each, same type as rdeg; q1 at 80 times i_ce keeps the dc power at tt under 110 mw
xrref2 ref1 ref2 gnd rppd w=0.69u l=0.5u
xrref3 ref2 ref3 gnd rppd w=0.69u l=0.5u
xrref4 ref3 ref4 gnd rppd w=0.69u l=0.5u
xrref5 ref4 gnd gnd rppd w=0.69u l=0.5u

* bias units of a quarter of i_ce
xmn_leg pbias i_ce leg gnd sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ quarter of the reference diode
xrleg leg gnd gnd rppd w=1u l=2.84u $ 800 ohm, the reference drop at a quarter of the current
xmp_bias pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 25 ua unit

* ce line amplifier
xrs_ce rep_e sense_ce gnd rppd w=1u l=38.6u $ 10 kohm, loop-gain injection point
xmp_tce tail_ce pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ one unit
xmp_ace dce sense_ce tail_ce vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ bulk on vdd lifts the tail clear of the mirror
xmp_bce xce ref_ce tail_ce vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmn_dce dce dce gnd gnd sg13_hv_nmos w=40u l=4u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ long for gain
xmn_mce xce dce gnd gnd sg13_hv_nmos w=40u l=4u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmn_oce line_ce xce gnd gnd sg13_hv_nmos w=180u l=1u ng=18 as=34p ad=30.6p ps=206.8u pd=186.12u $ density of the mirror at idle
xmp_lce line_ce pbias vdd vdd sg13_hv_pmos w=200u l=2u ng=10 as=40.8p ad=34p ps=244.08u pd=203.4u $ ten units, q1 base current under drive
xcc_ce xce zce cap_cmim w=18.3u l=18.3u $ 0.5 pf, 60 degrees at ff_cold
xrz_ce zce line_ce gnd rppd w=1u l=3.62u $ 1 kohm

* cascode target, i_cas with a share of a junction
* a plain resistor would make the target ptat, too low at -40 c and too high for the amplifier at 125 c
* the ptat share also carries q1's emitter drop, so q1 keeps about 0.46 v of vce
xmp_vbe vbe pbias vdd vdd sg13_hv_pmos w=60u l=2u ng=3 as=13.6p ad=13.6p ps=81.36u pd=81.36u $ three units, keeps the junction fed at -40 c in the low range
xqvbe vbe vbe gnd gnd npn13G2 Nx=1
xrx vbe i_cas gnd rppd w=1u l=55.68u $ 14.38 kohm
xrt i_cas gnd gnd rppd w=1u l=32.57u $ 8.44 kohm

* cascode line amplifier
xrs_cas rep_c sense_cas gnd rppd w=1u l=38.6u $ 10 kohm, loop-gain injection point
xmp_tcas tail_cas pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ one unit
xmp_acas dcas sense_cas tail_cas tail_cas sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ bulk on source for headroom at 125 c
xmp_bcas xcas i_cas tail_cas tail_cas sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmn_dcas dcas dcas gnd gnd sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmn_mcas xcas dcas gnd gnd sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmn_ocas line_cas xcas gnd gnd sg13_hv_nmos w=100u l=1u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u $ density of the mirror at idle
xmp_lcas line_cas pbias vdd vdd sg13_hv_pmos w=120u l=2u ng=6 as=27.2p ad=20.4p ps=162.72u pd=122.04u $ six units, q2 base current at 125 c in the low range
xcc_cas xcas zcas cap_cmim w=26u l=26u $ 1 pf
xrz_cas zcas line_cas gnd rppd w=1u l=3.62u $ 1 kohm

.ends bazra_drv
