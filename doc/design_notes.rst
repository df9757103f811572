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
