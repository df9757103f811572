# Bazra

Bazra is a 24 GHz two-stage SiGe HBT power amplifier driver on IHP SG13G2, for the
transmitter of an automotive short-range radar. A cascode driver (a common-emitter
npn13G2 under a common-base device) feeds an interstage balun, whose centre-tapped
secondary drives the emitters of a differential common-base output pair. The pair's
collectors feed an output balun into the 50 ohm output. A PTAT reference current,
scaled by a range-switched mirror network, sets every stage current, so that each
stage's transconductance holds over temperature. The common-base pair is used for its
isolation and because its swing is bounded by collector-base breakdown rather than
collector-emitter breakdown (Cryogenic operation of a 24 GHz MMIC SiGe HBT medium power
amplifier, section 2).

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

RESULTS_TABLE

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
| `bazra_drv` | `ip/bazra_drv.sp` | `rfin out vdd gnd i_ce i_cas` |
| `bazra_ibal` | `ip/bazra_ibal.sp` | `p vdd s_p s_n gnd` |
| `bazra_cbcore` | `ip/bazra_cbcore.sp` | `e_p e_n c_p c_n vdd gnd rfgnd i_cb line_out line_in` |
| `bazra_obal` | `ip/bazra_obal.sp` | `c_p c_n vdd out gnd` |
| `bazra`, `bazra_open` | `ip/bazra.sp` | `rfin rfout vdd gnd iptat range`, and `line_out line_in` on `bazra_open` |

`bazra` is the amplifier. `bazra_open` is the same circuit with the CB bias loop open
between its line driver (`line_out`) and its base line (`line_in`), for the loop bench.
The top level carries the estimated wire loads and return inductances between blocks.
Every coil and balun is a lumped model with a Q of 10 at 24 GHz, and the base
capacitors of the CB pair return through `rfgnd` and 5 pH to `gnd`.

Note that ngspice makes every node named `gnd` the global ground, subcircuit ports
included. The benches therefore use the chip ground as the reference and put both
bond-wire leads (1 nH and 0.1 ohm each) on the side of the supply source.

## Running

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 and the
sign-off command `signoff`, which runs the benches at every corner and holds each figure
to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands on `signoff/pending`.

| command | what it does |
|---|---|
| `make tt` | runs every bench at the typical corner and prints its figures |
| `make test` | the measurement tests, the whole sign-off run, and the pending list (what CI runs) |
| `make review` | the recorded design-review runs (`review/`), outside CI |

`make test` builds a virtual environment under `build/` with numpy, scipy,
scikit-rf, matplotlib and pytest. Runs land under `build/signoff/`.

## Open items

`signoff/pending` lists every row that is not met yet and every part that is not built,
each with its reason. CI prints it at the end of each run.
