.subckt bazra_ps_core e_p e_n c_p c_n vdd gnd rfgnd i_cb line_out line_in

* slice 1
xrb1 line_in base1 gnd rppd w=10u l=0.5u ; 20 ohm, symmetry only
xqp1 c_p base1 ep1 gnd npn13G2 Nx=10 ; 0.25 ma a stripe idle at 27 c, 120 stripes a side keep the driven peak near ikf
xqn1 c_n base1 en1 gnd npn13G2 Nx=10
xrep1 ep1 e_p gnd rsil w=20u l=5.57u ; 2.4 ohm with its heads, 0.2 ohm over twelve devices
xren1 en1 e_n gnd rsil w=20u l=5.57u
xcb1 base1 rfgnd cap_cmim w=36.5u l=36.5u ; 2 pf, 1.5 pf cost 4 deg of loop margin at ff_cold and 2.2 v

* slice 2
xrb2 line_in base2 gnd rppd w=10u l=0.5u
xqp2 c_p base2 ep2 gnd npn13G2 Nx=10
xqn2 c_n base2 en2 gnd npn13G2 Nx=10
xrep2 ep2 e_p gnd rsil w=20u l=5.57u
xren2 en2 e_n gnd rsil w=20u l=5.57u
xcb2 base2 rfgnd cap_cmim w=36.5u l=36.5u

* slice 3
xrb3 line_in base3 gnd rppd w=10u l=0.5u
xqp3 c_p base3 ep3 gnd npn13G2 Nx=10
xqn3 c_n base3 en3 gnd npn13G2 Nx=10
xrep3 ep3 e_p gnd rsil w=20u l=5.57u
xren3 en3 e_n gnd rsil w=20u l=5.57u
xcb3 base3 rfgnd cap_cmim w=36.5u l=36.5u

* slice 4
xrb4 line_in base4 gnd rppd w=10u l=0.5u
xqp4 c_p base4 ep4 gnd npn13G2 Nx=10
xqn4 c_n base4 en4 gnd npn13G2 Nx=10
xrep4 ep4 e_p gnd rsil w=20u l=5.57u
xren4 en4 e_n gnd rsil w=20u l=5.57u
xcb4 base4 rfgnd cap_cmim w=36.5u l=36.5u

* slice 5
xrb5 line_in base5 gnd rppd w=10u l=0.5u
xqp5 c_p base5 ep5 gnd npn13G2 Nx=10
xqn5 c_n base5 en5 gnd npn13G2 Nx=10
xrep5 ep5 e_p gnd rsil w=20u l=5.57u
xren5 en5 e_n gnd rsil w=20u l=5.57u
xcb5 base5 rfgnd cap_cmim w=36.5u l=36.5u

* slice 6
xrb6 line_in base6 gnd rppd w=10u l=0.5u
xqp6 c_p base6 ep6 gnd npn13G2 Nx=10
xqn6 c_n base6 en6 gnd npn13G2 Nx=10
xrep6 ep6 e_p gnd rsil w=20u l=5.57u
xren6 en6 e_n gnd rsil w=20u l=5.57u
xcb6 base6 rfgnd cap_cmim w=36.5u l=36.5u

* slice 7
xrb7 line_in base7 gnd rppd w=10u l=0.5u
xqp7 c_p base7 ep7 gnd npn13G2 Nx=10
xqn7 c_n base7 en7 gnd npn13G2 Nx=10
xrep7 ep7 e_p gnd rsil w=20u l=5.57u
xren7 en7 e_n gnd rsil w=20u l=5.57u
xcb7 base7 rfgnd cap_cmim w=36.5u l=36.5u

* slice 8
xrb8 line_in base8 gnd rppd w=10u l=0.5u
xqp8 c_p base8 ep8 gnd npn13G2 Nx=10
xqn8 c_n base8 en8 gnd npn13G2 Nx=10
xrep8 ep8 e_p gnd rsil w=20u l=5.57u
xren8 en8 e_n gnd rsil w=20u l=5.57u
xcb8 base8 rfgnd cap_cmim w=36.5u l=36.5u

* slice 9
xrb9 line_in base9 gnd rppd w=10u l=0.5u
xqp9 c_p base9 ep9 gnd npn13G2 Nx=10
xqn9 c_n base9 en9 gnd npn13G2 Nx=10
xrep9 ep9 e_p gnd rsil w=20u l=5.57u
xren9 en9 e_n gnd rsil w=20u l=5.57u
xcb9 base9 rfgnd cap_cmim w=36.5u l=36.5u

* slice 10
xrb10 line_in base10 gnd rppd w=10u l=0.5u
xqp10 c_p base10 ep10 gnd npn13G2 Nx=10
xqn10 c_n base10 en10 gnd npn13G2 Nx=10
xrep10 ep10 e_p gnd rsil w=20u l=5.57u
xren10 en10 e_n gnd rsil w=20u l=5.57u
xcb10 base10 rfgnd cap_cmim w=36.5u l=36.5u

* slice 11
xrb11 line_in base11 gnd rppd w=10u l=0.5u
xqp11 c_p base11 ep11 gnd npn13G2 Nx=10
xqn11 c_n base11 en11 gnd npn13G2 Nx=10
xrep11 ep11 e_p gnd rsil w=20u l=5.57u
xren11 en11 e_n gnd rsil w=20u l=5.57u
xcb11 base11 rfgnd cap_cmim w=36.5u l=36.5u

* slice 12
xrb12 line_in base12 gnd rppd w=10u l=0.5u
xqp12 c_p base12 ep12 gnd npn13G2 Nx=10
xqn12 c_n base12 en12 gnd npn13G2 Nx=10
xrep12 ep12 e_p gnd rsil w=20u l=5.57u
xren12 en12 e_n gnd rsil w=20u l=5.57u
xcb12 base12 rfgnd cap_cmim w=36.5u l=36.5u

* replica
* rhalf is the dc resistance of one input secondary half, w0 lsh (1 + kh) / 10 in
* bazra_ps_ibal, and must follow that balun
.param rhalf=0.521
.param rsec='120*rhalf'
xrr line_in rep_b gnd rppd w=1u l=1.28u ; 400 ohm, twenty slice resistors for 1/20 of a slice's base current
xqr vdd rep_b rep_d gnd npn13G2 Nx=1 ; one stripe at the pair's density and collector potential
xrd rep_d rep_e gnd rsil w=2u l=5.57u ; a device ballast at a tenth of its width, heads and all, for a tenth of the area
xre rep_e gnd gnd rppd w=20u l={(rsec-3.5)*20.006u/260} ; 120 secondary halves, 88 ohm, of which the two heads are 3.5 ohm

* reference
xmn0 i_cb i_cb gnd gnd sg13_hv_nmos w=80u l=2u ng=8 as=27.2p ad=15.2p ps=165.44u pd=83.04u ; i_cb pin below 0.9 v at -40 c
xmn1 pbias i_cb gnd gnd sg13_hv_nmos w=40u l=2u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u ; half of i_cb
xmp0 pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; one 50 ua unit
xmp1 vref pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xrref vref gnd gnd rppd w=10u l={(5*rsec-7)*10.006u/260} ; 5 rsec sets 0.25 ma in the replica whatever rhalf and the rppd sheet

* error amplifier
xrs rep_e sense gnd rppd w=0.5u l=19.4u ; 10 kohm, loop-gain hook and rf filter
xmp2 tail pbias vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; two units
xmpa fold sense tail vdd sg13_hv_pmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u ; bulk on vdd lifts the sources so the drains stay saturated
xmpb drive vref tail vdd sg13_hv_pmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u
xmna fold fold gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u
xmnb drive fold gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u

* second stage, whose output is the line's set point
xmns setpoint drive gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u ; a copy of xmna on one unit, so drive balances at fold's level
xmps setpoint pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcc drive setpoint cap_cmim w=44.7u l=44.7u ; 3 pf miller, keeps the replica loop well below the fast loop's crossing

* fast line regulator
* xqfa follows the line and xqfb the set point, and their difference drives xmn2's gate
xqfa fast_d line_in fast_t gnd npn13G2 Nx=1
xqfb gate setpoint fast_t gnd npn13G2 Nx=1
xrft fast_t gnd gnd rppd w=2u l=1.9u ; 280 ohm, about 0.4 ma
xmpfa fast_d fast_d vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; short, for a mirror pole above 1 ghz
xmpfb gate fast_d vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
* xmn2's gate carries about 1.7 pf of its own, against which a 2 pf lead gave little
* phase back, so the lead capacitor is four times that
xcg lead gate cap_cmim w=72u l=72u ; 7.8 pf
xrl lead gnd gnd rppd w=2u l=4u ; 550 ohm, zero near 37 mhz

* line driver
xmp3 line_out pbias vdd vdd sg13_hv_pmos w=600u l=2u ng=60 as=117p ad=114p ps=643.4u pd=622.8u ; 30 units, feeds the shunt and the inward base current at ss 1.8 v 125 c with xmn2 still on
xmn2 line_out gate gnd gnd sg13_hv_nmos w=1200u l=0.5u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; sinks 16 ma at ss 1.8 v 125 c under 1.05 v of gate
xmc gate i_cb line_out gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; start-up clamp, off once the line is above about 0.2 v

* line shunt
* from 2 v up avalanche pushes the pair's base current outward, and without
* this diode the line's own conductance, and with it the loop's dc gain, can change sign
xqsh line_in line_in shunt_e gnd npn13G2 Nx=4
xrsh shunt_e gnd gnd rppd w=5u l=0.5u ; 40 ohm, because 20 ohm left xmn2 0.13 ma and 27 deg of margin at ss 1.8 v 125 c

.ends bazra_ps_core
