# liftslew column integrator

liftslew is the column read-out integrator of an analog in-memory-compute
tile, on IHP SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, 0 to 85 C).
The column current flows into a 0.6 V virtual ground and is integrated on a
0.8 pF MIM capacitor, so a 4 uA step held for 50 ns moves the output by
0.25 V. A transmission gate then holds the result on 0.5 pF for the column
ADC. The amplifier is a recycling folded-cascode OTA whose current followers
use local common-mode feedback (LCMFB): two matched rppd resistors feed the
common mode of the follower drains to the shared mirror gate, so a large input
step drives the followers class AB and the output slews faster than the
quiescent current alone allows.

```
             VDD  IREF                  RST
              |    |                     |
          +---+----+---+          +------+-------+
          |  lift_bias | VBN,VCN, | lift_feedback |  Cf 0.8 pF + NMOS reset
          +------------+ VCP      +--+---------+--+
                          |          |         |
  column  BL -------------+----------+  INN    |
  (I, 2 MOhm,             |  +-------+---+     |
   1 pF)       VREF ------+--| lift_ota  |-----+---- OUT ----+
                         INP +-----------+                   |
                                                   SMP --+---+--------+
                                                         | lift_sample |-- HOLD (0.5 pF)
                                                         +-------------+
```

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up once the tools below are on PATH:

| command | what it does |
|---|---|
| `make cycle` | builds the netlists, runs the typical integration cycle, prints its figures and writes `doc/cycle_typ.png` |
| `make test` | builds the netlists and passes the measurement and schematic tests (pytest) |

Longer runs are make targets whose results are recorded in `doc/records.rst`:
`make signoff` (every testbench at every corner), `make tolerance` (the
typical cycle with ten times tighter tolerances) and `make offset-cycles` (the
typical cycle on the 40 mismatch samples).

The project needs ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`
(default `/opt/pdk`), Python 3 with numpy, scipy, pytest and matplotlib, and
the sign-off command `signoff`. Sign-off is `signoff run
signoff/liftslew.toml`, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the
project's list of figures not yet met and parts not yet built.

## Cells

| cell | contents | ports |
|---|---|---|
| lift_integrator | SPICE top with the four blocks and estimated route loads | VDD VSS IREF VREF BL RST SMP OUT HOLD |
| lift_ota | recycling folded-cascode OTA with LCMFB, NMOS input | VDD VSS INP INN OUT VBN VCN VCP |
| lift_ota_rfc | the same OTA without LCMFB, the slew baseline | as lift_ota |
| lift_bias | wide-swing cascode bias from IREF | VDD VSS IREF VBN VCN VCP |
| lift_feedback | cap_cmim Cf with its top plate on INN, NMOS reset switch | INN OUT RST VSS |
| lift_sample | transmission gate with half-size dummies, its inverter, 0.5 pF hold capacitor | VDD VSS IN SMP HOLD |
| lift_integrator_rfc | SPICE top with lift_ota_rfc | as lift_integrator |

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply |
| IREF | input | 2 uA | reference current sourced into the pin from VDD |
| VREF | input | 0.6 V | virtual-ground level, OTA gate only |
| BL | input | 0.6 V | column bitline, the integrating node |
| RST | input | CMOS, high = reset | closes the reset switch |
| SMP | input | CMOS, high = track | HOLD follows OUT, the falling edge holds |
| OUT | output | 0.35 to 0.85 V | integrator output |
| HOLD | output | 0.35 to 0.85 V | held result for the column ADC |

The leaf cells are written as hand-written SPICE sources in `xschem/src/`,
with the reason for each size beside the device. `tools/schematic.py` draws
them as the xschem schematics and symbols in `xschem/` (generated, and marked
so), adding the estimated wire loads of 1 fF per device terminal (at least
2 fF per net). `make` netlists the schematics through xschem into `build/spice/`
and checks that each netlist matches its source. The tops in `spice/` are
hand-written and add 5 to 10 fF on each top-level net.

## Timing

| phase | time in each 1 us cycle |
|---|---|
| RST high (reset) | 0 to 250 ns |
| integration | 250 to 1000 ns |
| column step, half-amplitude points | 260 to 310 ns |
| SMP high (track) | 150 to 950 ns |
| HOLD read | 990 ns |

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | the review findings, their fixes and the test or run that covers each |
| `doc/design_notes.rst` | failures met in the design, with cause and fix |
| `doc/records.rst` | results of the runs too long for CI |
