Design notes
============

Each entry is a failure met while building the amplifier, with its cause and the fix
that was made.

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
