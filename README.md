# Bazra

Bazra is a 24 GHz two-stage SiGe HBT power amplifier driver on IHP SG13G2, for the
transmitter of an automotive short-range radar. A cascode driver (a common-emitter
npn13G2 under a common-base device) feeds an interstage balun, whose centre-tapped
secondary drives the emitters of a differential common-base output pair. The pair's
collectors feed an output balun into the 50 ohm output. A PTAT reference current,
scaled by a range-switched mirror network, sets every stage current, so that each
stage's transconductance holds over temperature. The common-emitter first stage and
common-base second stage follow the two-stage amplifier of "Cryogenic operation of a
24 GHz MMIC SiGe HBT medium power amplifier" (section 2), where the common-base stage
was chosen for its higher power gain at 24 GHz and its larger bias voltage. Here the
pair is also used for its isolation and because its swing is bounded by collector-base
rather than collector-emitter breakdown.

```
 iptat --> [ bazra_bias: HV-MOS mirrors, range switch ] <-- range
                 | i_ce     | i_cas        | i_cb
                 v          v              v
 rfin --> [ bazra_drv ] --> [ bazra_ibal ] --> [ bazra_cbcore ] --> [ bazra_obal ] --> rfout
          match, CE Q1      primary to vdd     CB pair slices,      centre tap at vdd,
          under CB Q2,      CT secondary       ballast, base caps,  secondary to gnd
          bias loops        to gnd             CB bias loop
```

## Results

The figures come from the whole sign-off run `signoff run signoff/bazra.toml` of
2026-12-25 on commit 1dab133, made by the clean-clone `.ci/run` of that commit
(`make signoff`). In it the bias block, the driver and the core (`bazra_bias`,
`bazra_drv`, `bazra_cbcore`) are the netlists extracted from their drawn layouts
(capacitance only, with each MOS's fingers combined), the baluns are their lumped
models, and the model rows come from the behavioural model fitted in the same run.
Every locked row below holds at every corner with the three drawn blocks extracted. The
run's verdict was SIGNOFF OPEN, because two planted cascode faults are listed misses
(design notes). Corners are tt (2.0 V, 27 C), ss_cold (1.8 V, -40 C), ss_hot (1.8 V,
125 C) and ff_cold (2.2 V, -40 C). The datasheet (`doc/datasheet.rst`) gives the lowest,
typical and highest value of every row.

| figure | limit | tt | worst |
|---|---|---|---|
| S21 at 24 GHz, high range | at least 12 dB | 18.5 dB | 15.3 dB (ss_hot) |
| S21 at 24 GHz, low range | at least 8 dB | 16.3 dB | 13.0 dB (ss_hot) |
| output power, -2 dBm in, high range | at least 8 dBm | 13.2 dBm | 10.0 dBm (ss_cold) |
| output power over 20 mismatch samples, tt | at least 8 dBm | 12.0 to 14.0 dBm | |
| S21 spread, -40 to 125 C | at most 3 dB | 0.65 dB | 0.92 dB (ss_cold) |
| Rollett K, 1 to 60 GHz, lowest of both ranges | above 1 | 42.7 | 34.3 (ss_hot) |
| B1, 1 to 60 GHz, lowest of both ranges | above 0 | 0.197 | 0.196 (ss_cold) |
| Q1 peak VCE at 2.2 V, -2 dBm in | at most 1.5 V | 0.74 V | 0.84 V (ss_hot) |
| cascode Q2 peak VCB at 2.2 V, -2 dBm in | at most 3.5 V | 1.80 V | 1.96 V (ff_cold) |
| CB pair peak VCB at 2.2 V, -2 dBm in, worst of eight | at most 3.5 V | 2.50 V | 2.79 V (ff_cold) |
| DC power at 2.0 V, idle and driven | at most 120 mW | 86.3 and 107.2 mW | |
| bias loops' phase margin at 1.8 and 2.2 V | at least 45 deg | 54.0 deg (1.8 V) | 49.7 deg (ff_cold, 1.8 V) |
| driver ring 0.8 ns after a 2 ps kick at the input | at most 1 mV | 0.0032 mV | 0.0051 mV (ff_cold) |
| model output power at -2 dBm against the transistors | within 1 dB | 0.19 dB | 0.22 dB (ss_hot) |
| model small-signal gain against S21 (stretch) | within 1 dB | -0.27 dB | -0.60 dB (ss_cold) |
| model peak PAE (stretch) | at least 15% | 19.7% | |
| cascode Q2 peak VCB, +4 dBm in, 2.2 V (stretch) | at most 3.5 V | 1.96 V | 2.25 V (ff_cold) |
| CB pair peak VCB, +4 dBm in, 2.2 V (stretch) | at most 3.5 V | 2.66 V | 2.99 V (ff_cold) |
| Q1 peak VCE, +4 dBm in, 2.2 V (stretch) | at most 1.5 V | 1.02 V | 1.12 V (ss_hot) |
| S11, 23 to 25 GHz (stretch) | at most -10 dB | -23.4 dB | -18.4 dB (ss_hot) |
| CB pair imbalance, 3 sigma of 20 samples (stretch) | within 10% | -12.0 to +13.5%, missed | |
| pair current against 32 replicas, idle | within 5% | 2.0% | 2.9% (ss_cold) |
| bond-wire resonance Q | at most 2 | 0.93 | 1.17 (ff_cold) |
| slowest CB common-mode ring Q, both ranges | at most 20 | 4.9 | 10.6 (ff_cold, low range) |
| collector common-mode impedance at 48 GHz | at most 20 ohm | 8.8 ohm | 12.8 ohm (ff_cold) |
| highest CB junction rise at its first peak, -2 dBm, 125 C, 2.2 V, 20 samples | at most 60 K | 27.0 to 35.9 K | |
| pair current's highest 1 ns mean over 40 ns of drive against idle, ff, 125 C, 2.2 V | at most 1.4 | | 1.37 |
| CB pair peak VCB into 2:1 at 30, 60 and 90 deg, ff, -40 and 125 C, 2.2 V | at most 3.5 V | | 3.37 V (60 deg, 125 C) |
| cascode Q2 peak VCB and Q1 peak VCE into 2:1, same runs | at most 3.5 and 1.5 V | | 2.10 and 0.77 V |
| output power in the 2:1 load, same runs | at least 8 dBm | | 14.85 dBm |
| highest CB junction rise into 2:1, same runs | at most 60 K | | 27.9 K |
| supply current with `iptat` at zero, 125 C, 2.2 V, both ranges | at most 100 uA | 41.1 uA | 61.9 uA (ff_cold) |

The driven supply power at tt is 12.8 mW inside its limit, and 2.8 mW inside the
project's 110 mW target, since Q1 runs at 80 times `i_ce` instead of 100 (design notes,
DC power at tt). At ss_hot and 2.2 V the driven supply power reads 137.0 mW. The emitter
bus inductance of the drawn core steps up the CB pair's input, and it raised the gain by
about 2.5 dB over the schematic's when the core was first drawn (single-bench runs on
the extracted core, design notes). A fast shunt regulator in the core holds the CB base
line under drive, so at ff, 125 C and 2.2 V the pair's current rises to 1.37 times its
idle value in the first 40 ns of drive, where it had doubled. The driver's cascode base
capacitor returns through 20 ohm, without which the cascode oscillated near 150 to
160 GHz at tt, ss_cold and ff_cold on its schematic. The benches' 2 ps step hid that ring
until the drive kicked it up, so the `hfring` bench kicks the amplifier and reads it at a
0.2 ps step. On the extracted driver no ring shows even with that resistor at 2 ohm.

The output balun's primary halves are coupled at 0.7, as a drawn symmetric spiral gives,
with the centre-tap trap tuned for it and a damped trap near 71 GHz on each collector.
The table's 2:1 rows run at three phases. Over twelve phases at both temperatures, 24
single `vswr` runs on this balun, with the drawn blocks extracted, read the pair's peak
VCB into 2:1 at most 3.371 V, and 3.394 V with the halves at 0.6 (design notes, Output
balun halves at 0.7).

Each bias loop's margin is taken with the whole loop inside the measured gain, by a
series and a shunt injection at one break. The driver loops break between the sensed
replica node and its 10 kohm sense resistor (design notes, Driver loop margins read
high).

`make vswr` and `make burst` on commit e9e10eb, with the three blocks extracted and the
output balun's halves at 0.8, met every mismatch limit at all twelve phases and the
0.5 dB burst target (design notes and datasheet). The CB pair's imbalance misses its
10% target, which three recorded attempts show out of reach without giving up margin on
binding rows (design notes and the pending list). The 30 ns `tran_hi` run at tt held the output power within 0.1 dB of its
final value from 4 ns on (schematic), so the bench runs 10 ns. The crossings of process,
supply and temperature outside the four corners (`make crossings`, on the schematic,
before the fixes above, with the driver loops' margins read at the amplifier's input) are
recorded in the design notes.

The behavioural model `model/bazra_pa.va` is a Rapp limiter on the instantaneous
waveform with a 50 ohm input, a 50 ohm Thevenin output and a supply current of
Iq + a vout^2. The `model` bench fits it at each corner to one stepped transistor
transient (-10, -6, +2 and +4 dBm, each held 4 ns), runs it in ngspice from -30 to
+8 dBm, and compares it at -2 dBm, which the fit never sees, with a 10 ns transistor
run. `make sweep` runs the same at every corner outside CI.

## Power stage and chain

`bazra_ps` is a 24 GHz power stage with a 50 ohm input and a 50 ohm output, which raises
the driver's 10 to 14 dBm to the level that a radar transmitter wants at its antenna
port. `bazra_chain` is `bazra` and `bazra_ps` joined by a 100 um 50 ohm track, each on its
own supply pad and reference pin, with one range pin. The stage is a differential
common-base pair, for the same reasons as the driver's second stage and because at 1.8 V
a CB collector keeps the most swing. Its input balun takes the 50 ohm input to the
emitters through a centre-tapped secondary whose centre tap returns them to `gnd`. The
pair has 12 npn13G2 devices of ten stripes a side, each with an rsil emitter ballast and
a base capacitor returned on `rfgnd`. The output balun's centre-tapped primary feeds the
collectors from `vdd` on a 37 ohm differential load line, with a damped common-mode trap
at its centre tap, and its secondary drives the 50 ohm output. A one-stripe replica with an error amplifier and a
fast line regulator holds the pair's base line, as in `bazra_cbcore`, sized for the
stage's larger outward base current. The stage's reference comes from its own instance
of the drawn `bazra_bias`, whose `i_cb` output feeds the replica loop, so the range pin
halves the pair's current in the low range.

```
 bazra_chain
 rfin --> [ bazra ] --> 100 um track --> [ bazra_ps ] --> rfout
          vdd, iptat, range              vdd_ps, iptat_ps, range

 bazra_ps
 iptat --> [ bazra_bias ] -- i_cb --> replica, error amplifier, line regulator
                                              | base line
 rfin --> [ bazra_ps_ibal ] --> [ bazra_ps_core: 2 x 12 CB devices ] --> [ bazra_ps_obal ] --> rfout
          primary to gnd,        ballast, base caps on rfgnd            centre tap at vdd,
          CT secondary to gnd                                            secondary to gnd
```

The figures come from the whole sign-off run `signoff run signoff/ps.toml` of 2026-12-24
on commit 81f6a92, with the stage's blocks as their schematics and the drawn blocks of
`bazra` (and the stage's own `bazra_bias`) extracted. Corners are those of the amplifier.
The chain is driven from 50 ohm at -2 dBm, high range, and both supply pads are fed from
one source, each through its own pair of leads (1 nH and 0.1 ohm each way).

| figure | limit | tt | worst |
|---|---|---|---|
| chain output power, -2 dBm in | at least 16 dBm | 20.18 dBm | 15.59 dBm (ss_cold), missed |
| chain power-added efficiency, both supplies | at least 20% at tt | 24.4% | |
| the stage's DC power from 2.0 V, the larger of idle and driven | at most 350 mW at tt | 314.2 mW | |
| the stage's large-signal input return loss | at least 10 dB | | 15.76 dB (ss_hot) |
| the stage's peak VCB at 2.2 V, ff, -40 and 125 C | at most 3.5 V | | 3.276 and 3.427 V |
| the driver's Q1 VCE, cascode VCB and pair VCB in the chain, same runs | at most 1.5, 3.5 and 3.5 V | | 0.751, 2.115 and 3.033 V |
| the stage's junction rise, same runs | at most 60 K | | 10.5 K |
| the stage's peak current a stripe, same runs (printed) | | | 2.04 mA |
| chain output power, low range (printed) | | 15.06 dBm | |
| the stage's K and B1, 1 to 60 GHz, both ranges | above 1 and 0 | | 3.81 and 0.364 |
| the chain's K and B1, both ranges | above 1 and 0 | | 613 and 0.215 |
| the stage's S11, 23 to 25 GHz | at most -10 dB | -13.8 dB | -11.45 dB (ss_hot) |
| the chain's S21 at 24 GHz (printed) | | | 21.58 dB (ss_hot) to 28.90 dB |
| the stage's input and output balun loss | at most 1.5 and 1.2 dB | | 1.308 and 1.104 dB |
| line hold, +15 dBm from 50 ohm, ff, 125 C, 2.2 V | at most 1.4 | | 2.42, missed |
| the stage's loop phase margin at 1.8 and 2.2 V | at least 45 deg | | 54.5 deg (ff_cold, 2.2 V) |
| power-up settling, from the end of a 100 ns supply ramp with `iptat_ps` present from the start (a faster ramp or a reference that rises with the supply gives longer times) | at most 1000 ns | | 714 ns (ss_cold) |
| standby with `iptat_ps` at zero, 125 C, 2.2 V | at most 100 uA | | 1.35 uA |
| common-mode ring Q, supply-lead Q | at most 20 and 2 | | 2.07 and 1.06 |
| the pair's imbalance, 3 sigma of 20 samples (printed) | | -7.9 to +7.9% | |
| the pair against 240 replicas, idle | within 5% | | 4.23% (ss_cold) |

Two rows miss and stand on `signoff/pending`. The chain's output at ss_cold and ss_hot
falls short because the stage passes the driver's current, so only its load line raises
its output, and the load line that 16 dBm at ss_cold asks for (about 40.5 ohm) drives the
stage's collector-base peak past 3.5 V at ff, 125 C and 2.2 V (design notes, Stage load
line). The line-hold row compares the pair's DC current under +15 dBm with its idle
current, and a class-B stage's DC current under that drive is about twice its idle
current whatever the line does. An idle current that holds the ratio costs more than the
stage's 350 mW (design notes, Stage line hold). `make ps_hog` runs the stage alone at
+15 dBm, ff, 125 C and 2.2 V with ten fixed-seed mismatch samples, outside CI.

| subcircuit | file | ports |
|---|---|---|
| `bazra_ps_ibal` | `ip/bazra_ps_ibal.sp` | `p gnd s_p s_n` |
| `bazra_ps_core` | `ip/bazra_ps_core.sp` | `e_p e_n c_p c_n vdd gnd rfgnd i_cb line_out line_in` |
| `bazra_ps_obal` | `ip/bazra_ps_obal.sp` | `c_p c_n vdd out gnd` |
| `bazra_ps`, `bazra_ps_open` | `ip/bazra_ps.sp` | `rfin rfout vdd gnd iptat range`, and `line_out line_in` on `bazra_ps_open` |
| `bazra_chain` | `ip/bazra_chain.sp` | `rfin rfout vdd vdd_ps gnd iptat iptat_ps range` |

## Drawn blocks

The three transistor blocks are drawn from the PDK's PCells by short KLayout scripts
(`layout/bazra_bias.py`, `layout/bazra_drv.py`, `layout/bazra_cbcore.py`), and
`make layout` writes their GDS into `build/gds/`. Each block has its own configuration,
which holds it to zero DRC errors and an LVS match, checks its LEF abstract (`lef`), and
runs one row on the block alone at tt, ss_cold and ff_cold. The baluns, the coils and the
wiring between blocks stay lumped models in the top level, which also carries the
estimated inductance of the drawn tracks at 0.6 pH/um.

| block | size (LEF) | configuration | own row | limit | tt | worst |
|---|---|---|---|---|---|---|
| `bazra_bias` | 182.8 by 144.3 um | `signoff/bias.toml` | each output current against its multiple of `iptat`, both ranges, into the circuits it feeds | within 2% | 0.39% | 1.02% (ff_cold) |
| `bazra_drv` | 359.9 by 189.1 um | `signoff/drv.toml` | Q1's collector current against eight one-stripe replicas, fed through its coil and loaded by the interstage balun | within 5% | -0.04% | -0.05% (ss_cold) |
| `bazra_cbcore` | 352.9 by 102.4 um | `signoff/cbcore.toml` | idle pair current against 32 replicas, between the two balun models | within 5% | 1.95% | 2.89% (ss_cold) |

The figures come from the same whole run as the results table. In the bias block the
reference NMOS and its three sinks form one common-centroid array of 32 units, and each
PMOS mirror's units are interdigitated with its diode units, each with its series
switch beside it. In the driver Q1's two devices sit in one row with the replica between
them, Q2's two devices directly above with the cascode base capacitor beside their bases,
and the degeneration is drawn as two halves, one under each Q1 device. The core's device
row is 119 um long at an 11.35 um pitch, with the two sides' buses drawn as mirror images.
The bias loops' matched MOS are interdigitated in the driver and the core. A shorted
degeneration resistor in the driver and a shorted emitter ballast in the core are
planted as layout faults that LVS must catch. `make plot` draws `doc/*_layout.png`.

The whole sign-off run simulates each block as Magic extracts it, with one change. Magic
writes each finger of a MOS as its own device, and `make extract` combines the fingers
of each device into one instance with `ng` fingers (`layout/merge_fingers.py`), which
signoff matches against the schematic before every run. It must be run after every
change to a layout.

![drawn bias block](doc/bias_layout.png)
![drawn driver](doc/drv_layout.png)
![drawn core](doc/cbcore_layout.png)

## Views

`make touchstone` writes the amplifier's S-parameters from 1 to 60 GHz in 1 GHz steps,
both ranges at the four corners, with the three drawn blocks extracted, into
`build/touchstone/bazra_RANGE_CORNER.s2p`. The header of each file names its range, its
corner with process, supply and temperature, the commit and the extracted blocks.
`make lef` writes a LEF abstract of each drawn block into `build/lef/` from its GDS
(`layout/write_lef.py`): the block's size, each port of its subcircuit on the metal under
its label, and all other metal as obstructions. Neither GDS nor LEF is committed.

## Interface

| pin | description |
|---|---|
| `rfin` | 50 ohm single-ended RF input, DC-blocked inside |
| `rfout` | 50 ohm output from the output balun's secondary, at DC on `gnd` |
| `vdd`, `gnd` | one supply, 1.8 to 2.2 V at the pins, -40 to 125 C; both RF ports return on `gnd` |
| `iptat` | PTAT reference current into the pin, 50 uA x T / 300.15 K, into a diode-connected HV NMOS |
| `range` | static CMOS input, high for the high range; an internal pull-down selects the low range when open |

## Blocks

| subcircuit | file | ports |
|---|---|---|
| `bazra_bias` | `ip/bazra_bias.sp` | `vdd gnd iptat range i_ce i_cas i_cb` |
| `bazra_drv` | `ip/bazra_drv.sp` | `rfin out vdd gnd i_ce i_cas match base emit_ret term_ret cas_ret` |
| `bazra_ibal` | `ip/bazra_ibal.sp` | `p vdd s_p s_n gnd` |
| `bazra_cbcore` | `ip/bazra_cbcore.sp` | `e_p e_n c_p c_n vdd gnd rfgnd i_cb line_out line_in` |
| `bazra_obal` | `ip/bazra_obal.sp` | `c_p c_n vdd out gnd` |
| `bazra`, `bazra_open` | `ip/bazra.sp` | `rfin rfout vdd gnd iptat range`, and `line_out line_in` on `bazra_open` |

`bazra` is the amplifier. `bazra_open` is the same circuit with the CB bias loop open
between its line driver (`line_out`) and its base line (`line_in`), for the loop bench.
The top level carries the estimated wire loads and return inductances between blocks.
Every coil and balun is a lumped model with a Q of 10 at 24 GHz, and the base
capacitors of the CB pair return through `rfgnd` and 12 pH to `gnd`.

Note that ngspice makes every node named `gnd` the global ground, subcircuit ports
included. The benches therefore use the chip ground as the reference and put both
bond-wire leads (1 nH and 0.1 ohm each) on the side of the supply source.

## Running

The project needs ngspice 45, OpenVAF, KLayout, Magic, Netgen, the IHP SG13G2 kit under `PDK_ROOT`,
Python 3.11 and the sign-off command `signoff`, which runs the benches at every corner and holds each figure
to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands on `signoff/pending`.

| command | what it does |
|---|---|
| `make tt` | runs every bench at the typical corner and prints its figures |
| `make test` | the measurement tests, the whole sign-off run, the Touchstone files and the pending list (what CI runs) |
| `make review` | the recorded design-review runs (`review/`), outside CI |
| `make crossings` | the six crossings of `review/crossings.toml`, outside CI |
| `make layout` | draws the bias block, the driver and the core into `build/gds/` (run by `make test`) |
| `make extract` | extracts the drawn blocks into `build/extracted/` and combines their MOS fingers (run by `make test`, `make tt`, `make review` and `make crossings`) |
| `make lef` | writes a LEF abstract of each drawn block into `build/lef/` (run by `make test`) |
| `make plot` | draws the layout plots `doc/*_layout.png` |
| `make touchstone` | writes the amplifier's S-parameters from 1 to 60 GHz, both ranges at every corner, into `build/touchstone/` (run by `make test`) |
| `make model` | compiles `model/bazra_pa.va` into `build/model/` (run by `make test`) |
| `make sweep` | fits the model at every corner and runs it from -30 to +8 dBm beside the transistor points, into `build/sweep/` (`record.txt`, `curves.csv`), outside CI |
| `make vswr` | runs the load-mismatch bench into 2:1 at twelve phases, at ff_cold and at ff_cold moved to 125 C, into `build/vswr/` (`record.txt`), outside CI |
| `make ps_hog` | runs the power stage alone at +15 dBm, ff, 125 C and 2.2 V with ten fixed-seed mismatch samples to the junctions' first peak, into `build/ps_hog/` (`record.txt`), outside CI |
| `make burst` | runs two 60 ns bursts of -2 dBm 30 ns apart beside a 150 ns unbroken tone, at ff_cold moved to 125 C and 2.2 V, with the drawn blocks extracted, into `build/burst/` (`record.txt`), outside CI |
| `make datasheet` | draws the datasheet's plots and writes its tables from a whole run (`RUN`, named by `LABEL`) |

`make test` builds a virtual environment under `build/` with numpy, scipy,
scikit-rf, matplotlib and pytest. Runs land under `build/signoff/`.

A clean-clone `.ci/run` of commit 102644e on 2026-12-25 (`shared/` beside the clone, so
that the lock is compared, `CI=true`, empty HOME, `/usr/bin/time -v` around it, 8 cores),
with the three drawn blocks extracted and the power stage's configuration run after the
other four, exited 0 in 51.1 minutes of wall time and 342.8 CPU-minutes (user and
system), over the 180 CPU-minutes that a two-core machine allows. The machine was slower
that day: in the same session the same run of commit 1dab133, with the same circuits and
benches and the same figures, took 282.5 CPU-minutes and 43.0 minutes, and that of
commit fa5f902, with the layouts before their last spacing change, 315.1 CPU-minutes and
49.5 minutes; single `tran_hi` runs at tt on 1dab133 and fa5f902 took the same number
of simulator iterations within 0.3%. The same run of commit 9e59037 on 2026-12-24 took
29.7 minutes and 178.5 CPU-minutes. The clean-clone run of
commit 61469c3, without `shared/` beside it, took 170.3 CPU-minutes, and the run of
commit 0353f1a, with all five configurations side by side, 184.6. The stage's
configuration took 34.2 CPU-minutes in its own whole run.

## Open items

`signoff/pending` lists every row that is not met yet and every part that is not built,
each with its reason. CI prints it at the end of each run.
