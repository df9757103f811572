.subckt bazra_cbcore e_p e_n c_p c_n vdd gnd rfgnd i_cb line_out line_in

* slice 1
xrb1 line_in base1 gnd rppd w=4u l=0.5u ; 50 ohm, symmetry only
xqp1 c_p base1 ep1 gnd npn13G2 Nx=4 ; 0.875 ma a stripe at 27 c
xqn1 c_n base1 en1 gnd npn13G2 Nx=4
xrep1 ep1 e_p gnd rsil w=9.76u l=6.31u ; 5.44 ohm with its heads, above the 2.5 ohm that an electrothermal loop gain of
* 0.35 at 125 c asks for; it keeps the hottest sample's junction under 60 k at the first peak under drive, near 21 ns
xren1 en1 e_n gnd rsil w=9.76u l=6.31u
xcb1 base1 rfgnd cap_cmim w=31.5u l=31.5u ; 1.5 pf, resonates with 20 ph near 29 ghz

* slice 2
xrb2 line_in base2 gnd rppd w=4u l=0.5u
xqp2 c_p base2 ep2 gnd npn13G2 Nx=4
xqn2 c_n base2 en2 gnd npn13G2 Nx=4
xrep2 ep2 e_p gnd rsil w=9.76u l=6.31u
xren2 en2 e_n gnd rsil w=9.76u l=6.31u
xcb2 base2 rfgnd cap_cmim w=31.5u l=31.5u

* slice 3
xrb3 line_in base3 gnd rppd w=4u l=0.5u
xqp3 c_p base3 ep3 gnd npn13G2 Nx=4
xqn3 c_n base3 en3 gnd npn13G2 Nx=4
xrep3 ep3 e_p gnd rsil w=9.76u l=6.31u
xren3 en3 e_n gnd rsil w=9.76u l=6.31u
xcb3 base3 rfgnd cap_cmim w=31.5u l=31.5u

* slice 4
xrb4 line_in base4 gnd rppd w=4u l=0.5u
xqp4 c_p base4 ep4 gnd npn13G2 Nx=4
xqn4 c_n base4 en4 gnd npn13G2 Nx=4
xrep4 ep4 e_p gnd rsil w=9.76u l=6.31u
xren4 en4 e_n gnd rsil w=9.76u l=6.31u
xcb4 base4 rfgnd cap_cmim w=31.5u l=31.5u

* replica
* rhalf is the dc resistance of one interstage secondary half, w0 lhalf (1 + k) / 10
.param rhalf=0.679
.param rsec='16*rhalf'
xrr1 line_in rb1 gnd rppd w=4u l=0.5u ; eight slice resistors for 1/8 of the base current
xrr2 rb1 rb2 gnd rppd w=4u l=0.5u
xrr3 rb2 rb3 gnd rppd w=4u l=0.5u
xrr4 rb3 rb4 gnd rppd w=4u l=0.5u
xrr5 rb4 rb5 gnd rppd w=4u l=0.5u
xrr6 rb5 rb6 gnd rppd w=4u l=0.5u
xrr7 rb6 rb7 gnd rppd w=4u l=0.5u
xrr8 rb7 rep_b gnd rppd w=4u l=0.5u
xqr vdd rep_b rep_d gnd npn13G2 Nx=1 ; one stripe at the pair's density and collector potential
xrd rep_d rep_e gnd rsil w=2.44u l=6.31u ; a device ballast at a quarter of its width, heads and all, for a quarter of the area
xre rep_e gnd gnd rppd w=20u l={(rsec-3.5)*20.006u/260} ; 16 secondary halves, 10.9 ohm; the two heads add 3.5 ohm

* reference
xmn0 i_cb i_cb gnd gnd sg13_hv_nmos w=80u l=2u ng=8 as=27.2p ad=15.2p ps=165.44u pd=83.04u ; i_cb pin below 0.9 v at -40 c
xmn1 pbias i_cb gnd gnd sg13_hv_nmos w=40u l=2u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u ; half of i_cb
xmp0 pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; one 50 ua unit
xmp1 vref pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xrref vref gnd gnd rppd w=10u l={(17.9*rsec-7)*10.006u/260} ; 17.9 rsec sets 0.875 ma in the replica whatever rhalf and the rppd sheet

* error amplifier
xrs rep_e sense gnd rppd w=0.5u l=19.4u ; 10 kohm, loop-gain hook and rf filter
xmp2 tail pbias vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; two units
xmpa fold sense tail vdd sg13_hv_pmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u ; bulk on vdd lifts the sources so the drains stay saturated
xmpb drive vref tail vdd sg13_hv_pmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u
xmna fold fold gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u ; gate close to the drive level
xmnb drive fold gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u

* second stage, whose output is the line's set point
xmns setpoint drive gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=54.4p ad=30.4p ps=330.88u pd=166.08u ; a copy of xmna on one unit, so drive balances at fold's level
xmps setpoint pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcc drive setpoint cap_cmim w=25.8u l=25.8u ; 1 pf miller

* fast line regulator
* xqfa follows the line and xqfb the set point, and their difference drives xmn2's gate
xqfa fast_d line_in fast_t gnd npn13G2 Nx=1
xqfb gate setpoint fast_t gnd npn13G2 Nx=1
xrft fast_t gnd gnd rppd w=2u l=1.9u ; 280 ohm, 0.4 ma from the 0.1 v that the pair's bias leaves under the line at ff 125 c
xmpfa fast_d fast_d vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; short, for a mirror pole above 1 ghz
xmpfb gate fast_d vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xcg lead gate cap_cmim w=36u l=36u ; 2 pf, sets the crossing near 280 mhz, below the line's own pole
xrl lead gnd gnd rppd w=2u l=2u ; 290 ohm lead, 5 deg more margin than 160 ohm

* line driver
xmp3 line_out pbias vdd vdd sg13_hv_pmos w=990u l=2u ng=99 as=195.6p ad=189.6p ps=1079.12u pd=1037.92u ; 49.5 units in rows of 22, 44 and 33 fingers; feeds the shunt and leaves xmn2 enough current for loop gain at ss 1.8 v 125 c with the 5.4 ohm ballasts
xmn2 line_out gate gnd gnd sg13_hv_nmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; sinks 3.5 ma at ss 125 c under 1 v of gate
xmc gate i_cb line_out gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; start-up clamp, off once the line is above about 0.2 v

* the pair's base conductance turns negative in the low range at 2.2 v and 125 c
* (avalanche), and without a shunt the loop's dc gain changes sign there. this diode
* keeps the line's own conductance positive for about 60% of the pull-up current.
xqsh line_in line_in shunt_e gnd npn13G2 Nx=4
xrsh shunt_e gnd gnd rppd w=5u l=0.5u ; 40 ohm, stiff enough that the line settles under drive at ff, 125 c and 2.2 v

.ends bazra_cbcore
