Design notes
============

Each entry is a failure met while building the amplifier, with its cause and the fix
that was made. Every figure here is from the schematic. The figures come from
single-bench runs (``signoff sim signoff/bazra.toml BENCH --corner C``) made on
2026-12-22 while each failure was being fixed. The driver drift and the first two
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
at -2 dBm, 125 C and 2.2 V) is missed. The nominal run reads 49.4 K, because the pair's
DC current under drive is about three times its idle current there, and the samples
spread from 30.9 K to 62.3 K, three of them above 60 K. The largest device's share of
its side stays at 1.15 or less, so the spread is in the pair's total current, not in
the sharing between slices.

Attempt 1 replaced the one-stripe CB replica by four one-stripe devices, so that the
pair's current would follow a replica area with half the sigma. The samples then
spread from 30.2 K to 65.3 K, two above 60 K, so the replica's area draw is not the
cause. The change was taken back, because it cost 2.6 mA of idle current for nothing.
The row stays open.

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
