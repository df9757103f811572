Bazra datasheet
===============

Bazra is a 24 GHz two-stage SiGe HBT power amplifier driver on IHP SG13G2, for the
transmitter of an automotive short-range radar. A cascode driver (a common-emitter
npn13G2 under a common-base device) feeds an interstage balun, whose centre-tapped
secondary drives the emitters of a differential common-base output pair. The pair's
collectors feed an output balun into the 50 ohm output. A PTAT reference current,
scaled by a range-switched mirror network, sets every stage current, so each stage's
transconductance holds over temperature. The range pin selects a high-power and a
low-power range. The IP is the subcircuit ``bazra`` in ``ip/bazra.sp``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 28 50

   * - Pin
     - Direction
     - Level
     - Function
   * - ``rfin``
     - input
     - RF, DC-blocked inside
     - 50 ohm single-ended RF input
   * - ``rfout``
     - output
     - RF, at DC on ``gnd``
     - 50 ohm output from the output balun's secondary, whose other end is on ``gnd``.
       The load must not force a DC voltage on the pin.
   * - ``vdd``
     - supply
     - 1.8 to 2.2 V
     - the one supply of every stage and of the bias network
   * - ``gnd``
     - ground
     - 0 V
     - chip ground, on which both RF ports return
   * - ``iptat``
     - input, current
     - 50 uA x T / 300.15 K into the pin
     - PTAT reference current, into a diode-connected HV NMOS (W = 160 um, L = 8 um)
       that sets every stage current
   * - ``range``
     - input, static
     - CMOS, ``vdd`` or ``gnd``
     - high selects the high-power range, low the low-power range. An internal pull-down
       of about 2 uA reads an open pin as low.

The range pin switches legs of the bias mirrors. In the low range the CB pair's
reference current is half of its high-range value and the driver's is 70% of it, while
the cascode line's current is the same in both ranges.

After the range pin changes (a 10 ns edge), the driver's current settles to 1% of its
new value within 104 ns and the CB pair's within 531 ns when the pin goes low, and within
90 ns and 271 ns when it goes high again, over the four corners. The slowest case is
ss_hot, where the pair settles in 531 ns after the pin goes low, and at tt the figures
are 98, 368, 73 and 239 ns. They come from the ``powerup`` bench of the whole run of
commit 10b7d6c, with the three drawn blocks extracted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply voltage at the pins, ``vdd``
     - 1.8
     - 2.0
     - 2.2
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - reference current into ``iptat``, 50 uA x T / 300.15 K
     - 38.8 (-40 C)
     - 50.0 (27 C)
     - 66.3 (125 C)
     - uA
   * - ``range`` pin, low range
     -
     - 0
     -
     - V
   * - ``range`` pin, high range
     -
     - ``vdd``
     -
     - V
   * - source impedance at ``rfin``, load impedance at ``rfout``
     -
     - 50
     -
     - ohm
   * - signal frequency
     -
     - 24
     -
     - GHz

The temperature is the simulator's ambient. The kit's HBT model adds each device's own
self-heating on top of it. Every testbench feeds the supply through 1 nH and 0.1 ohm in
the ``vdd`` lead and the same in its return to ``gnd``, as a bond wire and package
would, and drives ``range`` through 1 kohm. The figures below hold with those leads.
The range pin was simulated only at full-rail levels. The reference current must come
from a PTAT source, because the stage currents scale with it to hold each stage's
transconductance over temperature.

Electrical characteristics
--------------------------

The corners of the specification are tt (2.0 V, 27 C), ss_cold (1.8 V, -40 C), ss_hot
(1.8 V, 125 C) and ff_cold (2.2 V, -40 C). Each row is held at the corners and
conditions that its conditions column names, in the high range unless the row says
otherwise. The lowest and highest values name the corner or sample
that gave them. The typical value is the row's own figure at tt, so a row held over
both supply extremes gives its worse one there, and a row of mismatch samples has none.
The netlist column says what was simulated. "extracted blocks" means that the bias
block, the driver and the core (``bazra_bias``, ``bazra_drv`` and ``bazra_cbcore``) are
the netlists extracted from their drawn layouts (capacitance only) and that the baluns
are their lumped models, "schematic" means schematics alone, and "model" means the
behavioural model. The limits of the first table are the
specification's, and those of the second are the project's own. Stretch rows are
printed and gate nothing. The power-up rows start from a 100 ns supply ramp with the
reference current present from the start, and a faster ramp or a reference current that
rises with the supply gives longer times. The tables come from the |run|.

.. include:: datasheet_tables.rst
   :end-before: .. model parameter table

S-parameters
------------

.. figure:: sparams.png

   S21, S11 and S22 at tt and S21 at the other corners, 1 to 60 GHz, in the high range
   (left) and the low range (right), from the |run|, on the |sparams source|.

The baluns are tuned for the high range, so the low range's gain peaks below 24 GHz.

Large-signal behaviour
----------------------

.. figure:: compression.png

   Output power and gain at 24 GHz against the available input power, high range, at
   every corner. The lines are the behavioural model from -30 to +8 dBm, the filled
   points are the transistor points that its fit uses (-10, -6, +2 and +4 dBm), and the
   open points are the transistor points at -2 dBm, which the fit never sees. From the
   model bench of the |model run|, with transistor points on the |points source|.

.. figure:: supply_pae.png

   Supply current and power-added efficiency against the available input power, high
   range, at every corner, with the model's lines and the transistor points as above.
   The supply current is the DC power over the corner's supply voltage. From the model
   bench of the |model run|, with transistor points on the |points source|.

Load mismatch and bursts
------------------------

Into a 2:1 load at -2 dBm in, high range, with fast devices at 2.2 V, the amplifier
holds every breakdown limit at each of twelve phases 30 degrees apart, at -40 C and at
125 C. The table gives the worst phase, 60 degrees, and the phase of the lowest output
power, from ``make vswr`` on commit e9e10eb with the three drawn blocks extracted (12 ns
runs, peaks read between samples, currents over the last nanosecond).

=====================================  ===========  ===========  ===========  ===========
figure                                 60 deg,      60 deg,      210 deg,     limit
                                       -40 C        125 C        -40 C
=====================================  ===========  ===========  ===========  ===========
CB pair peak VCB, worst of eight       3.280 V      3.416 V      2.200 V      3.5 V
cascode Q2 peak VCB                    1.957 V      2.034 V      1.892 V      3.5 V
Q1 peak VCE                            0.657 V      0.770 V      0.637 V      1.5 V
output power in the load               14.88 dBm    14.85 dBm    11.93 dBm    8 dBm
CB pair DC current                     41.3 mA      46.3 mA      42.8 mA
highest CB junction rise               19.8 K       26.4 K       28.3 K       60 K
supply power                           116.7 mW     141.3 mW     120.4 mW
=====================================  ===========  ===========  ===========  ===========

Over all twelve phases at 125 C the pair's current stays between 46 and 54 mA, the
junction rise at most 33.8 K, and the supply power at most 158.0 mW.

Keyed in bursts of 60 ns on and 30 ns off at -2 dBm, with fast devices at 125 C and
2.2 V, each burst's output lies within 0.11 dB of the settled output of an unbroken tone
(14.92 dBm) from 20 ns into the burst on. The pair's current peaks at 52.8 mA within
2 ns of each burst's start, from 38.5 mA idle, and the highest junction rise is 32.2 K
(``make burst`` on commit e9e10eb, with the three drawn blocks extracted).

Behavioural model
-----------------

The behavioural model is a Verilog-A Rapp limiter for OpenVAF. Its input is 50 ohm, and
its output is a 50 ohm Thevenin source of

.. math::

   v_{out} = \frac{G\, v_{in}}{\left(1 + \left|G\, v_{in} / V_{sat}\right|^{2p}\right)^{1/(2p)}}

applied to the instantaneous waveform. Its supply current is
:math:`I_q + a\,|v_{out}|^2`, drawn from ``vdd``. The model bench fits :math:`G`,
:math:`V_{sat}` and :math:`p` at each corner to the output power of the four driven
transistor points, using the fundamental that the limiter gives on a sine, and fits
:math:`I_q` and :math:`a` to the idle and driven supply current. None is typed in by
hand. The small-signal S21 from the bench's ``.sp`` run is printed against the model's
small-signal gain but is not fitted (see Limits of validity). The last column compares
the transistors and the model at the check point, which the fit never sees.

.. include:: datasheet_tables.rst
   :start-after: .. model parameter table

Drawn blocks
------------

The bias block, the driver and the core are drawn from the kit's PCells, and each
block's own sign-off configuration holds it to zero DRC errors, an LVS match and a true
LEF abstract. The baluns, the coils and the wiring between blocks are lumped models, with
a Q of 10 at 24 GHz for every coil and balun, and the top level carries the estimated
inductance of the drawn tracks. Each block's own row, at tt, ss_cold and ff_cold, comes
from the whole run of commit 10b7d6c on its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 14 16 42 10 18

   * - Block
     - Size (um)
     - Own row
     - Limit
     - Worst
   * - ``bazra_bias``
     - 182.8 x 144.3
     - each output current against its multiple of ``iptat``, both ranges, into the
       circuits that it feeds
     - 2%
     - 1.02% (ff_cold)
   * - ``bazra_drv``
     - 359.9 x 189.1
     - Q1's collector current against eight one-stripe replicas
     - 5%
     - -0.05% (ss_cold)
   * - ``bazra_cbcore``
     - 352.9 x 102.4
     - idle pair current against 32 one-stripe replicas
     - 5%
     - 2.89% (ss_cold)

The table gives S21 at 24 GHz with the driver as its schematic and as extracted, with
the bias block and the core extracted in both. The extracted column comes from the
whole run of commit 10b7d6c, and the schematic column from single ``sp_hi`` and
``sp_lo`` runs on the same commit with the driver's layout key taken out of a copy of
the configuration.

==========  ==================  ==================  ==================  ==================
corner      high, schematic     high, extracted     low, schematic      low, extracted
==========  ==================  ==================  ==================  ==================
tt          18.47 dB            18.60 dB            16.42 dB            16.41 dB
ss_cold     16.44 dB            16.32 dB            14.09 dB            13.90 dB
ss_hot      15.65 dB            15.42 dB            13.39 dB            13.16 dB
ff_cold     18.98 dB            19.43 dB            17.63 dB            17.92 dB
==========  ==================  ==================  ==================  ==================

.. figure:: bias_layout.png

   ``bazra_bias``: the reference NMOS and its three sinks in one common-centroid array
   of 32 units (bottom), and the three PMOS mirrors with each unit's series switch beside
   it (top). From the layout script of commit 10b7d6c, plotted by ``make plot``.

.. figure:: drv_layout.png

   ``bazra_drv``: Q1's two devices with the replica between them under Q2's two devices,
   the blocking, shunt, termination and cascode base capacitors, and the two line
   amplifiers' interdigitated MOS in the row below. From the layout script of commit
   370fbdb, plotted by ``make plot``.

.. figure:: cbcore_layout.png

   ``bazra_cbcore``: the CB pair slices with their ballast resistors, the base
   capacitors and the CB bias loop with its fast line regulator. From the layout script
   of commit 370fbdb, plotted by ``make plot``.

The plots are the drawn layouts, not simulations.

Views
-----

``make touchstone`` writes the amplifier's S-parameters from 1 to 60 GHz in 1 GHz
steps, in the high and the low range at tt, ss_cold, ss_hot and ff_cold, with the three
drawn blocks extracted, into ``build/touchstone/``. Each file's header names its range,
its corner (process, supply and temperature) and the commit. ``make lef`` writes a LEF
abstract of each drawn block (class BLOCK, its size, each port on the metal under its
label and every other metal as an obstruction) into ``build/lef/``.

Limits of validity
------------------

The behavioural model has no memory and no frequency dependence. It is a memoryless
limiter that holds at 24 GHz only, so it must not be used for S-parameters, stability,
bias settling or thermal drift, nor away from the carrier. Its fit uses transistor
points from -10 to +4 dBm, so its curves above +4 dBm are an extrapolation. Below
-10 dBm the model's gain lies under the transistors' S21 (the table's two
small-signal columns) by 0.07 to 0.60 dB, most at ss_cold and ss_hot, because the fit
favours the driven points. A fit with its gain held at S21, printed beside the free fit
by the model bench, errs by 0.19 to 0.46 dB at -2 dBm against 0.05 to 0.23 dB for the
free fit (limiter response, whole run of commit 10b7d6c).

The kit's HBT model heats each device from its own dissipation alone, with no thermal
coupling between devices. The drawn pitch of the CB pair therefore does not enter the
junction-rise figures, and the real rise of every device is higher than the table
gives, most of all in the middle of the row.

Under -2 dBm drive at 125 C the CB pair's current rises before the CB bias loop settles
it. With fast devices at 2.2 V its highest 1 ns mean in the first 40 ns of drive is
1.37 times its idle value (``line_hold``, |run|), and the supply must carry that
peak.

Rows that the named run missed are marked in the tables. The project's list of open
items (section Open items of the Bazra README) gives their reasons.
