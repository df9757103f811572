Design notes
============

Each entry is a failure met while building the amplifier, with its cause and the fix
that was made. Every figure here is from the schematic, unless its entry names the
extracted core. The figures come from single-bench runs (``signoff sim
signoff/bazra.toml BENCH --corner C``) made on 2026-12-22 and 2026-12-23 while each
failure was being fixed. The driver drift and the first two
balun designs were measured in private decks built on the same benches, which were
not kept.

Chip ground tied to the simulator's ground
------------------------------------------

The first benches put 1 nH and 0.1 ohm between the chip's ``gnd`` and node 0, and the
figures did not move. ngspice treats every node named ``gnd`` as node 0, a subcircuit
port included, so the return lead was shorted at both ends. The chip ground is now the
reference of every bench and the supply source floats on its return lead (``board``),
which is the same circuit. The range source is referred to ``board`` as well.

Parallel return inductors
-------------------------

The CB base returns were written as four 20 pH inductors in parallel from ``rfgnd`` to
``gnd``. Inductor loops have no DC solution, and the operating point failed at -40 C
with a singular matrix. The four are now one 5 pH inductor.

Pair current after the emitter ballast
--------------------------------------

Adding the 2.5 ohm emitter ballast to every CB device dropped the pair's idle current
at tt from 28 mA to 24.3 mA, because the replica did not see the ballast drop. The
replica's emitter resistor must carry the secondary's and the ballast's DC drop scaled
to its area.

Power-up record start
---------------------

The power-up post script failed with "time 0 s is outside the record", because the
first point that ``wrdata`` writes is the first time step, not zero. The settling
segments now start at the end of the supply ramp and at each toggle of the range pin.

Vectors across analyses in the loop bench
-----------------------------------------

``let const.name = ...`` did not create a vector in the ``const`` plot, so the loop
bench lost each phase margin when the next analysis began. Each margin is now kept in
a control-language variable, and the voltage-injection result is read back from its
own plot by name (``{$vplot}.tv``).

Common-mode ring between decoupling banks
-----------------------------------------

The first ``cmkick`` runs read a common-mode ring at 19.8 GHz with a Q of 32 on the
collectors, in both ranges. It was the loop through the 3.75 pF supply bank and the
balun cold-end capacitors, each with 20 pH of return, whose only loss was the MIM
series resistance. A 1.3 ohm rsil in series with the supply bank removed it, and the
slowest ring is now near 70 GHz with a Q of about 6.

Flat record in the ring fit
---------------------------

Once the 20 GHz ring was gone, the emitters' record after 0.35 ns held only a few
microvolts, and the mode fit of the low range failed. The fit now starts at 0.25 ns,
just after the kick, where the passives' own ring is still well above the floor.

Driver gain and drift under drive
---------------------------------

The first driver set its gain by gm and a high-Q series match, which gave 25.8 dB of
S21 and 2.7 dB of spread over temperature. Under -2 dBm its base current rose about
five times, the slow CE loop let the CE line droop 76 mV over 15 ns, and the output
power drifted by 0.5 dB in a 30 ns run. A 60 ohm base termination now sets the base
drive, the match inductance is 200 pH, and the degeneration is an rppd, because the
rsil's temperature coefficient raised it by half from -40 to 125 C and took the hot
gain with it. The replica and reference resistors use the same rppd. The 4 pF on the
CE line cost 10 degrees of loop margin without helping the settling, and was removed.

Q1 headroom with more degeneration
----------------------------------

The larger emitter drop left Q1 with 0.42 V of VCE. The PTAT share of the cascode
target now carries that drop as well, so Q1 keeps about 0.46 to 0.53 V from -40 to
125 C.

Gain after the balun rework
---------------------------

The reworked interstage balun lost 2.1 dB less than the first one, and the whole gain
at tt rose to 21.3 dB with the new driver. The degeneration was raised from 6.7 ohm to
18 ohm (``wdeg`` 11 um), which gives 16.5 dB.

Low-range operating point
-------------------------

With 18 ohm of degeneration the low-range operating point at tt failed. The first
Newton step sent a junction temperature to NaN, and gmin and source stepping could not
recover. Raising gmin from 1e-12 to 1e-11 S, in every simulation, removed the failure
at all four corners without moving the figures.

Cascode base capacitor fault
----------------------------

The planned fault, the cascode base capacitor written 100 times too small, was run on
a copy at the four corners. ``k_min`` fell from 400 to 1400 down to 22 to 33 and S21
barely moved, so ``k_hi`` does not catch it in this design. The fault is not planted
until a row that it fails is found.
It is now planted as a listed miss. With the cascode's 20 ohm damping resistor the
whole run of commit 58b4965 reads ``k_min`` 7.9 to 9.4 under it, and single ``hfring``
runs at the four corners read at most 0.06 mV, so ``hf_ring`` does not catch it either.

Phase margin a turn away in the loop bench
------------------------------------------

The loop bench unwraps the loop gain's phase from 1 kHz, and with the fast line
regulator the CB loop's phase there started a turn away, so ``pm_cb_hi_deg`` printed
423.6 deg at ff_cold and 2.2 V for a real 63.6 deg. ``pm_min_deg`` takes the minimum of
the printed margins, so a real 20 deg margin would have passed ``bias_pm`` as 380 deg.
Each margin is now taken back into -180 to 180 deg before it is printed (``loop`` at tt
and ff_cold, extracted core of commit 301236c: 63.6 deg).

Operating point of the loop bench
---------------------------------

After the Miller capacitor of the CE line amplifier was raised, the loop bench's
operating point failed at tt, while the same circuit converged in the other benches.
A 1 Gohm shunt from every node to ground (``rshunt``) made it converge in every bench,
and moves no DC current by more than a nanoampere a volt.

CE loop margin at ff_cold
-------------------------

Without the 4 pF on the CE line, the CE loop's phase margin was 43.9 degrees at ff_cold
and 1.8 V. The Miller capacitor of the CE line amplifier went from 0.25 pF to 0.5 pF,
which gives 60 degrees there.

Supply resonance at ff_cold
---------------------------

With 5 ohm of damping the lead resonance's Q was 2.14 at ff_cold, where the MIM
capacitance is highest and the rsil lowest. The damping resistor is now 8 ohm, which
gives 1.73 there and 1.25 at tt.

CB junction rise under drive at 125 C and 2.2 V
-----------------------------------------------

The ``hog`` row (highest CB junction rise at most 60 K over 20 mismatch samples, driven
at -2 dBm, 125 C and 2.2 V) was missed with four-stripe devices. The nominal run read
49.4 K, because the pair's DC current under drive is about three times its idle current
there, and the samples spread from 30.9 K to 62.3 K, three of them above 60 K. The
largest device's share of its side stayed at 1.15 or less, so the spread is in the
pair's total current, not in the sharing between slices.

Attempt 1 replaced the one-stripe CB replica by four one-stripe devices, so that the
pair's current would follow a replica area with half the sigma. The samples then
spread from 30.2 K to 65.3 K, two above 60 K, so the replica's area draw is not the
cause. The change was taken back, because it cost 2.6 mA of idle current for nothing.

Attempt 2 made every CB device six stripes instead of four at the same pair current.
Each device then dissipates about the same power through a thermal resistance of
2.3 kK/W instead of 3.3 kK/W (the kit's rth scales as Nx to the power -0.9). The
replica stays one stripe at the pair's new density (0.583 mA at 27 C), so its chains
follow the ratio of 48 instead of 32. The changes to ``bazra_cbcore`` are these:

============================  =========================================================
device                        change
============================  =========================================================
``xqp1`` to ``xqn4``          ``Nx`` 4 to 6
``xrr1`` to ``xrr12``         twelve slice resistors in the replica's base chain
                              instead of eight (``xrr9`` to ``xrr12`` added)
``xrd1`` to ``xrd6``          six rsil in the replica's ballast chain instead of four
                              (``xrd5`` and ``xrd6`` added)
``rsec``, so ``xre``          24 secondary halves instead of 16 (16.3 ohm)
``xrref``                     ``11.93*rsec`` instead of ``17.9*rsec``, so the same
                              length, because the drop that it copies is the same
============================  =========================================================

The ``match`` bench compares the pair with 48 times its replica. The 20 samples
(``signoff sim signoff/bazra.toml hog --corner tt``, schematic) read 39.0 K to 56.1 K,
none above 60 K, and ``slice_max_ratio`` stays at 1.14 or less. The nominal run reads
43.8 K, against 50.6 K before (``--samples 0 --at temp=125 --at vdd=2.2``), a smaller
drop than the thermal resistance alone gives, because the larger devices rectify more
current under drive. Every
locked row that the change could touch held, from single-bench runs at the four
corners (``signoff sim signoff/bazra.toml BENCH --corner C --samples 0``, ``loop`` at tt
and ff_cold):

==============================================  ============  ===================
figure                                          limit         worst corner
==============================================  ============  ===================
S21 at 24 GHz, high range                       at least 12   14.50 dB (ss_hot)
S21 at 24 GHz, low range                        at least 8    12.45 dB (ss_hot)
output power, -2 dBm in                         at least 8    10.12 dBm (ss_cold)
S21 spread, -40 to 125 C                        at most 3     1.07 dB (ss_cold)
Rollett K, lowest of both ranges                above 1       337 (ss_hot)
B1, lowest of both ranges                       above 0       0.194
Q1 peak VCE at 2.2 V                            at most 1.5   1.01 V (ff_cold)
CB devices' peak VCB at 2.2 V                   at most 3.5   3.02 V (ff_cold)
DC power at 2.0 V, tt, idle and driven          at most 120   86.6 and 106.8 mW
bias loops' phase margin, 1.8 and 2.2 V         at least 45   60.1 deg (ff_cold)
pair against 48 replicas                        within 5%     +3.7% (ss_cold)
slowest CB common-mode ring Q                   at most 20    8.4 (ff_cold)
==============================================  ============  ===================

The larger devices also raised S21 at tt from 16.5 dB to 17.2 dB and the output power
at ss_cold from 9.4 dBm to 10.1 dBm. The driven DC power at tt rose by 7 mW, because
the pair rectifies more. The imbalance over 20 samples at tt moved from -12.0 to
+10.2% to -11.2 to +9.6% at 3 sigma.

Attempt 2 was made on the schematic while the core was being drawn with four-stripe
devices, and it is not yet in the drawn core, the bus inductances or the balun tuning
that followed. The amplifier as signed off therefore still has four-stripe devices. On
the extracted core, with the bus inductances and the re-centred tuning, the gain at
24 GHz is 2.6 dB higher than on the schematic, the pair is driven harder, and the whole
run of 2026-12-22 read 51.3 K to 77.1 K over the 20 samples, so the row stays open. The
six-stripe devices must next be drawn, and the gain brought back toward 16.5 dB, before
the row is judged again.

Under drive the CB bias loop did not settle at 125 C and 2.2 V. A 150 ns run of the
nominal four-stripe schematic, in a private deck built on the ``hog`` bench and not
kept, showed the base line rising from 0.83 V to 0.93 V within 10 ns of the drive's
start, because the pair's outward base current grows from 0.18 mA to 0.90 mA faster
than the loop moves its sink. The loop then pulled the line down to 0.74 V, and the
cycle repeated with a period near 90 ns. The junction swung between 18 K and 58 K, and
the output power with it (13.2 dBm at 12 ns, 9.0 dBm at 60 ns). The bench's window from
10 ns to 12 ns reads the first rise, and the first peak near 21 ns is higher (58.5 K
nominal against 50.6 K in the window). The one-stripe shunt diode on 200 ohm takes up
too little of the extra base current, so the line's own conductance turns negative under
drive, as it does at idle in the low range without the shunt.

Attempt 3, on top of attempt 2 and also on the schematic alone, stiffened that shunt
(``xqsh`` Nx 1 to 4, ``xrsh`` 200 ohm to 51 ohm, 0.75 um long at 5 um) and tripled the
pull-up that feeds it (``xmp3`` eleven units to 33, 660 um wide with 66 fingers). The
same 150 ns run then settled, the line overshooting to 0.86 V and settling at 0.81 V,
and the junction peaking at 31.5 K. The 20 samples read 25.5 K to 43.8 K (nominal
29.1 K), and single-bench runs at the four corners held every locked row (worst S21
14.65 dB, output power 10.31 dBm, spread 1.04 dB, K 324, CB VCB 3.02 V, driven supply
power 110.4 mW at tt, loop margin 60.1 degrees). It costs 5 mW of idle power at tt. Only
the nominal circuit at tt, 125 C and 2.2 V was run for 150 ns.

Attempt 3 was then drawn without attempt 2, so the pair keeps its four-stripe devices
and the bus lengths, bus inductances and balun tuning are unchanged. The four-stripe
shunt diode sits beside the right dummy, and the larger pull-up is drawn in two more
PMOS rows above the first. On the extracted core at tt, 125 C and 2.2 V the nominal
junction rise fell from 63.1 K to 45.0 K, and the 20 samples read 36.8 K to 59.4 K.
The CB loop lost its gain, though. In the low range at ss_hot and 1.8 V, its loop gain
at 1 kHz fell from 2.4 to 0.63, so the loop bench found no unity crossing and
``bias_pm`` could not be measured there. The stiff shunt takes most of the pull-up
current, and ``xmn2`` is left with too little current for its transconductance. On the
schematic the loop bench had been run only at tt and ff_cold, where it finds its
crossing.

The shunt and the pull-up were then traded against each other in copies of the
extracted decks with the two devices edited, reading the loop gain at 1 kHz from the
``loop`` deck at ss_hot and 1.8 V, the junction rise from sample 7 of ``hog`` (the
hottest of the 20) and the driven DC power from ``tran_hi`` at tt. The junction rise
and DC power of the 38-unit row come from the drawn core.

==========================  ====================  ==============  ==============
``xrsh`` length, pull-up    loop gain, hi and lo  sample 7        DC power, tt
==========================  ====================  ==============  ==============
0.75 um, 33 units           2.1 and 0.63          59.39 K         116.99 mW
0.75 um, 38 units           3.4 and 1.7           59.58 K         118.68 mW
0.75 um, 44 units           4.5 and 2.9           59.82 K         120.42 mW
0.6 um, 44 units            3.6 and 2.1           58.19 K         119.74 mW
0.5 um, 49.5 units          3.7 and 2.4           57.27 K         120.73 mW
1.0 um, 33 units            3.7 and 1.7           not run         not run
1.5 um, 33 units            6.1 and 3.9           64.81 K         not run
==========================  ====================  ==============  ==============

A larger pull-up restores the loop gain but raises the DC power, because the weak loop
lets the extra line current raise the pair current too, and a softer shunt restores it
but lets the junction run hotter. The pull-up is now 38 units (760 um in rows of 22,
44 and 10 fingers) with the 51 ohm shunt. Single-bench runs on the extracted core held
every locked row at the four corners (``--samples 0``, ``loop`` at 1.8 and 2.2 V, and
the 20 samples of ``hog``, ``match`` and ``tran_hi`` at tt). The ``balun`` bench, which
sees the baluns alone, was not rerun. The S21 peak at tt stays at 24.0 GHz, so the
tuning was left alone.

==============================================  ============  ======================
figure                                          limit         worst corner
==============================================  ============  ======================
S21 at 24 GHz, high range                       at least 12   16.26 dB (ss_hot)
S21 at 24 GHz, low range                        at least 8    14.34 dB (ss_hot)
output power, -2 dBm in                         at least 8    11.06 dBm (ss_cold)
S21 spread, -40 to 125 C                        at most 3     0.95 dB (ss_cold)
Rollett K, lowest of both ranges                above 1       116 (ss_hot)
B1, lowest of both ranges                       above 0       0.194
Q1 peak VCE at 2.2 V                            at most 1.5   0.88 V (ff_cold)
CB devices' peak VCB at 2.2 V                   at most 3.5   2.97 V (ff_cold)
CB pair peak VCB, +4 dBm in, 2.2 V              at most 3.5   3.06 V (ff_cold)
DC power at 2.0 V, tt, idle and driven          at most 120   92.9 and 118.7 mW
bias loops' phase margin, 1.8 and 2.2 V         at least 45   60.1 deg (ff_cold)
pair against 32 replicas                        within 5%     +3.3% (ss_cold)
slowest CB common-mode ring Q                   at most 20    8.6 (ff_cold)
bond-wire resonance Q                           at most 2     1.55 (ff_cold)
settling after power-up, pair                   at most 1000  647 ns (ss_cold)
highest CB junction rise, 20 samples            at most 60    59.58 K (sample 7)
==============================================  ============  ======================

The junction rise (20 samples from 38.1 K to 59.6 K, nominal 45.5 K) and the DC power
at tt hold with 0.4 K and 1.3 mW to spare, and the loop gain in the low range at
ss_hot and 1.8 V is 1.7, so any later change to the core must be checked against all
three. Attempt 2 would lower the junction rise further, and it is not drawn yet. The
150 ns run that showed the loop settling was not repeated on the extracted core then;
the sections on the junction rise at the first peak and on the CB line under drive,
below, follow it.

Under drive the CB bias loop does not settle at 125 C and 2.2 V. A 150 ns run of the
nominal four-stripe circuit, in a deck built on the ``hog`` bench, showed the base line
rising from 0.83 V to 0.93 V within 10 ns of the drive's start, because the pair's
outward base current grows from 0.18 mA to 0.90 mA faster than the loop moves its
sink. The loop then pulls the line down to 0.74 V, below its idle value, and the
cycle repeats with a period near 90 ns. The junction swings between 18 K and 58 K and
the output power with it (13.2 dBm at 12 ns, 9.0 dBm at 60 ns). The bench's window
from 10 ns to 12 ns reads the first rise, and the first peak, near 21 ns, is higher
(58.5 K nominal and 68.3 K in sample 10, against 50.6 K and 62.3 K in the window).

N-well tap outside its well
---------------------------

In the first drawing of the pull-up's two added PMOS rows, the n-well tap of one row
was wider than that row's well strip and reached outside it, and the drawn core still
passed the kit's DRC run and LVS in ``signoff/cbcore.toml``. The tap was narrowed to
lie inside its strip (100 um and 20 um on the two rows, 78 um on the first). As
neither check flagged it, each tap's width is read against its well strip in the
layout script whenever a row changes.

Thermal nodes after extraction
------------------------------

The ``hog`` bench named each CB device's thermal node (``xqp1.t`` and so on), which
an extracted core with renumbered devices would not have. ngspice 45 takes no
pattern in ``.save`` or ``save``. A name such as ``v(x*.t)`` matches no vector, and
the transient is then not run ("no data saved for Transient analysis"). The bench
now saves every vector over the last 2.1 ns, puts it on a 5 ps grid (about 3.5 MB
a run, against 50 MB for every time step) and writes ``hog.raw``. The post script
(``bazra_meas hog``) picks the thermal nodes matching ``xdut.xcore.xcb.xq[pn]*.t``
and fails unless it finds exactly eight. The device currents come from the labelled
ballast nets ``ep1`` to ``en4`` against ``e_p`` and ``e_n``. The pattern relies on
the pair's devices keeping their ``xqp`` and ``xqn`` names, which signoff keeps for a
device drawn as one device. A renamed device leaves fewer than eight, and the run
fails.

One nominal run at tt, 125 C and 2.2 V (``signoff sim signoff/bazra.toml hog --corner
tt --samples 0 --at temp=125 --at vdd=2.2``, schematic) read 50.5555 K and a share
of 1 with the named probes, and 50.5556 K and 1.0000 with the pattern. The 0.1 mK
comes from the coarser time step and the grid.

Simulation time of the extracted core
-------------------------------------

Magic writes each finger of a multi-finger MOS as its own device, so the extracted core
held 147 MOS instances against 12 in its schematic, and a ``tran_hi`` run at tt took
2 min 58 s against about 1 min on the schematic. Wider fingers were not drawn, because
the kit's PCell parameters allow at most 10 um a finger for ``nmosHV`` and ``pmosHV``
(the widest device of its process specification) and every finger is drawn at that
width already. A trial on a copy of the run's netlist with the fingers paired into
20 um devices, outside that range, ran in 2 min 14 s against 2 min 58 s for the same
deck with separate fingers. The sign-off instead simulates
Magic's netlist with the fingers of each device combined into one instance with ``ng``
and the summed junction areas and perimeters (``make extract``), which is the form that
the kit's model takes, and signoff matches that netlist against the schematic before
each run. Single-bench runs on the extracted core (``signoff sim signoff/bazra.toml
BENCH --corner tt --samples 0``, ``hog`` with ``--at temp=125 --at vdd=2.2``, on
2026-12-23) read before and after:

==========================================  ===================  ===================
figure                                      separate fingers     combined fingers
==========================================  ===================  ===================
``tran_hi`` output power, 2.0 V and 2.2 V   14.074, 14.418 dBm   14.068, 14.409 dBm
``tran_hi`` driven DC power, 2.0 V          116.75 mW            116.67 mW
``sp_hi`` S21 at 24 GHz                     19.178 dB            19.175 dB
``hog`` at 125 C and 2.2 V, nominal         63.31 K              63.08 K
``tran_hi`` wall time, both supplies        2 min 58 s           1 min 16 s
``hog`` wall time                           3 min 1 s            1 min 31 s
==========================================  ===================  ===================

Interstage balun loss
---------------------

The first interstage balun lost 3.3 dB, because an untuned 304 pH secondary drove the
13 ohm differential load of the CB emitters. A 90 pH secondary with 0.5 pF across it
brought the loss to 1.21 dB.

Output common mode at 2f
------------------------

With the output halves at k = 0.5, each keeps 50 pH for common mode against about
55 fF a collector, and the collectors' common-mode impedance at 48 GHz was 20.9 ohm.
Even a perfect short at the centre tap would leave about 22 ohm. The centre tap is now
fed from ``vdd`` through 50 pH with its own 0.3 pF trap capacitor, which gives 7.1 ohm.
The trap added a centre-tap resonance near 30 GHz, which a 20 ohm rsil across the 50 pH
damps to about 40 ohm with a low Q.

Interstage primary tuning in place
----------------------------------

The interstage primary resonated at 25.3 GHz in the whole circuit, because the driver
loads the node harder than its 29 fF suggests. The tuning capacitor went from 5.2 um
to 6.0 um square.

Low-range pass of the common-mode kick
--------------------------------------

The second pass of ``cmkick`` failed to find its operating point after the high-range
transient, and an ``alter`` placed before ``reset`` was silently undone. The bench now
resets first and then switches the range pin.

Crossing runs
-------------

The sign-off corners move process, supply and temperature together. The crossings
that the specification's ranges allow were run outside CI on the schematic, with the
corners of ``review/crossings.toml``, which includes ``signoff/bazra.toml`` and adds
six corners. The command was ``make crossings``, which runs
``signoff sim review/crossings.toml balun supply loop sp_hi sp_lo tran_hi --corner
ff_hot_1v8,ss_cold_2v2,rcwcs_ff_cold,rcwcs_ff_hot,rcbcs_ss_cold,rcbcs_ss_hot
--samples 0 -j 2``, on 2026-12-22 on the circuits of commit a4f4946.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - res and cap
     - HBT
     - temperature
     - supply
   * - ff_hot_1v8
     - ff
     - bcs
     - bcs
     - 125 C
     - 1.8 V
   * - ss_cold_2v2
     - ss
     - wcs
     - wcs
     - -40 C
     - 2.2 V
   * - rcwcs_ff_cold
     - ff
     - wcs
     - bcs
     - -40 C
     - 2.0 V
   * - rcwcs_ff_hot
     - ff
     - wcs
     - bcs
     - 125 C
     - 2.0 V
   * - rcbcs_ss_cold
     - ss
     - bcs
     - wcs
     - -40 C
     - 2.0 V
   * - rcbcs_ss_hot
     - ss
     - bcs
     - wcs
     - 125 C
     - 2.0 V

The crossings of passives against transistors run at 2.0 V, because the rows that
depend most on the supply carry their own. ``loop`` runs at 1.8 and 2.2 V, and the
peak voltages of ``tran_hi`` at 2.2 V, at every crossing. The balun bench feeds its
windings from an ideal supply, so it sees only the passives and the temperature.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_1v8
     - ss_cold_2v2
     - rcwcs_ff_cold
     - rcwcs_ff_hot
     - rcbcs_ss_cold
     - rcbcs_ss_hot
   * - S21, high range (dB)
     - at least 12
     - 16.89
     - 14.75
     - 16.88
     - 16.27
     - 15.89
     - 14.73
   * - S21, low range (dB)
     - at least 8
     - 15.24
     - 12.60
     - 14.39
     - 14.04
     - 14.10
     - 13.89
   * - lowest K, high and low range
     - above 1
     - 539 and 1212
     - 1160 and 1880
     - 2343 and 3264
     - 1120 and 2166
     - 659 and 1151
     - 279 and 557
   * - lowest B1, high and low range
     - above 0
     - 0.195 and 0.195
     - 0.194 and 0.194
     - 0.193 and 0.193
     - 0.195 and 0.194
     - 0.195 and 0.194
     - 0.199 and 0.197
   * - S11, 23 to 25 GHz (dB, stretch)
     - at most -10
     - -22.3
     - -23.7
     - -19.5
     - -27.2
     - -22.7
     - -17.0
   * - output power, -2 dBm in (dBm)
     - at least 8
     - 13.69
     - 9.33
     - 11.78
     - 13.84
     - 10.64
     - 11.84
   * - Q1 peak VCE at 2.2 V (V)
     - at most 1.5
     - 0.86
     - 0.68
     - 1.07
     - 0.98
     - 0.64
     - 0.70
   * - CB devices' peak VCB at 2.2 V (V)
     - at most 3.5
     - 2.46
     - 1.96
     - 2.84
     - 2.53
     - 2.14
     - 2.27
   * - DC power idle and driven (mW)
     - 120 at tt only
     - 99.7 and 144.7
     - 76.2 and 83.6
     - 68.3 and 92.0
     - 120.2 and 208.1
     - 63.9 and 78.9
     - 110.3 and 134.3
   * - driven DC power at 2.2 V (mW)
     - none
     - 317.1
     - 83.6
     - 98.8
     - 284.0
     - 86.0
     - 177.1
   * - lowest loop margin at 1.8 and 2.2 V (deg)
     - at least 45
     - 62.2 and 63.0
     - 66.2 and 68.1
     - 63.9 and 64.8
     - 65.4 and 66.0
     - 63.0 and 65.1
     - 69.8 and 71.4
   * - bond-wire resonance Q
     - at most 2
     - 1.18
     - 1.34
     - 1.37
     - 1.19
     - 1.75
     - 1.15
   * - interstage and output balun loss (dB)
     - 1.5 and 1.2
     - 1.22 and 1.11
     - 1.23 and 1.10
     - 1.23 and 1.10
     - 1.23 and 1.10
     - 1.22 and 1.11
     - 1.22 and 1.11
   * - collector common mode at 48 GHz (ohm)
     - at most 20
     - 8.5
     - 8.1
     - 8.1
     - 7.3
     - 11.1
     - 8.5

Every row that these benches feed was met at every crossing, and no block stopped
working. The DC power row is held at tt alone, so its figures above 120 mW at the hot
crossings miss no row. They come from the behaviour described below.

CB pair current under drive at the hot crossings
------------------------------------------------

At 125 C with fast HBTs the driven supply power grows for the whole 10 ns of
``tran_hi``. At rcwcs_ff_hot (2.0 V) the pair's current rose from 40.7 mA idle to
85.2 mA by 10 ns and was still rising, the CB base line rose from 0.817 V to 0.902 V,
and the one-stripe replica's current rose from 1.24 mA to 2.36 mA. Under drive the
pair's base current turns outward (about -8 uA a device idle and -79 uA at 10 ns),
and the CB loop cannot hold the line against it within nanoseconds (the bias loops
cross over between 1 and 20 MHz in ``loop``). The line rises, the pair's current
follows, and its outward base current grows with it. A copy of the same deck with the
line held by a source at its idle voltage gave 52.7 mA under drive, settled by 4 ns,
so the rise beyond that comes from the line and not from the pair's rectification. A
30 ns run of ``tran_hi`` at ff_hot_1v8 and 2.2 V read a driven supply power of 142 mW
at 2 ns, 322 mW at 14 ns and 257 mW at 30 ns, still falling by about 6 mW/ns as the
loop pulled the line back, with the output power between 13.5 and 13.9 dBm and the
cascode's peak VCB rising slowly to 2.47 V. These
records came from private decks built on the crossing runs' netlists, which were not
kept.

The cause is inside ``bazra_cbcore``, whose base line has a high source impedance on
the time scale of the drive's envelope. The mend belongs there, for example a line
driver that holds the line within a few millivolts against about 1 mA of outward
base current from nanoseconds on, or a replica that sees the pair's current under
drive. None of the other blocks sets the line, so nothing was changed. The 10 ns ``tran_hi``
and the 12 ns ``hog`` can therefore read the pair's current before the CB loop has
settled at 125 C. The 30 ns ``overdrive`` record at ss_hot (+4 dBm, 2.2 V) shows the
same, with the driven supply power rising from 139 mW at 2 ns to 182 mW at 18 ns and
falling to 172 mW at 28 ns.

Overdrive peaks
---------------

The ``overdrive`` bench drives +4 dBm available at 24 GHz in the high range at 2.2 V,
and takes the peak voltages from 1.5 ns on, after the drive's 10-cycle ramp. It runs
8 ns. A 30 ns run at tt reached every peak before 3 ns, but in 30 ns runs at ff_cold
and ss_hot the cascode's, the pair's and Q1's peaks were still rising after 6 ns, and
6 ns left the cascode 17 mV short of its 30 ns peak at ff_cold. From 8 ns every peak was
within 4 mV of its 30 ns value at the three corners. The figures below are from
``signoff sim signoff/bazra.toml overdrive --corner tt,ss_cold,ss_hot,ff_cold
--samples 0 -j 2`` on 2026-12-22 on the circuits of commit a4f4946, from the
schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - limit (stretch)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - cascode Q2 peak VCB (V)
     - at most 3.5
     - 1.96
     - 1.66
     - 1.73
     - 2.43
   * - CB pair peak VCB, worst of eight (V)
     - at most 3.5
     - 2.48
     - 2.04
     - 2.33
     - 2.61
   * - Q1 peak VCE (V)
     - at most 1.5
     - 0.90
     - 0.90
     - 0.99
     - 1.03
   * - output power (dBm)
     - none
     - 13.12
     - 10.17
     - 13.45
     - 13.87

Every overdrive row was met. The cascode peaks lower at +4 dBm than at -2 dBm, where
``tran_hi`` at ff_cold and 2.2 V read 2.97 V on the cascode and 2.38 V on the pair in
the same session. The records were read, and the cause was not looked into further.

Drawing the common-base core
----------------------------

The core was drawn by ``layout/bazra_cbcore.py`` and brought to zero DRC errors and an
LVS match (``signoff run signoff/cbcore.toml --only drc,lvs``) through these failures:

- Gaps in ThickGateOx between neighbouring HV PCells broke TGO.e. Each MOS row now sits
  in one ThickGateOx box with 0.52 um (NMOS) and 0.62 um (PMOS) of end margin.
- Base capacitor top plates at the MIM spacing of 0.6 um broke the 1.64 um TopMetal1
  spacing (TM1.b). At 1.7 um apart, their Metal5 bottom plates, 32.7 um wide, stood
  0.5 um apart and broke the 0.6 um space beside metal over 10 um wide (M5.f), which the
  kit's KLayout deck does not flag. The capacitors are now 1.8 um apart.
- The stacked replica rsil resistors, and the last of them against the pSD of ``xre``,
  broke EXTB.b and EXTB.c. The stack pitch is now l + 1.4 um and ``xre`` moved down.
- LVS split ``pbias``, ``fold`` and ``i_cb``, because Metal1 bridges between shared gate
  bars stopped 0.02 um short of the PCell's gate-bar ends. They now overlap by 0.5 um.
- A 5 um ``c_n`` jumper came 0.35 um from a collector bar of the p side (TM1.b), so it is
  3 um wide.
- A 3 by 3 via stack on a MOS gate bar reaches the source and drain strips with its
  Metal1 pad, so gate and source bars take one-row stacks only.

The first drawing put the device row at a 12.1 um pitch, 132 um long, with the order
p n n p p n n p. The p side took the outer track of both bus pairs and each feed sat
4 um off the row's centre, because the inner bus's feed jumped the outer one. The
extraction showed 47.4 fF on ``c_p`` against 42.5 fF on ``c_n``. The mirror pairs of
the bias loop sat side by side with shared bars.

The row was then redrawn. The Nx = 4 PCell is 12.25 um wide because of its own 0.5 um
p+ substrate ring, and neighbouring devices now share one edge of that ring, which sets
an 11.35 um pitch and a 5.8 um replica slot. The row is 119.3 um long (ten pitches and
the slot), against the planned 100 um, which would need a pitch near 9.5 um. The kit's
DRC deck takes pitches down to 10.45 um (109.4 um), where the two devices' TRANS markers
abut and each substrate ring lies inside its neighbour's TRANS. Below that, the pSD
between them breaks pSD.b and pSD.l, and between 10.7 and 10.84 um and at 11.9 um the
rings break Act.b. The shared-edge pitch was kept, because the PCell alone never draws
p+ inside TRANS. The ballast rsil had to narrow from 10 um to 9.76 um (EXTB.b between
neighbours at the shortest pitch), with its length cut to 6.31 um to keep 5.44 ohm at
tt, and the replica's quarter-width ballast became 2.44 um.

The order is now p n n p, replica, n p p n. It is anti-symmetric about the centre, so
each side's centroid is the row's centre and the two sides' second moments are equal.
On the left half the p buses take the inner tracks and on the right half the n buses
do. At the centre the p buses step across on TopMetal2 and the n buses on TopMetal1
under them, and each feed leaves its outer track 6.1 um from the centre, so the two
sides are mirror images apart from that crossing. The extraction reads 44.5 fF on
``c_p`` against 45.1 fF on ``c_n``, 30.9 fF on ``e_p`` against 31.7 fF on ``e_n`` and
71.4 fF on ``rfgnd``. Most of the emitter difference is ``rep_e``, whose Metal1 runs
under the ``e_n`` step.

The bias loop's matched MOS are interdigitated as unit PCells in one row each: the
reference mirror (``xmn0`` and ``xmn1``, two-finger units A B A A B A), the pbias mirror
(``xmp0``, ``xmp1`` and ``xmp2``, one-finger units C C B A A B C C with the diode at the
centre), and the error amplifier's input pair and load (two-finger units A B B A over
sixteen units). Each unit has its own end strips, so the junction areas and perimeters
of these devices grew, and the schematic carries the merged extraction's values. The
redraw met these failures:

- At a 5.6 um pitch the input pair's units left 0.18 um between their pSD edges (pSD.b).
  One pSD box now covers the row.
- One- and two-cut via stacks left pads of 0.058 and 0.14 um2 on Metal2 to Metal4 (M2.d,
  M3.d, M4.d). Those stacks are three cuts wide.
- The reference resistor at the far left widened the core from 268 um to 281 um. It now
  sits left of ``xmn2``.
- A 10 um ballast at the 10.45 um pitch broke EXTB.b, hence the narrower ballast above.

On the redrawn core the pair current reads 1.92% (tt), 2.90% (ss_cold) and 2.46%
(ff_cold) above 32 times its replica, against 2.38% at tt before (whole run of
``signoff/cbcore.toml`` on commit 4000f84). In the whole run of ``signoff/bazra.toml``
on the same commit every row was met, the junction rise read 30.6 to 46.0 K over the
20 samples (32.5 to 53.8 K before), and the stretch imbalance row read -11.9 to +14.4%
(-11.3 to +12.4% before).

Bus inductance of the drawn core
--------------------------------

Extraction is capacitance only, so the inductance of the drawn buses was estimated from
their lengths at 0.6 pH/um and added to the top level's wires. A bus fed at its centre
counts its feed and its track weighted by the current that each part carries. That gave
13 pH (``e_p``), 26 pH (``e_n``), 35 pH (``c_p``), 45 pH (``c_n``) and 7 pH on the
``rfgnd`` strap, so ``lw_sp``, ``lw_sn``, ``lw_cp`` and ``lw_cn`` went from 24 pH to 37,
50, 59 and 69 pH, and ``lrfgnd`` from 5 to 12 pH. The n side is longer because its feeds
jump the p side's buses.

The redrawn core's buses are mirror images fed 6.1 um from the centre. Each emitter
bus counts a 13 um feed and about 14 um of track and taps, 16 pH, and each collector
bus a 49 um feed and about 13 um, 37 pH, so ``lw_sp`` and ``lw_sn`` are both 40 pH and
``lw_cp`` and ``lw_cn`` both 61 pH. With them the gain peak stayed at 24 GHz, with
18.5 dB at tt (``sp_hi`` at tt, extracted core of commit 4000f84), so the baluns'
tuning was not changed. The rest of this section gives the first drawing.

With the extracted core and these inductances the high-range gain peak moved from
24 GHz to 23 GHz, and S21 at 24 GHz read 17.9 dB at tt (``signoff sim
signoff/bazra.toml sp_hi --corner tt``, 1 GHz steps). The interstage secondary's tuning
capacitor went from 18.2 um to 16 um square and the output balun's collector capacitor
from 6.3 um to 5.5 um square, which put the peak back between 24 and 25 GHz with 19.2 dB
at 24 GHz. The emitter inductance raised the gain by about 2.5 dB over the schematic's
16.5 dB, and the driven supply power at tt rose from 99.8 mW to 116.8 mW
(``tran_hi`` at tt, extracted core), 3.2 mW inside the specification's 120 mW.

One attempt to take the gain back by more driver degeneration was run and dropped. With
the degeneration rppd 7 um wide instead of 11 um, S21 at tt came to 16.2 dB and the
driven supply power to 103 mW, but at ss_hot S21 fell to 9.9 dB and the spread at
ss_cold reached 4.4 dB (``signoff sim signoff/bazra.toml sp_hi,spread --corner
tt,ss_cold,ss_hot,ff_cold``, extracted core), because Q1 then runs short of gain when
its transit time is longest. The degeneration stays at 11 um.

Behavioural model fit at ff_cold
--------------------------------

The first model bench fitted the limiter's ``G``, ``Vsat`` and ``p`` to five points
with equal weight in dB: the ``.sp`` gain at 24 GHz, taken as the output at -40 dBm in,
and the four stepped levels. On the extracted core (``signoff sim signoff/bazra.toml
model --corner tt,ss_cold,ss_hot,ff_cold --samples 0``, commit 2e3206e) ``err_db`` read
0.34, 0.25 and 0.34 dB at tt, ss_cold and ss_hot, and 1.20 dB at ff_cold, a miss. Every
fit residual was below 0.5 dB. The cause is the shape of the transistors' gain at
ff_cold, which no Rapp curve follows:

=======================  ==========================================
drive, available         gain at 24 GHz, ff_cold, extracted core
=======================  ==========================================
small signal (``.sp``)   19.5 dB
-30 and -20 dBm          19.7 dB
-10 dBm                  17.8 dB
-6 dBm                   17.7 dB
-2 dBm                   16.9 dB
+2 dBm                   13.6 dB
=======================  ==========================================

The points at -30, -20, -10 and -6 dBm come from 10 ns runs of the ``tran_hi`` deck at
those drives (private copies of the bench's own deck, not kept). They agree with the
stepped run within 0.05 dB at -10 and -6 dBm, so the stepped levels are settled. The
amplifier loses 1.8 dB between -20 and -10 dBm, where the cold driver and pair run at
their lowest idle current, and then holds its gain to -2 dBm as the rectified current
rises. A limiter through the small-signal point must bend early, and it did so softly
(``p`` = 0.78) and read 1.2 dB low at -2 dBm.

Attempt 2 held ``G`` at the ``.sp`` gain and fitted ``Vsat`` and ``p`` to the four
driven points. Recomputed from the same run's points, it read 1.22 dB at ff_cold.
Attempt 3 fits ``G``, ``Vsat`` and ``p`` to the four driven points alone and prints the
``.sp`` gain against the model's small-signal gain (``small_resid_db``) without fitting
it. The same points gave 0.54 dB at ff_cold, and the bench now works this way. The
model's small-signal gain is then below the transistors' S21 by 1.6 dB at ff_cold and
by up to 0.7 dB elsewhere, which the datasheet states as a limit of the model.

Cascode oscillation near 160 GHz
--------------------------------

The early gain loss at ff_cold was traced to an oscillation of the driver's cascode.
Stepped runs at ff_cold (a copy of ``model_step`` at -30, -20, -14 and -10 dBm, 4 ns a
level, extracted core of commit b298c4f) read 19.24, 19.21, 19.14 and 17.48 dB against
an S21 of 19.09 dB, and the gain at -10 dBm was still falling through the level. The
driver's output then carried 0.93 V at 161 GHz beside 0.52 V at 24 GHz, and Q1's
collector rose by 90 mV. At a 0.25 ps step the same run oscillated from the operating
point on, with no drive at all, and with Gear integration at 1 ps it did the same from
-10 dBm. The 1 ps step with a 2 ps ceiling of every other bench damps the ring
numerically at small amplitude, so it appeared only once the drive kicked it up.

A 2 ps kick of 20 mV at the input, run 1.5 ns at a 0.1 ps step with a 0.2 ps ceiling,
shows it directly. The driver's output rang at 1.04 V (tt, 150 GHz), 1.38 V (ff_cold,
160 GHz) and 0.81 V (ss_cold) half peak-to-peak 0.8 ns after the kick, and stayed quiet
only at ss_hot. The cause is the cascode base's 20 pH return, which gives the common-base
device a negative resistance near its fmax. With the return at 1 pH the ring died within
0.5 ns at every corner, at 5 pH it decayed slowly at ff_cold, and at 10 pH it grew there.

Fixes tried at tt and ff_cold with the kick:

* A resistor between Q1's collector and the cascode's emitter (3 and 6 ohm) left the
  oscillation in place.
* A series RC from the driver's output to ground (30 to 80 ohm with 30 fF) stopped it,
  but the capacitor detuned the interstage and cost 2.2 dB of S21 at tt and 2.9 dB at
  ss_hot.
* A resistor in series with the base capacitor stopped it from 12 ohm on. At 2, 4 and
  8 ohm ff_cold still oscillated, and 10 ohm decayed slowly.

The design takes 20 ohm (rppd, 10 um by 0.5 um, for its low temperature coefficient),
so that the ring stays damped with the resistor 20% low. S21 rose from 18.53 to 18.85 dB
at tt and from 15.30 to 15.58 dB at ss_hot, and ``k_min`` fell from 260 to 40 (tt) and
from 142 to 27 (ss_hot). At +4 dBm at ff_cold the cascode's peak VCB read 2.23 V at a
0.25 ps step. The old 2.69 V figure was inflated by the ring. The ``hfring`` bench and its
``hf_ring`` row hold this at every corner (at most 1 mV, read 3 to 41 uV), at about
8 CPU-seconds a run. The planted fault ``cascode_damping``, the resistor ten times too
wide, rings at 0.61 V (tt), 0.85 V (ff_cold) and 18 mV (ss_cold), and the row catches
it. The ``cascode_cap`` fault still passes ``hf_ring`` (at most 0.06 mV), so it stays a
listed miss.

With the fix the model bench at ff_cold (extracted core) read ``small_resid_db``
+0.08 dB against -1.55 dB before, ``err_db`` 0.13 dB against 0.27 dB, and the fit with
its gain held at S21 0.10 dB against 0.92 dB. At tt the figures were -0.13, 0.21 and
0.25 dB, and at ss_hot -0.96, 0.16 and 0.52 dB. These are single runs of the model
bench at those corners, not a whole run.

Model small-signal gain at ss_hot
---------------------------------

In the whole run of commit 58b4965 the stretch row ``model_small`` reads -0.13, -0.31,
-1.005 and +0.03 dB at tt, ss_cold, ss_hot and ff_cold, so it misses its 1 dB target at
ss_hot by 0.005 dB. Two other fits were computed from the same run's points
(``points.csv`` and ``params.json`` of each model folder, with the limiter's own
response; no new transistor run):

========================================  =====================  =====================
fit                                       small-signal, ss_hot   -2 dBm error, ss_hot
========================================  =====================  =====================
free fit to the four driven points        -1.005 dB              -0.152 dB
gain held at S21, vsat and p fitted       0 dB                   -0.517 dB
free fit to S21 and the four points       -0.085 dB              -0.496 dB
========================================  =====================  =====================

The five-point fit keeps every corner's small-signal gain within 0.09 dB of S21, but
its -2 dBm error grows to 0.50 dB at ss_hot, against 0.15 dB for the four-point fit
(0.31, 0.22 and 0.18 dB at tt, ss_cold and ff_cold). Both fits that meet the stretch row
therefore give up about 0.35 dB of ``model_agree`` margin at ss_hot, where the
transistors compress softly (``p`` = 0.94 with the held gain). ``model_agree`` keeps
the four-point free fit, and the stretch row stays missed at ss_hot.

Compression sweep
-----------------

``make sweep`` was run once on commit 68858ee, on the extracted core, and took 10.2
minutes. No corner failed. It fitted the model at the four corners and ran it from -30
to +8 dBm in 0.5 dB steps, and its ``build/sweep/record.txt`` gave the same parameters
and points as the model bench of the whole run of commit af70f5e. The datasheet's
curves now come from the whole run of commit d95f823, with the drawn pull-up. The model's output power at the fit points is within
0.05 dB of the transistors', and at -2 dBm it is lower by 0.06 dB (ss_hot) to 0.54 dB
(ff_cold). Its PAE follows the transistors' within 0.6 points at the fit points and
within 1.5 points at -2 dBm (ff_cold).

CB pair imbalance
-----------------

The ``cb_match`` row (a stretch row: within 10% at 3 sigma over 20 samples at tt) read
-14.8 to +12.5% on the extracted core in the whole run of commit d95f823. Only the
HBTs' mismatch moves it. In private copies of the bench's 20 sample decks of commit
de9df14 with the other kinds' mismatch libraries swapped for their typical ones, the
HBTs alone gave a sigma of 4.9% and the resistors, capacitors and MOS alone gave at
most 0.02%. The kit draws the area of every npn13G2 instance with a sigma of 10%
(``qarea``), whatever its ``Nx``. With four devices a side, the two sides' areas differ
by 7.1% sigma, and the pair's own emitter resistance (VT/I, about 1.7 ohm a side at
15 mA) against the side's ballast, secondary half and bus resistance sets how much of
that reaches the collector currents, about 0.64 of it here.

The attempts below ran on copies of the same 20 sample decks with the extracted
netlist edited, and the RF figures on copies of the ``sp_hi``, ``sp_lo``, ``spread``
and ``tran_hi`` decks of the same commit (``--samples 0``). The ballast of every pair
device and the replica's ballast chain were lengthened together.

========================  =================  ===========  ======  ===========  ============  ==========
netlist copy              imbalance, 3 sig.  S21 ss_hot   spread  Pout tt      Pout ss_cold  DC power tt
========================  =================  ===========  ======  ===========  ============  ==========
as drawn, 3.2 ohm         -14.8 to +12.5%    16.27 dB     0.95    14.03 dBm    11.06 dBm     118.7 mW
1: ballast 5.4 ohm        -13.1 to +11.1%    15.28 dB     1.32    13.49 dBm    10.56 dBm     112.5 mW
2: ballast 7.7 ohm        -11.8 to +10.0%    14.37 dB     1.64    12.97 dBm    10.11 dBm     107.5 mW
3: ballast 12.3 ohm       -9.9 to +8.4%      12.73 dB     2.21    12.06 dBm    9.30 dBm      99.8 mW
16 two-stripe devices     -9.2 to +8.2%      16.37 dB     0.85    14.09 dBm    11.08 dBm     118.8 mW
========================  =================  ===========  ======  ===========  ============  ==========

A ballast of 10 ohm (not in the table) read -10.8 to +9.1%. The ballast sits in the
pair's RF input, so it takes gain most where the HBTs are slowest: attempt 3 reaches
the target but leaves S21 at ss_hot 0.73 dB above its binding limit of 12 dB, the
spread at 2.2 dB of its 3 dB, and the output power at ss_cold 1.3 dB above 8 dBm,
and it is not taken. The split into sixteen two-stripe devices (each with its own
ballast of twice the resistance) reaches the target only because the kit gives a
two-stripe instance the same 10% sigma as a four-stripe one. The mismatch of a real
device falls with its area, so the same emitter area drawn as twice the instances
would match no better in silicon, and the device row would grow from 132 um to about
170 um. It is not taken either. Attempt 1 is now drawn, for the junction rise (next
section), and the row stays printed as unmet with its best figure.

Junction rise at the first peak under drive
-------------------------------------------

The 150 ns run that showed the CB loop settling on the schematic was repeated on the
extracted core of commit de9df14, in private copies of the ``hog`` deck (nominal
devices, 125 C, 2.2 V, -2 dBm). At tt the base line rose from 0.833 V to 0.894 V and
the pair's current from 42.8 mA to 80.1 mA by 15 ns; the loop then pulled the line to
0.813 V (45.0 mA at 60 ns) and the pair settled near 53 mA from 110 ns on. The
junction rise peaked at 49.6 K near 20 ns, against the 45.5 K that the bench's window
from 10 ns to 12 ns read. Sample 7 of ``hog``, the hottest of the 20, run for 35 ns,
read 59.6 K in that window and peaked at 63.8 K at 22 ns, so the row as benched had
been read before its worst moment, and the design missed it.

The window of ``hog`` now lies at the first peak, from 20 ns to 22 ns, which read
within 0.1 K of the 35 ns records' peaks. Every CB device's rsil ballast went from
3.25 um to 6.5 um long at 10 um wide (3.2 ohm to 5.4 ohm with its heads; its comment
had said 2.5 ohm). The replica's four ballasts in series became one rsil 2.5 um wide
and 6.5 um long (21.7 ohm against 21.8 ohm for four device ballasts), which is a
device ballast at a quarter of its width, as the replica is a quarter of a device.
The ballast was attempt 1 of the imbalance (previous section); its costs there are
0.99 dB of S21 at ss_hot and 0.5 dB of output power at ss_cold, and it lowers the
driven DC power at tt from 118.7 mW to 112.4 mW. In a copy with the ballasts edited,
sample 7's 35 ns record peaked at 56.2 K. On the drawn core, whose fewer replica
resistors shift the samples' draws, the 20 samples read 32.9 K to 56.9 K in the new window
(``signoff sim signoff/bazra.toml hog --corner tt``, post rerun over 20 ns to
21.995 ns because the first record ended a rounding step short of 22 ns; the deck now
runs to 22.1 ns).

Drawing the larger pull-up failed twice before DRC and LVS passed. Its third row was
first drawn with 16 fingers for 44 units (LVS read 820 um against 880 um), because a
unit is two fingers; it then took 22. The longer row then left P+ more than 20 um from
its n-well tap (LU.a), so the row's ntap1 grew with it (50 um, and 70 um for the 33
fingers of the 49.5-unit pull-up, whose row also moved 24 um to the left).

The larger ballast cut the CB loop's gain. At ss_hot and 1.8 V its gain at 1 kHz fell
from 3.4 to 2.4 in the high range and from 1.7 to 1.02 in the low range (a copy of the
``loop`` deck with the gain printed), where the loop still crossed unity at 42 kHz
with 168 degrees of margin. A pull-up of 44 units instead of 38 brought it to 3.6 and
2.2 in a copy, and commit 0cce76d drew that; its whole run passed every row, with the
driven DC power at tt at 114.3 mW against 112.4 mW for 38 units (``tran_hi`` at tt).

CB line under drive at ff, 125 C and 2.2 V
------------------------------------------

The same 150 ns copies of the ``hog`` deck (nominal devices, -2 dBm) were run at the
corners where the pair's outward base current is largest. On the extracted core of
commit de9df14 the pair settled at ss_hot and 2.2 V without overshoot (43 mA idle,
58 mA peak, 49.5 mA from 120 ns on), and at tt, 125 C and 2.2 V after one undershoot.
With fast devices at 125 C and 2.2 V (inside the specification's ranges, outside the
four sign-off corners, and not one of the crossings either) it did not settle: the
line rose from 0.810 V to 0.921 V, the pair went from 42 mA to 121 mA and the junction
to 74.8 K, the loop pulled the line down to 0.728 V (34 mA), and the cycle repeated
with a period near 110 ns. The line runs away for about 15 ns before the loop turns
it, which reads as the slices' outward base current growing with the line faster than
the shunt's current does; the base current itself was not recorded in these runs.

==================================================  ==========  ========  ===================
core (private copies on the ff, 125 C, 2.2 V deck)  first peak  after it  at 150 ns
==================================================  ==========  ========  ===================
de9df14, 3.2 ohm ballast, 51 ohm shunt, 38 units    121 mA      34 mA     38 mA, 2nd peak 104
5.4 ohm ballast, 51 ohm shunt, 38 units             97 mA       39 mA     52 mA, 2nd peak 67
0cce76d, 5.4 ohm, 51 ohm shunt, 44 units            96 mA       40 mA     45 mA, 2nd peak 67
5.4 ohm, 40 ohm shunt, 49.5 units                   86 mA       44 mA     53 mA, settled
same with a 0.5 pF Miller capacitor                 92 mA       42 mA     49 mA, 2nd peak 65
5.4 ohm, 30 ohm shunt, 55 units                     75 mA       49 mA     53 mA, settled
==================================================  ==========  ========  ===================

The 40 ohm shunt (``xrsh`` 0.5 um long instead of 0.75 um) with a 49.5-unit pull-up
(``xmp3`` 990 um in rows of 22, 44 and 33 fingers) was the first to settle: after the
first peak it undershot once and stayed within 2 mA of 54 mA from 110 ns on. The
stiffer shunt takes more of the pull-up current, so the larger pull-up keeps ``xmn2``
enough current for its loop gain. A smaller Miller capacitor speeds the loop but
lets the first peak grow, and it rang again. A shunt 0.3 um long (about 30 ohm) with
55 units settled with the lowest peak, but it left the loop a gain of 2.0 and 1.10 at
1 kHz at ss_hot and 1.8 V, against 2.8 and 1.63 for the 40 ohm shunt with 49.5 units
(copies of the ``loop`` deck), for the same driven DC power at tt (114.8 and 114.7 mW,
copies of ``tran_hi``). The 40 ohm shunt and the 49.5-unit pull-up are now drawn, and
the same 150 ns deck on the drawn core of commit 184f85b read 86.3 mA at the first
peak, 44.2 mA after it and 52.8 mA at 150 ns, as the copy had.

The whole run of commit 184f85b (``make signoff``, extracted core) passed every row.
The junction rise read 32.5 K to 53.8 K over the 20 samples at the first peak, the
driven DC power at tt 114.7 mW, S21 at ss_hot 15.35 dB, and the output power at its
lowest 10.60 dBm (ss_hot); the lowest loop margin stays 60.1 degrees (ff_cold, the CE
loop). The CB loop's gain at 1 kHz at ss_hot and 1.8 V is 2.8 (high range) and 1.63
(low range) in a copy of that run's ``loop`` deck.

CB base line under drive
------------------------

The ``line_hold`` row asks that the CB pair's highest 1 ns mean DC current over the
first 40 ns of -2 dBm drive from idle, at ff, 125 C and 2.2 V, be at most 1.4 times its
idle mean. On the extracted core of commit c981736 the ``linehold`` bench read 2.035
(42.6 mA idle, 86.7 mA in the window from 14.1 ns, the line at 825 mV idle and 895 mV
at the peak), 6.6 CPU-minutes a run. The schematic reads 1.85 in a private 40 ns deck.

The line's impedance at that corner, idle, is 8.7, 19.9, 43.2 and 37.9 ohm at 10 kHz,
1, 10 and 100 MHz. Up to about 1 MHz it is set by the CB loop. Above that it is the shunt
diode with its 40 ohm resistor in parallel with ``xmn2``, which the 1 pF Miller
capacitor turns into a 79 ohm diode at those rates. With 1 uF added on the line (a
diagnostic only) the ratio fell to 1.24, which is the floor that rectification alone
sets, so the line must stay within 10 to 15 mV against about 2 mA, 5 ohm or less from
1 ns to 1 us. Five attempts were made on the schematic (private 40 ns decks and
``signoff sim ... --schematic``), and attempt 4 is in the design:

1. A fast shunt regulator. The error amplifier's inputs were swapped so that its
   output became a set point at the line's level (4 pF to ``gnd``), and an npn13G2
   pair with an HV PMOS mirror drove ``xmn2``'s gate from the line against that set
   point. The line read 0.13, 2.5 and 23.7 ohm at 1, 10 and 100 MHz and the ratio 1.368.
   At ss_hot and 1.8 V in the high range the error amplifier's PMOS went into triode,
   ``xmn2`` turned off and the loop bench found no unity crossing.
2. The original error amplifier with a second stage (a copy of ``xmna`` loaded by one
   pbias unit) driving the set point, and the fast pair with a 40 um mirror. The ratio
   read 1.379, but the CB loop's margin fell to 39.3 deg at ff_cold and 2.2 V, below the
   45 deg of ``bias_pm``.
3. Attempt 2 with 2 pF on the fast pair's gate node. The margin came back to 61.0 deg,
   and the ratio read 1.432 (1.393 at tt). DC power at tt fell from 114.1 to 110.9 mW,
   the output power at ss_cold moved from 10.86 to 10.64 dBm, and the pair's power-up
   settling at ss_cold rose from 702 ns to 975 ns against its 1000 ns limit.

4. The error amplifier unchanged, with a second stage (``xmns``, a copy of ``xmna``,
   loaded by one pbias unit ``xmps``) driving the set point, and the 1 pF Miller
   capacitor ``xcc`` moved to span that stage. The fast pair is two npn13G2 with
   Nx=1 on a 280 ohm tail (``xrft``, about 0.4 mA at ff, 125 C and 2.2 V), with a
   mirror of two 40 um HV PMOS 0.5 um long. The gate node carries 2 pF in series with
   290 ohm (``xcg``, ``xrl``). The line read 0.045, 3.8, 19.7 and 34.1 ohm at 1, 10,
   100 and 200 MHz, with a peak of 45 ohm near 400 MHz. The ratio read 1.345 (38.5 mA
   idle, 51.7 mA in the window from 1.8 ns), 6.6 CPU-minutes. With 1.44 pF on the gate
   it read 1.339, but the CB loop's margin fell to 51 deg at ff_cold and 2.2 V. With
   160 ohm in place of 290 ohm the margin was 55 deg against 60 deg.
5. Attempt 4 with a 190 ohm tail (about 0.6 mA) and 2.9 pF on the gate read 1.335 at a
   margin of 67 deg, and attempt 4 with a 2 pF Miller capacitor read 1.346. Neither
   moves the ratio by more than 1%, so attempt 4 is kept as the smaller circuit.

Attempts 4 and 5 ran on the schematic at ff, 125 C and 2.2 V, in the working tree
of commit 9b649f3 before ``xcg``'s terminals were swapped for LVS (the same circuit).
The schematic of commit d12427a read 1.850 in the same bench (5.9 CPU-minutes).
In attempt 4 the pair's current rises to 51.5 mA within 1 ns of the drive, stays near
50 mA with the line 3.5 mV above idle, and falls to 48.2 mA by 40 ns. The replica now
holds its reference, which lowers the idle pair current by about 9% at that corner.

Attempt 4 is now in the design and is drawn left of the spine (commit 9b649f3). On
its extracted core the ``linehold`` bench reads 1.347 (38.5 mA idle, 51.9 mA peak,
line 815 mV idle and 825 mV at the peak), 6.3 CPU-minutes. The figures of the other
benches are in the next section.

Fast line regulator
-------------------

The regulator of attempt 4 changes the rows below as follows. Schematic figures compare
commit d12427a with the working tree of attempt 4, and extracted figures come from the
drawn core of commit 9b649f3 (``make extract``). The loop margins give the lowest of
both ranges and both supplies; the CE loop still sets ``bias_pm`` at 60.1 deg (ff_cold).

========================================  ===============  =================  ==============
row, corner                               d12427a, schem.  attempt 4, schem.  9b649f3, extr.
========================================  ===============  =================  ==============
``line_hold``, ff, 125 C, 2.2 V           1.850            1.345              1.347
CB loop margin, tt                        (not run)        70.5 deg           72.8 deg
CB loop margin, ss_cold                   (not run)        72.8 deg           74.7 deg
CB loop margin, ss_hot                    (not run)        83.9 deg           84.6 deg
CB loop margin, ff_cold                   (not run)        60.5 deg           63.6 deg
pair power-up, tt                         (not run)        576 ns             579 ns
pair power-up, ss_cold                    702 ns           668 ns             670 ns
pair power-up, ss_hot                     (not run)        496 ns             492 ns
pair power-up, ff_cold                    571 ns           735 ns             743 ns
output power, tt                          13.01 dBm        12.84 dBm          13.31 dBm
output power, ss_cold                     10.86 dBm        10.74 dBm          (not run)
DC power driven, tt                       114.1 mW         112.5 mW           112.1 mW
S21 at 24 GHz, ss_hot                     15.57 dB         15.47 dB           (not run)
supply Q, tt                              1.17             0.89               (not run)
junction rise, ff, 125 C, 2.2 V, nominal  48.7 K           32.1 K             (not run)
========================================  ===============  =================  ==============

The CPU time of one run is about 10 s for ``loop`` (both supplies), 7 to 11 s for
``powerup``, 3 minutes for ``tran_hi`` at each supply, 2 s for ``sp_hi`` and
``supply``, and 3.7 minutes for ``hog`` without samples. Into 2:1 at 60 degrees, ff,
125 C and 2.2 V (``vswr``, extracted core of commit 9b649f3, 1.8 CPU-minutes) the
pair carries 45.8 mA and the junction rise reads 26.4 K against the 129 mA and 71.5 K
on the pending list. The pair's VCB there reads 3.70 V, still above its 3.5 V limit,
because that row depends on the output balun.

The combined CB loop has a phase dip to about -224 deg near 3 MHz, where its gain is
near 280, because the set point's path through the error amplifier crosses unity near
30 MHz, above the pole of the fast gate node. It is conditionally stable only. Every
power-up and drive transient above settled without ringing. The ``loop`` bench prints
the CB margin wrapped by 360 deg at some corners (423.6 deg for 63.6 deg at ff_cold and
2.2 V), so such a figure must be read less 360 deg.

Three failures were met while building it. The first regulator had no capacitor on its
gate and peaked at 89 ohm near 500 MHz with 5 deg of margin, so the 2 pF lead network
was added. LVS first found the gate on the bottom plate of ``xcg``, while the kit
takes the first terminal as the top plate, so the netlist now names ``lead`` first (the
same capacitor). DRC found a TopMetal1 notch where the lead's strap met the capacitor's
plate, which is inset 0.36 um, and a Metal3 pad below its minimum area under a single
via, and both were widened.

Bursts
------

A radar transmitter keys the driver in bursts, so the ``burst`` bench of
``review/review.toml`` drives -2 dBm from 50 ohm into 50 ohm for 60 ns from 1 ns, turns
the tone off at 61 ns and on again ``gap`` ns later until 151 ns, each edge ramped over
10 cycles. With ``gap=0`` the ramps add up to one, and the same deck gives an unbroken
150 ns tone. ``make burst`` runs both at ff_cold moved to 125 C and 2.2 V, high range,
on the extracted core, and writes ``build/burst/record.txt``. The deck keeps the time
step of ``tran_hi`` and ``linehold`` and writes only 1 ns means into ``burst.dat``
(about 18 kB): the in-phase and quadrature parts of the output against the 24 GHz
drive, the pair current, the base line and the eight thermal nodes. The output power
of a window is that of its 24 GHz tone. The idle row covers 0.5 to 1 ns.

The settled output power is the mean in watts of the unbroken run's windows from 141 to
151 ns. A burst meets its target when every window from 20 ns into it to its end lies
within 0.5 dB of that value. The pair current and the junction rise of each burst are
set beside those of the unbroken run over the same times. A run that fails is written
into the record and fails the target, while a missed burst is only written in.

The record of commit e9e10eb, with the three drawn blocks extracted and Q1 at 80 times
``i_ce``, meets the target in both bursts. The settled output power is 14.924 dBm and
the idle pair current 38.53 mA in both runs. The unbroken run took 17.2 minutes of
analysis and the burst run 14.2, and the whole ``make burst`` 17.6 minutes of wall time
and 31.9 CPU-minutes, beside ``make vswr``.

=====================================================  ===============  ===============
figure                                                 burst 1          burst 2
=====================================================  ===============  ===============
span                                                   1 to 61 ns       91 to 151 ns
largest deviation from 14.924 dBm, from 20 ns in       +0.072 dB        +0.108 dB
target, within 0.5 dB                                  met              met
pair current, highest 1 ns, burst and unbroken         52.84, 52.84 mA  52.51, 49.06 mA
pair current, last ns, burst and unbroken              48.74, 48.74 mA  48.65, 48.97 mA
highest junction rise, burst and unbroken              32.20, 32.20 K   31.56, 27.69 K
=====================================================  ===============  ===============

The record of commit 58b4965 (the fast line regulator drawn, the damped cascode base
and the output balun of the load-mismatch fix; core alone extracted, nominal devices)
meets the target in both bursts. The settled output power is
14.583 dBm and the idle pair current 38.53 mA in both runs.

=====================================================  ===============  ===============
figure                                                 burst 1          burst 2
=====================================================  ===============  ===============
span                                                   1 to 61 ns       91 to 151 ns
largest deviation from 14.583 dBm, from 20 ns in       +0.081 dB        +0.111 dB
target, within 0.5 dB                                  met              met
pair current, highest 1 ns, burst and unbroken         52.15, 52.15 mA  51.95, 48.11 mA
pair current, last ns, burst and unbroken              47.84, 47.84 mA  47.76, 48.03 mA
highest junction rise, burst and unbroken              32.24, 32.24 K   31.77, 28.45 K
=====================================================  ===============  ===============

Each burst's first nanosecond lies 2.9 dB under the settled power, because the drive
ramps over 10 cycles. The output then peaks 0.34 dB above the settled power at 5 to 6 ns
and falls to it by about 34 ns into the burst, while the pair current eases from 52 mA
to 48 mA. The second burst repeats the first within 0.032 dB and 0.35 mA, so the 30 ns
gap leaves little for the loop to work off. The unbroken run took 34.4
CPU-minutes and the burst run 30.5 (``Total analysis time``), beside a whole run and
``make vswr`` on the same machine, and the whole ``make burst`` took 34.6 minutes of wall
time and 44.6 CPU-minutes (``/usr/bin/time``).

The first record, below, ran on the deck of commit 0d19116, before the three fixes. Its settled
output power is 14.715 dBm and the idle pair current 42.59 mA in both runs.

=====================================================  ===============  ===============
figure                                                 burst 1          burst 2
=====================================================  ===============  ===============
span                                                   1 to 61 ns       91 to 151 ns
largest deviation from 14.715 dBm, from 20 ns in       -0.745 dB        -0.156 dB
target, within 0.5 dB                                  missed           met
pair current, highest 1 ns, burst and unbroken         86.69, 86.69 mA  58.05, 53.19 mA
pair current, last ns, burst and unbroken              43.26, 43.26 mA  49.27, 51.86 mA
highest junction rise, burst and unbroken              51.87, 51.87 K   32.82, 30.23 K
=====================================================  ===============  ===============

The first burst is the unbroken run's first 60 ns, so its miss is the CB loop's
settling and not the keying. The pair's current peaks at 86.7 mA from 14 ns (as
``linehold`` reads it), and the loop then pulls it down to 43.0 mA at 55 ns. The output
power follows the current from 15.05 dBm at 4 ns to 13.97 dBm at 55 ns, and it crosses
0.5 dB below the settled value at 45 ns. In the gap the line falls to 0.795 V and the
pair to 30.3 mA at 63 ns, below its idle current, and it has come back only to 35.2 mA
at 91 ns. The second burst starts from there and rises to 58.1 mA near 120 ns, with its
output power 0.16 dB above the settled value at most. Note that the unbroken run had not
quite settled at 151 ns. Its output fell from 14.731 dBm to 14.698 dBm over the last
10 ns and its pair current from 52.7 mA to 51.9 mA.

The highest junction rise of either run, 51.9 K in the window from 21 ns, is the first
peak that ``hog`` reads from 20 to 22 ns. Under steady drive the junctions sit below
their idle 35.7 K (26.7 K at 61 ns and 30.2 K at most in the unbroken run's last 60 ns),
because part of the supply power leaves as output power.

The unbroken run took 24.8 CPU-minutes and the burst run 30.0 (``Total analysis time``
of each run folder's ``rusage.txt``, within 0.1 minute of the elapsed time). The whole
``make burst`` took 30.2 minutes of wall time and 53.6 CPU-minutes at ``-j 2``
(``/usr/bin/time``, the extraction included).

CB pair under load mismatch
---------------------------

The ``mismatch_vcb_pair`` row holds the CB pair's peak collector-base voltage into a
2:1 load at 30, 60 and 90 degrees (-2 dBm in, ff_cold, 2.2 V) to 3.5 V. On the
extracted core it read 3.509, 3.668 and 3.484 V at -40 C (``make vswr`` on commit
c981736), and a single ``vswr`` run on commit d12427a read the same 3.668 V at 60
degrees. Into 50 ohm the pair peaks at 2.74 V at worst.

Into the 60 degree load the collectors swing so far that the pair saturates, the
collector falling to 0.89 V below the base in each cycle. The record of the worst
device over the last nanosecond held, about its mean of 1.20 V, 2.21 V at 24 GHz,
0.41 V at 48 GHz (in phase on both collectors, so common mode) and 0.36 V at 72 GHz.
Into 50 ohm the 48 GHz common mode at the collectors is only 56 mV (``tran_hi`` at
tt). The saturating pair drives the harmonics, so their terminations set the crest.
Without the 48 GHz term the same record would peak 0.29 V lower. Two resonances made
it worse. The 61 pH collector wires sit in series with the centre-tap trap, so the
collectors saw about two and a half times the balun bench's 48 GHz common mode (a
private AC deck of the balun, the wires and 42 fF a collector). The wires, each
primary half's 50 pH of common-mode inductance and the collector capacitance also
formed a parallel common-mode resonance close to 72 GHz. The core drives its two
sides slightly unequally, so part of its 72 GHz current is common mode, and the n
side read 0.12 V more of it than the p side.

Three attempts were made in ``bazra_obal``. Attempt 1 ran in a private copy of the
60 degree ``vswr`` deck, and attempts 2 and 3 ran as ``signoff sim signoff/bazra.toml
vswr --corner ff_cold --samples 0 --at phase=30,60,90 --at temp=-40 --at vdd=2.2 -j 2``.
Every run used the extracted core. Attempt 2 ran on the tree of commit d12427a with
its values edited in, and attempt 3 on the circuit of commit ba4cd62.

#. The trap's damping rsil went from 4.5 um to 18 um long (20 to about 80 ohm) and the
   trap capacitor from 14.2 um to 13.5 um square. The collectors' common mode at
   48 GHz fell by half, and the 60 degree peak read 3.604 V. The 72 GHz common mode
   rose instead, and the n side's 72 GHz term grew to 0.44 V. The other rows were not
   run for it.
#. The 80 ohm rsil of attempt 1 was kept with the trap at 14.2 um, and the primary
   halves were coupled at 0.8 instead of 0.5, each half 83.33 pH instead of 100 pH.
   The whole primary stays 300 pH and its coupling to the secondary stays 0.8, so the
   differential mode does not change. Each half keeps 17 pH instead of 50 pH for
   common mode, so the 72 GHz resonance moves clear of 3f. A coupling of 0.7, run
   in a private copy first, read 3.442 V at 60 degrees. The ``balun`` bench's common
   mode at 48 GHz rose from 11.16 to 11.85 ohm at ff_cold.
#. Attempt 2 with the trap at 14.4 um square, which brings that figure to 10.83 ohm.
   This is now the design (commit ba4cd62).

=======================================  ===========  ===========  ===========  =============
circuit, -40 C                           30 degrees   60 degrees   90 degrees   load power
=======================================  ===========  ===========  ===========  =============
as before (c981736, d12427a at 60)       3.509 V      3.668 V      3.484 V      14.78 dBm
1: trap rsil 80 ohm, trap 13.5 um        not run      3.604 V      not run      14.86 dBm
2: halves at k = 0.8, trap 14.2 um       3.236 V      3.371 V      3.269 V      14.92 dBm
3: as 2, trap 14.4 um                    3.240 V      3.369 V      3.259 V      14.88 dBm
=======================================  ===========  ===========  ===========  =============

The load power column gives the lowest of the phases run. In attempt 3 the worst
device's 48 GHz term at 60 degrees is 0.21 V and its 72 GHz term 0.40 V, now near
150 degrees from the fundamental's crest, so it lowers the peak. The peak falls at
about 4.2 ns, just after the drive's ramp, and eases to 3.337 V by the last
nanosecond. The cascode's peak VCB into 2:1 reads at most 2.750 V and Q1's peak VCE
0.873 V.

The row reads only 30, 60 and 90 degrees, so the phases either side were run once on
commit ba4cd62 as well. The pair peaks at 3.147 V at 0 degrees, 2.993 V at 120 and
2.997 V at 330, against 3.136, 2.988 and 2.912 V before (``make vswr`` on commit
c981736), so the worst phase stays at 60 degrees.

At 125 C (``--at temp=125``, same commit) the pair peaks at 2.992, 3.178 and 3.181 V
at 30, 60 and 90 degrees, against 3.175, 3.288 and 3.269 V before (``make vswr`` on
commit c981736). The junction rise there reads 60.2 to 60.7 K against the 60 K of
``mismatch_tj``, against 68.1 to 71.5 K before, and the pair's current under drive
108.7 mA at most. That row follows the CB base line, which the balun does not set.

Single-bench runs on the extracted core (``--samples 0``) checked every row that the
balun can move. The differential mode is unchanged, and the gain peak at tt stays at
24 GHz.

=============================================  ============  ===========  ===========  ===========
figure, worst corner                           limit         before       attempt 2    attempt 3
=============================================  ============  ===========  ===========  ===========
S21 at 24 GHz, high range (ss_hot)             at least 12   15.303 dB    15.303 dB    15.303 dB
S21 at 24 GHz, low range (ss_hot)              at least 8    13.604 dB    13.604 dB    13.604 dB
Rollett K, high range (ss_hot)                 above 1       141.55       141.44       141.44
B1, lowest of both ranges (ss_cold)            above 0       0.1938       0.1938       0.1938
S21 spread, -40 to 125 C (ss_cold)             at most 3     1.255 dB     1.255 dB     1.255 dB
output power, -2 dBm in (ss_cold)              at least 8    10.662 dBm   10.670 dBm   10.670 dBm
DC power at 2.0 V, driven (tt)                 at most 120   113.86 mW    113.76 mW    113.78 mW
CB devices' peak VCB at 2.2 V (tt)             at most 3.5   2.508 V      2.525 V      2.523 V
cascode Q2 peak VCB at 2.2 V (tt)              at most 3.5   1.853 V      1.853 V      1.855 V
Q1 peak VCE at 2.2 V (ss_cold)                 at most 1.5   0.688 V      0.688 V      0.688 V
output balun loss (ff_cold)                    at most 1.2   1.1045 dB    1.1045 dB    1.1045 dB
balun common mode at 48 GHz (ff_cold)          at most 20    11.16 ohm    11.85 ohm    10.83 ohm
slowest CB common-mode ring Q (tt)             at most 20    8.42         5.02         5.07
CB pair peak VCB, +4 dBm in (ff_cold)          at most 3.5   2.938 V      2.965 V      2.960 V
=============================================  ============  ===========  ===========  ===========

The benches ran at tt, ss_cold, ss_hot and ff_cold (``sp_hi``, ``sp_lo``, ``spread``,
``balun``), tt and ss_cold (``tran_hi``), tt (``cmkick``) and ff_cold (``overdrive``).
The slowest common-mode ring is now the centre tap's own near 28 GHz, where it had
been one near 55 GHz. The CPU time a run was about 160 to 190 s for ``vswr``, 80 s for
``tran_hi``, 90 s for ``overdrive`` and 13 s for ``cmkick``. The four small-signal
benches took 29 CPU-seconds together at the four corners.

Load-mismatch record
--------------------

``make vswr`` runs the ``vswr`` bench into a 2:1 load at twelve phases 30 degrees
apart, at ff_cold and at ff_cold moved to 125 C, both at 2.2 V, -2 dBm in, high range,
on the extracted core, and writes ``build/vswr/record.txt``. Each load is the bench's own
resistor in series with an inductor or capacitor at 24 GHz. Peaks are read between
samples by a parabola through each crest, the load power is the 24 GHz power into the
resistor, and the pair current, line voltage and junction rise are read over the last
nanosecond of the 12 ns run. No run failed in either record.

The record of commit e9e10eb, with the driver and the bias block drawn and extracted
beside the core and Q1 at 80 times ``i_ce``, took 2244 CPU-seconds and 13.0 minutes of
wall time at ``-j 3``, beside ``make burst``. Every row is met at every phase, and the
worst phase stays at 60 degrees: 3.280 V at -40 C and 3.416 V at 125 C on the pair,
against 3.362 V and 3.424 V in the record of commit 58b4965 below. The lowest power in
the load is 11.93 dBm (210 degrees, -40 C).

========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========
temp (C)  phase (deg)  pair VCB (V)  cascode VCB (V)  Q1 VCE (V)  load (dBm)  pair (mA)  line (V)  rise (K)  supply (mW)
========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========
-40       0            3.161         1.898            0.645       14.90       44.0       0.913     22.1      122.8
-40       30           3.139         1.910            0.653       14.87       41.9       0.911     20.4      118.0
-40       60           3.280         1.957            0.657       14.88       41.3       0.910     19.8      116.7
-40       90           3.272         2.010            0.647       14.93       42.7       0.912     20.7      119.9
-40       120          3.041         1.967            0.639       13.99       43.3       0.914     23.8      121.4
-40       150          2.672         1.940            0.637       12.94       42.9       0.914     26.2      120.6
-40       180          2.384         1.913            0.637       12.23       42.8       0.914     27.6      120.2
-40       210          2.200         1.892            0.637       11.93       42.8       0.914     28.3      120.4
-40       240          2.120         1.878            0.637       12.03       43.1       0.914     28.4      121.0
-40       270          2.237         1.869            0.638       12.53       43.6       0.914     27.8      122.1
-40       300          2.572         1.877            0.640       13.40       44.4       0.914     26.4      123.8
-40       330          2.982         1.898            0.642       14.52       45.2       0.914     24.1      125.7
125       0            3.179         1.982            0.752       14.86       50.8       0.817     29.3      151.7
125       30           3.255         1.992            0.761       14.81       46.9       0.815     26.9      142.9
125       60           3.416         2.034            0.770       14.85       46.3       0.814     26.4      141.3
125       90           3.320         2.106            0.777       15.01       48.3       0.816     27.3      145.8
125       120          3.218         2.150            0.766       14.91       52.0       0.819     29.6      154.4
125       150          2.869         2.105            0.747       13.92       51.8       0.819     32.0      154.3
125       180          2.537         2.063            0.741       13.10       50.3       0.819     33.2      151.0
125       210          2.342         2.035            0.739       12.72       49.6       0.819     33.8      149.5
125       240          2.281         2.017            0.739       12.77       49.7       0.819     33.8      149.7
125       270          2.414         2.012            0.740       13.23       50.6       0.819     33.4      151.6
125       300          2.759         2.018            0.742       14.07       52.3       0.819     32.4      155.4
125       330          3.076         2.014            0.747       14.81       53.6       0.819     31.2      158.0
========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========

The record of commit 58b4965 (with the damped cascode base, the fast
line regulator drawn and the output balun of attempt 3; core alone extracted) took 3017 CPU-seconds and 28.1
minutes of wall time at ``-j 3`` beside a whole run. Every row is met, and the worst
phase stays at 60 degrees at both temperatures, so the rows keep 30, 60 and 90 degrees.

========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========
temp (C)  phase (deg)  pair VCB (V)  cascode VCB (V)  Q1 VCE (V)  load (dBm)  pair (mA)  line (V)  rise (K)  supply (mW)
========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========
-40       0            3.157         1.946            0.666       14.89       44.3       0.913     23.4      126.3
-40       30           3.201         1.932            0.669       14.87       42.3       0.911     22.0      121.8
-40       60           3.362         1.982            0.670       14.88       41.7       0.910     21.3      120.4
-40       90           3.271         2.036            0.668       14.93       42.9       0.912     21.6      123.2
-40       120          3.004         2.060            0.661       13.87       43.0       0.914     24.5      123.7
-40       150          2.650         2.032            0.660       12.83       42.7       0.913     26.9      123.0
-40       180          2.368         2.006            0.660       12.13       42.5       0.913     28.4      122.7
-40       210          2.182         1.989            0.660       11.84       42.6       0.913     29.2      123.0
-40       240          2.120         1.976            0.661       11.96       43.0       0.914     29.3      123.7
-40       270          2.243         1.971            0.662       12.47       43.5       0.914     28.8      124.9
-40       300          2.584         1.974            0.663       13.35       44.3       0.914     27.4      126.7
-40       330          2.985         1.986            0.664       14.46       45.2       0.914     25.1      128.6
125       0            3.201         1.976            0.741       14.76       50.6       0.817     30.0      156.4
125       30           3.260         1.951            0.755       14.74       47.0       0.815     27.9      148.2
125       60           3.424         1.975            0.768       14.79       46.2       0.814     27.3      146.4
125       90           3.316         2.049            0.769       14.94       48.5       0.816     28.2      151.5
125       120          3.195         2.134            0.737       14.65       51.9       0.819     30.4      159.5
125       150          2.817         2.094            0.732       13.53       50.7       0.819     32.4      157.3
125       180          2.505         2.055            0.731       12.73       49.2       0.818     33.5      154.0
125       210          2.299         2.028            0.730       12.36       48.6       0.818     34.1      152.4
125       240          2.258         2.013            0.731       12.43       48.7       0.818     34.1      152.6
125       270          2.377         2.007            0.730       12.89       49.5       0.818     33.7      154.4
125       300          2.705         2.013            0.731       13.74       51.2       0.819     32.8      158.2
125       330          3.084         2.016            0.733       14.60       52.9       0.819     31.7      161.9
========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========

The pair's peak VCB is highest at 60 degrees, 3.362 V at -40 C and 3.424 V at 125 C
against 3.5 V. The pair's current into 2:1 at 125 C is 46 to 53 mA at every phase and
the junction rise at most 34.1 K (240 degrees), where the first record read up to
129.8 mA and 71.5 K. The output power in the load is lowest near 210 degrees
(11.84 dBm) and at least 14.74 dBm at the rows' phases. The cascode's peak VCB fell from
2.67 to 2.88 V to 1.93 to 2.06 V at -40 C, because the first record carried the
cascode's ring near 160 GHz (section Cascode oscillation near 160 GHz).

The first record (extracted core of commit c981736, before all three fixes) is kept for
comparison. It took 3354 CPU-seconds.

========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========
temp (C)  phase (deg)  pair VCB (V)  cascode VCB (V)  Q1 VCE (V)  load (dBm)  pair (mA)  line (V)  rise (K)  supply (mW)
========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========
-40       0            3.136         2.802            0.887       14.81       44.7       0.922     23.2      126.9
-40       30           3.509         2.713            0.868       14.78       41.6       0.914     20.7      119.8
-40       60           3.668         2.671            0.849       14.78       40.9       0.912     19.8      118.1
-40       90           3.484         2.759            0.844       14.89       44.4       0.923     21.9      126.4
-40       120          2.988         2.874            0.877       13.89       44.0       0.922     24.6      125.3
-40       150          2.625         2.882            0.896       12.67       42.3       0.916     26.5      121.4
-40       180          2.345         2.879            0.908       11.88       41.4       0.912     27.6      119.2
-40       210          2.154         2.861            0.910       11.54       41.1       0.910     28.2      118.5
-40       240          2.082         2.852            0.911       11.66       41.4       0.910     28.3      119.2
-40       270          2.180         2.855            0.911       12.24       42.4       0.912     28.0      121.4
-40       300          2.522         2.839            0.901       13.28       44.1       0.917     26.9      125.4
-40       330          2.912         2.853            0.891       14.55       46.3       0.924     25.0      130.5
125       0            2.972         2.085            0.707       13.35       108.6      0.931     61.5      286.9
125       30           3.175         2.116            0.715       12.93       121.7      0.950     68.1      316.3
125       60           3.288         2.195            0.731       12.83       129.1      0.960     71.5      332.7
125       90           3.269         2.334            0.760       13.11       129.8      0.961     71.5      334.3
125       120          3.058         2.523            0.800       13.73       120.7      0.948     66.2      313.6
125       150          2.617         2.430            0.771       13.94       89.6       0.900     51.2      243.8
125       180          2.462         2.190            0.723       12.95       57.4       0.843     37.2      171.6
125       210          2.284         2.105            0.711       12.40       51.0       0.828     35.3      157.2
125       240          2.252         2.076            0.707       12.45       50.6       0.827     35.1      156.3
125       270          2.407         2.094            0.709       13.09       54.8       0.836     36.0      165.8
125       300          2.669         2.156            0.719       14.02       77.6       0.880     45.4      217.3
125       330          2.759         2.117            0.712       13.88       95.1       0.910     54.3      256.5
========  ===========  ============  ===============  ==========  ==========  =========  ========  ========  ===========

Standby current
---------------

The ``standby`` bench zeroes the PTAT reference (``ptat_scale`` in the harness, set
after the include, since ngspice keeps the last value given) and reads the supply
current in both ranges. A first 2.1 us run read only 0.79 uA at tt, 125 C and 2.0 V,
because the leakage-fed bias points take about 1.2 ms at 125 C to settle. The bench
now ramps the supply and runs 4 ms, reads the mean over 3.9 to 4.0 ms, and prints no
figure if the reading still moves by more than 1% from 3 ms on. It reads 56.5 uA (tt),
44.7 uA (ss_hot) and 68.5 uA (ff_cold), all at 125 C and 2.2 V in the high range, about
8 CPU-seconds a corner.

At ff, 125 C and 2.2 V the 68.5 uA is carried by the driver's Q1 and Q2 (45.3 uA), the
CB pair (12.2 uA, 1.5 uA a device), the driver's replica (8.0 uA) and the line pull-ups
(about 1.5 uA). Every HV PMOS mirror unit in ``bazra_bias`` leaks about 6.6 nA with no
reference, and the driver's reference and line pull-up multiply it until the CE line
sits at 0.58 V and Q1 conducts. In the core, ``pbias`` sits at 1.93 V, so the 990 um
pull-up ``xmp3`` sources 1.0 uA and lifts the CB line to 0.48 V.

Driver passives outside the cell
--------------------------------

Magic extracts no inductance, so the driver's input coil (with its Q = 10 series
resistance) and the 20 pH returns of the degeneration, the termination capacitor and the
cascode base capacitor were moved from ``bazra_drv`` into ``bazra_open``, on the new
ports ``match``, ``base``, ``emit_ret``, ``term_ret`` and ``cas_ret``. The netlist is the
same circuit. One ``sp_hi`` run at tt on the schematic gave S21 18.053 dB, K 96.804, B1
0.1939 and S11 -26.781 dB both before (commit 735e6ba) and after the move, and the two
Touchstone files hold the same data from 1 to 60 GHz.

DC power at tt
--------------

With the drawn core, the larger of the idle and driven DC power at tt and 2.0 V was
111.4 mW (whole run of commit 58b4965), inside the specification's 120 mW but above the
project's 110 mW target, which must hold while the output power stays at least 10 dBm
at every corner. The lowest output power was 10.3 dBm at ss_cold, so the current could
come only from a stage that does not set the output power. Q1 carried 100 times
``i_ce``, because the replica's emitter follows the drop of ``i_ce`` in the CE
reference string (100 rdeg against the replica's 8 rdeg) and Q1 is eight replicas.
The driver is not the stage that compresses first, so its current was cut through the
string.
Each attempt ran ``tran_hi`` on the schematic (``--schematic``, commit 5b75137 with the
string edited in a copy), where the unchanged design reads 111.76 mW at tt and
10.56 dBm at ss_cold.

===========================  ==========  =============  ============  =============
string (Q1 against i_ce)     DC, tt      Pout ss_cold   Pout ss_hot   Pout ff_cold
===========================  ==========  =============  ============  =============
100 rdeg (100), as before    111.76 mW   10.56 dBm
1: 88 rdeg (88)              110.01 mW   10.52 dBm
2: 80 rdeg (80)              108.50 mW   10.45 dBm      11.00 dBm     12.80 dBm
===========================  ==========  =============  ============  =============

Attempt 1 fell 0.01 mW short. Attempt 2 meets the target, and its S21 at ss_hot rose
from 15.77 to 15.90 dB (``sp_hi``, schematic). The string is now five rppd resistors of
0.69 um, the nearest width on the 5 nm grid to a sixteenth of the degeneration's 11 um.
With all three blocks extracted (commit 10b7d6c, single ``tran_hi`` runs) the DC power
at tt is 107.49 mW and the output power at ss_cold 10.10 dBm.

Reference string spacing
------------------------

Widening the drawn string's resistors from 0.55 to 0.69 um at the old 1.5 um pitch
gave four ``Sal.b`` errors (salicide block spacing under 0.42 um) in ``drc`` of
``signoff/drv.toml``. The pitch is now 1.65 um.

Faults in drawn blocks
----------------------

Once the amplifier simulates a block's extracted netlist, a slip written only into the
block's schematic no longer reaches the simulated netlist. It shows only as an LVS
mismatch, and the fault's named row stays met. The ``mirror_half_diode``,
``cascode_damping`` and ``cascode_cap`` patches therefore carry their slip in both the
schematic and the layout script, and their entries rebuild the copy's extraction
(``make extract``). The first layout form of the mirror slip drew the four diode units
of the ``i_cb`` mirror at half width, which moved their drain and gate contacts off the
row's buses, and the copy's extraction failed LVS. The slip now draws each diode unit
with one 10 um finger instead of two, which keeps every contact in place. In a copy with
the slip, ``tran_hi`` at tt on the extracted bias block read 145.3 mW against the
120 mW of ``pdc_hi``.

Drawn driver
------------

The base feed of Q1 is not symmetric. The coil's end lands on the bases of ``xq1a``,
and those of ``xq1b`` are reached through about 39 um of Metal4 bridge, about 23 pH at
0.6 pH/um, which no simulation carries because extraction gives capacitance only. The
drawn tracks that are carried sit in the top level's inductors (``lge`` 23.8 pH,
``lcret`` 32.5 pH and ``lw_d`` 54.6 pH, with the lengths beside them). The
termination resistor was drawn 0.655 um long for the schematic's 0.654 um, the nearest
length on the 5 nm grid, and the schematic now gives 0.655 um too.

The replica's collector Metal2 started 0.23 um above the emitter Metal2 of its
``npn13G2`` PCell, under the 0.24 um space beside a line over 0.39 um wide with more than
1 um of run (M2.e), which the kit's KLayout deck does not flag. The collector's via stack
and strap now start 0.24 um above it.

Damping fault on the extracted driver
-------------------------------------

With the driver extracted, the ``cascode_damping`` fault (the cascode base capacitor's
20 ohm damping resistor written ten times too wide) is no longer caught. Single
``hfring`` runs on commit 10b7d6c with the patch in a copy, its extraction rebuilt and
the wide resistor in the extracted netlist, read 0.0025 to 0.0051 mV at the four
corners, the same as without it. The same patched copy with the driver as its
schematic, and the top level's new return inductors, reads 307 mV at tt and 367 mV at
ff_cold. The extracted driver adds only capacitance and no track inductance inside the
cell, and that capacitance at the cascode's base and collector stops the ring. Which of
the two holds on silicon is open, so the damping resistor stays, and the fault stands
planted as a listed miss.

The whole run of commit 10b7d6c also read ``hf_ring`` at 0.0026 to 0.0051 mV, which
``signoff`` took for a figure printed in the wrong unit. The figure is in mV, and the
bench now says so (``as_printed``).

LEF abstracts
-------------

The first abstract of the core failed ``lef`` in three items, because the writer shifted
every shape so that the block's corner sat at the origin, while the check reads the
shapes in the GDS's own coordinates. The abstract now keeps the GDS coordinates and
gives the offset in ``ORIGIN``. The same abstract listed 36 pins, one for every label in
the core, inner nets included. Only the ports of the block's subcircuit in ``ip/`` are
pins now, and a port without a label stops the writer.

Layout plots in monochrome
--------------------------

The plot script asked KLayout for a monochrome image, so the first core plot showed
every layer in black. It now saves in colour, each layer with its own colour.

Parallel layout builds of the fault copies
------------------------------------------

A clean-clone CI run of commit 249e8bf failed two faults' builds (``mirror_half_diode``
and ``cascode_cap``) with "No such file or directory: /tmp/via_stack_code_pre.py". The
kit's PCell library writes each preprocessed PCell module under the temporary folder
with a fixed name and removes it after loading, and ``signoff`` builds the fault copies
in parallel, so one copy's KLayout removed the file that another was about to load. The
run before it, of commit 0948c85, had passed by chance. Every KLayout call of the
Makefile now sets ``TMPDIR`` to the tree's own ``build/tmp``.

Output balun halves at 0.7
--------------------------

The 2:1 rows held only with the output balun's primary halves coupled at 0.8, more than a
drawn symmetric spiral gives. With the halves at 0.7 (88.24 pH each, so that the whole
primary stays 300 pH), ``vswr`` at 60 degrees, ff_cold moved to 125 C and 2.2 V read
3.512 V on the pair against 3.416 V at 0.8. A Fourier split of its collector swing
showed the cause: the common mode at 2f rose from 0.213 to 0.269 V, because each half
leaves 26 pH for common mode where it left 17 pH. The collectors' common-mode impedance
in place at 48 GHz follows that (an AC current into both collectors in a scratch deck:
5.3 ohm at 0.8, 7.1 ohm at 0.7), and a peak near 65 GHz sits close to 3f. Single runs
at 60 degrees, 125 C, with the drawn blocks extracted:

==================================================  ====================  ====================
circuit at kh 0.7 unless named                      pair VCB              CM at 2f
==================================================  ====================  ====================
kh 0.8, as it was                                   3.416 V               0.213 V
kh 0.7                                              3.512 V               0.269 V
4.2 ohm rsil in series with the trap capacitor      3.956 V               0.435 V
8 ohm rsil in series with the trap capacitor        4.120 V
trap capacitor 7.1, 10 or 20 um (from 14.4 um)      4.78, 4.08, 4.01 V    0.58, 0.39, 0.81 V
80 ohm damping across the feed halved               3.504 V               0.278 V
==================================================  ====================  ====================

Damping the trap raises the impedance at 2f, so three attempts followed, each judged
first at 30, 60 and 90 degrees and then over the twelve phases of the load-mismatch
record at both couplings.

1. The trap retuned (13.5 um at 0.7, 13 um at 0.6), which brings the in-place impedance
   at 48 GHz to 4.9 and 5.9 ohm. At 0.7 the three phases held (3.465 V worst), at 0.6 the
   pair read 3.548 V at 60 degrees, 125 C.
2. A damped trap near 71 GHz from each collector to ground (rsil, 224 pH with Q = 10,
   20 fF and a 20 pH return), with the tuning capacitor cut from 46 to 35 fF for the
   traps' load at 24 GHz. Its rsil (w = 2 um, l = 7.24 um) reads 43.3 ohm at ss_hot, so
   the output balun lost 1.247 dB there against the 1.2 dB row. The pair held at 0.6
   (3.419 V worst at the three phases).
3. The same traps with the rsil at l = 2 um (11 ohm at 27 C, 16 ohm at ss_hot). The
   twelve-phase record holds every 2:1 row at 0.7 and at 0.6 at both temperatures:

   ======================================  ================  ================
   worst of 24 runs                        halves at 0.7     halves at 0.6
   ======================================  ================  ================
   pair peak VCB (at most 3.5 V)           3.371 V           3.394 V
   cascode peak VCB (at most 3.5 V)        2.151 V           2.149 V
   Q1 peak VCE (at most 1.5 V)             0.773 V           0.773 V
   load power (at least 8 dBm)             11.90 dBm         11.90 dBm
   junction rise (at most 60 K)            33.8 K            33.9 K
   ======================================  ================  ================

   Both worst peaks are at 60 degrees and 125 C, and the lowest load power at 210 degrees
   and -40 C. The sweep ran as 24 single ``signoff sim`` runs of ``vswr`` in a scratch
   copy of the tree, joined by ``bazra_meas vswr`` (2865 and 2732 CPU-s), because
   ``make vswr`` rebuilds the shared extraction.

The halves are now at 0.7 with the third attempt's traps. At tt, ss_cold, ss_hot and
ff_cold single runs read ``obal_loss`` 1.135, 1.141, 1.161 and 1.130 dB (1.095 to 1.105 dB
at 0.8), ``obal_zcm48`` 8.8, 5.9, 5.7 and 12.8 ohm, ``cm_q_hi`` 4.8, 4.7, 5.5 and 4.1,
``s21_hi`` 18.51, 16.22, 15.30 and 19.38 dB and ``pout_hi`` 13.16, 10.02, 10.52 and
14.30 dBm. The traps' and the tuning capacitors lie under the 7 um side that the PDK's
``cap_cmim`` model states as its lower bound, as the tuning capacitors of both amplifier
baluns already did, so their values rest on the model's area and perimeter terms outside
its stated range.

Power stage
-----------

The entries below were met while building the power stage ``bazra_ps`` and the chain
``bazra_chain`` on 2026-12-24. Their figures come from single ``signoff sim
signoff/ps.toml`` runs and from scratch decks built on the same benches, with the stage's
blocks as their schematics and the drawn blocks of ``bazra`` extracted.

Unregulated stage line
^^^^^^^^^^^^^^^^^^^^^^

In the core's first cut the line's pull-up (25 units) met a shunt of an Nx = 10 diode
and 20 ohm, which took about 1.35 mA, so the sink ``xmn2`` was off. The line sat where
pull-up and shunt met, and the pair ran 52 mA at tt and 53.8 mA at ss_hot instead of
following the reference. The pull-up is now 30 units and the shunt an Nx = 4 diode with
40 ohm. The same first cut stopped ``chain_tran`` at its first time step ("timestep too
small; initial timepoint") with the line at 0.826 V against a 0.987 V set point.

Stage loop margin
^^^^^^^^^^^^^^^^^

With the CB core's compensation (1 pF Miller, a 2 pF and 290 ohm lead on the sink's
gate) the stage's loop had 29 to 37 degrees of margin. The replica loop crossed near
20 MHz, close to the fast loop, and the lead gave little phase back against the sink's
own 1.7 pF of gate. The Miller capacitor is now 3 pF and the lead 7.8 pF with 550 ohm.

Stage replica and the input balun
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The replica's emitter resistor copies 120 secondary halves of the input balun. When the
balun's half went from 16.6 to 30.4 pH the pair ran 15.6% below its replica at tt, and
the replica's ``rhalf`` was set to the balun's value. The balun was then retuned to
21.6 pH a half (0.521 ohm at DC), while ``rhalf`` stayed at the older 0.7335 ohm until
the first cut was committed with 0.521 ohm.

Driven emitter input
^^^^^^^^^^^^^^^^^^^^

The first input balun was matched to about 1 ohm a side, the plan's sum. The emitters
read 2.1 to 2.3 ohm a side with 0.67 pF when driven at +13 dBm (tt) and 1.42 ohm with
0.166 pF a side idle, so the loss in place was 1.6 dB and the stage's input inductive
(S11 of -7.5 dB at tt). The balun is now matched between the idle and the driven load,
with a loss of 1.27 to 1.31 dB and S11 of -11.3 to -13.5 dB.

Stage collectors' common mode
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The output balun's first common-mode path rang at 58 GHz with a Q of 15.7 at tt, the
pair's collector capacitance and the wires against the centre-tap trap. An rsil in
series with the trap capacitor brings the ring's Q under 2.1. The centre tap was first
fed through 158 pH, whose Q = 10 resistance (2.4 ohm) dropped about 0.3 V of the
collectors' headroom under drive at tt. The feed is now 40 pH across a 3.3 ohm rsil, at
the cost of the collectors' common-mode impedance at 48 GHz (18.6 ohm at tt, from 4 ohm).

Stage load line
^^^^^^^^^^^^^^^

A CB stage passes the driver's current, so the stage's output rises only with its load
line. With the first cut's 20 ohm the chain gave 13.22 dBm at ss_cold in the whole ps run
of commit b5c043e, and the collectors swung 0.48 V a side there with 55 mA, far from
their floor. The driven emitters read about 2.1 ohm a side, twice the plan's sum, so the
stage's gain under drive was 3.6 to 5.5 dB. The output balun was retuned for higher
load lines with an AC run of the balun alone, each checked in ``chain_tran`` (single
runs, 12 ns, input balun and idle current as in the first cut unless named):

=============================  =====================  ===================  =======================
load line (differential)       tt: pout, PAE          ss_cold: pout        ff, 2.2 V: stage VCB
=============================  =====================  ===================  =======================
20 ohm (first cut)             18.11 dBm, 14.6%       13.52 dBm            2.36 V (-40 C)
26 ohm                         18.82 dBm, 17.7%       14.18 dBm
28.5 ohm                       19.20 dBm, 19.3%
40 ohm                                                15.97 dBm            3.44 V (-40 C), 3.58 V (125 C)
46 ohm                         20.79 dBm, 28.5%       16.51 dBm            3.78 V (-40 C), 3.84 V (125 C)
37.5 ohm, idle 0.4 mA/stripe   21.32 dBm, 28.3%       16.91 dBm            3.67 V (125 C)
=============================  =====================  ===================  =======================

The last line also drew 365.4 mW for the stage at tt against the 350 mW row. Five input
balun retunes for a lower driven input, to draw more of the driver's power, each broke
a row: S11 at tt of -8.8 and -10.35 dB, -8.8 dB at ff_cold and -9.7 dB at ss_hot, or
1.57 dB of input balun loss. No load line meets both the chain's 16 dBm at ss_cold,
which asks for about 40.5 ohm, and the stage's 3.5 V collector-base peak at ff, 125 C
and 2.2 V, which allows about 38 ohm. The load line is now 37 ohm (``lph`` 29.58 pH,
``ls`` 166.05 pH), which keeps the stress row and leaves ``chain_pout`` at ss_cold on the
pending list with the best figure of the whole run.

Stage line hold
^^^^^^^^^^^^^^^

``ps_line_hold`` compares the pair's highest 1 ns mean over 40 ns of +15 dBm with its
idle current. At that drive the stage runs deep class B, and its DC current is the
rectified drive current, about twice the idle current, whatever the line does: with the
line held by a 1 uF scratch capacitor the first cut still read 2.21 against 2.33 on its
own regulator (single ``ps_hold`` runs at ff, 125 C, 2.2 V). Only the idle current
moves the ratio, and the stage's DC power at tt bounds it:

=====================================  ============  ========================================
idle at tt (replica reference)         hold ratio    chain at tt
=====================================  ============  ========================================
0.25 mA a stripe (5 rsec), 20 ohm      2.33, 2.44    PAE 14.6%, stage 327 mW
0.25 mA a stripe, 46 ohm               2.30          PAE 28.5%, stage 307 mW
0.4 mA a stripe (8 rsec), first cut    1.70          PAE 15.0%
0.4 mA a stripe, 46 ohm                1.61          PAE 30.4%, stage 342 mW
0.4 mA a stripe, 37.5 ohm                            stage 365.4 mW, over 350 mW
0.55 mA a stripe (11 rsec), first cut  1.3975        the chain's transient stopped at its first time step
=====================================  ============  ========================================

The first line is the whole ps run of commit b5c043e and a single run, the others single
runs, some on scratch copies of earlier trees. An idle current that holds the ratio under
1.4 (0.55 mA a stripe) costs more than the stage's 350 mW at tt, since 0.4 mA a stripe
already costs 342 to 365 mW. The idle stays at 0.25 mA a stripe and the row stands on
the pending list with its figure.

Stage junctions under mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make ps_hog`` on the circuits of commit 81f6a92 runs the stage alone at +15 dBm from
50 ohm, ff, 125 C and 2.2 V, with ten fixed-seed mismatch samples, and averages the
junctions from 12 to 14 ns, where the pair's current has peaked (8 to 14 ns in
``ps_hold``). Every sample gave its figures:

========  ===================  ====================================
sample    hottest rise (K)     largest device over its side's mean
========  ===================  ====================================
1         11.17                1.084
2         11.70                1.143
3         11.76                1.096
4         10.93                1.112
5         10.58                1.124
6         10.64                1.082
7         11.91                1.115
8         11.07                1.151
9         10.89                1.120
10        11.33                1.107
========  ===================  ====================================

The run took 1140 CPU-s. Its first record failed every sample with "no tj_rise_max_k",
because the record read only the deck's ``run.log`` and the post script's figures stand
in ``post.log``. The record now reads both, and the same run folders gave the table above.

Driver loop margins read high
-----------------------------

The loop bench injected a current into each driver amplifier's input (``sense_ce``,
``sense_cas``) and took T as the sensed node over that input. The 10 kohm sense resistor
and the input it drives, the PMOS gates and their wiring, form a pole near 100 MHz that
lay inside the loop but outside that ratio, so the margins read high (63.7 against 54.0
degrees for the CE loop and 77.0 against 71.6 for the cascode loop, at tt and 1.8 V).
Each driver loop is now broken between the sensed node and its sense resistor, with
Tian's combination of a series and a shunt injection as at the CB break. The extracted
driver has no node between the two, so the series injection is a current across the
resistor, equal to a series voltage of the resistor's value, which the bench reads at 1
kHz. A loop of known gain with a series resistor into a capacitive input
(``tests/cases/known_loop.sp``) holds the method to its return ratio. Single ``loop``
runs at the four corners, with the drawn blocks of commit ee91c44 extracted, give a
lowest margin of 49.7 degrees (CE loop, ff_cold at 1.8 V) and 54.0 degrees at tt, so no
circuit changed. The margins quoted earlier in these notes, in "CE loop margin at
ff_cold" and in the crossings, were read the old way and stand high by about as much.
