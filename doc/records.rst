Records of runs outside CI
==========================

The runs below are too long for CI or read testbenches that no locked row
uses. Each is a make target. They were run on 2026-12-25 on the circuit of
the same day (tail 10.4/2 um, follower outputs 8/0.2 um, 1.5 pF reset load
and 0.32 pF load on OUT), with lift_ota extracted from its layout and the
other cells on the schematic, except the op and follower testbenches, which
probe devices and run on the schematic. The mismatch, supply-step and
crossing tables were run again, on the same day, after an NMOS capacitor
replaced the dummy on INN in lift_feedback (design notes).

Mismatch
--------

``make mismatch`` runs the typical cycle testbench on 40 fixed-seed mismatch
samples. The in-use figures are judged against OUT just before the 700 ns
sample edge, the others against OUT at 940 ns as the locked settling rows are.

===================== ======== ======== ======== ============ ======
figure                min      mean     max      row          missed
===================== ======== ======== ======== ============ ======
settle_up_ns          73.8     486.0    635.1    at most 500  23
settle_down_ns        86.7     492.4    633.8    at most 500  24
settle_up_use_ns      73.6     269.3    394.1    at most 440  0
settle_down_use_ns    85.5     269.8    392.8    at most 440  0
hold_center_mv        -9.33    0.03     7.53     -10 to 10    0
reset_step_mv         -1.42    -0.20    1.14     -10 to 10    0
bl_err_mv             -7.31    -0.11    5.44     -1.5 to 1.5  33
===================== ======== ======== ======== ============ ======

Against OUT at 940 ns, 24 of 40 parts miss 500 ns on one edge or both,
because the untrimmed offset drifts OUT through the 2 MOhm column. Before the
in-use edge none miss. BL minus VREF is the offset itself, so most parts read
more than 1.5 mV there. The row is judged without mismatch. With the DA-DB
switch that the design notes describe, the same run read a reset step of
-12.1 to 17.0 mV and a held centre of -15.5 to 18.2 mV.

Crossing
--------

``make crossings`` runs each block's shortest testbench at the crossing that
no locked corner covers (ss, 1.32 V, 0 C, passives at wcs). Every row is met
there.

========================================= ========================
figure                                    value
========================================= ========================
slew up and down                          17.4 and 15.6 V/us
phase margin, integrating                 67.3 degrees
phase margin, hold open                   49.7 degrees
phase margin, reset tracking and holding  66.4 and 62.9 degrees
DC gain at 0.6, 0.35, 0.83 and 0.88 V     73.6, 72.8, 72.7 and 71.9 dB
settling up and down                      84.7 and 84.7 ns
power                                     31.7 uW
function                                  -0.30 %
start-up                                  103.2 ns
reset step and held centre                3.24 and 3.47 mV
reset switch, sample switch at most       1.35 and 3.37 kOhm
sample pedestal difference                0.90 mV
========================================= ========================

Supply step
-----------

``make supply-step`` steps VDD by 10 mV at 500 ns of a quiet integration and
reads OUT against a steady twin just before the in-use edge. RST's
complement follows VDD, and the overlaps of the NMOS capacitor on INN carry a
little of the step into INN. With the former dummy, whose inverted gate
followed VDD, the shift was -0.415 mV at typ.

=========== ============== ==================
corner      OUT shift (mV) of the VDD step (%)
=========== ============== ==================
typ         -0.092         -0.92
fast        -0.102         -1.02
slow_cold   -0.084         -0.84
=========== ============== ==================

Current limit and follower
--------------------------

``make review`` runs the two review testbenches that no row reads.

============ ========= ============ ============ ============
bench        corner    source (uA)  sink (uA)    VSD M3A (V)
============ ========= ============ ============ ============
currentlimit typ       44.5         34.5         0.028
currentlimit slow      39.1         28.5         0.037
============ ========= ============ ============ ============

========= ========== ========= ==============
corner    gm3A R     i(M3A) /  follower pole
                     i(M1a)    (MHz)
========= ========== ========= ==============
typ       9.67       8.71      97.6
slow_cold 9.55       8.54      87.9
fast      11.39      10.18     87.8
========= ========== ========= ==============

The follower testbench holds a probed copy of lift_ota without wiring, so
its pole is that of the schematic.

Tolerance rerun
---------------

``make tolerance`` runs the typical cycle testbench as it is and again with
reltol=1e-6, chgtol=1e-18 and a 0.05 ns maximum step. The settling figures
must agree within 5 ns.

=============== ========== ========== ===========
figure          normal     tight      difference
=============== ========== ========== ===========
settle_up_ns    75.63      75.69      0.06
settle_down_ns  84.94      84.91      -0.04
fs_error_pct    -0.3624    -0.3560    0.0064
=============== ========== ========== ===========

Linearity
---------

``make linearity`` (2026-12-25) sweeps the column charge from -200 to
+200 fC in 41 steps of 10 fC at typ, slow and fast. The Verilog-A OTA, fitted
at each corner to the extracted lift_ota's block testbenches, stands in
lift_ota's place, and the other cells are simulated from their schematics.
Each 1 us cycle resets, integrates one column pulse and holds the result,
with SMP falling at the in-use edge of 700 ns. HOLD is read at 990 ns and OUT
just before the edge. The INL is the largest deviation from the least-squares
line through the 41 points, in percent of that line's span over the sweep.
Every corner completed.

====== ======= ======= =========== ========== =========== ============== =========== ========= ===========
corner INL (%) at (fC) highest (%) lowest (%) gain (V/pC) gain error (%) offset (mV) span (mV) OUT INL (%)
====== ======= ======= =========== ========== =========== ============== =========== ========= ===========
typ    0.0362  200     0.0362      -0.0171    -1.2450     -0.322         0.603       498.0     0.0045
slow   0.0750  -200    0.0224      -0.0750    -1.1303     -0.477         0.243       452.1     0.0897
fast   0.0653  200     0.0653      -0.0333    -1.3821     -0.369         1.325       552.8     0.0019
====== ======= ======= =========== ========== =========== ============== =========== ========= ===========

The gain error is taken against the simulated Cf of each corner, and the
offset is the line's HOLD at zero charge minus VREF. At typ and fast OUT is
straight within 0.005 %, so the INL of HOLD comes from lift_sample, whose
pedestal changes with the level. At slow the model's upper knee lies at
0.72 V (1.08 V less headroom_top), and OUT departs from its line by 0.090 %
at -200 fC, the top of the range. HOLD departs by 0.075 % there.

Model parameters
----------------

``make model-corners`` (2026-12-25) runs the model bench at every corner and
prints the fitted parameters with ``tools/model_table.py``, which reads each
corner's printed figures. signoff sim exits 1 because model_settle_up is
missed at fast, which the pending list holds, and every corner printed its
figures. The names are those of the model's parameters, and gm rout is its DC
gain. A figure outside its row is marked with an asterisk.

======================= ==== ============= ====== ====== ========= ====== ========
figure                  unit row           typ    slow   slow_cold fast   fast_hot
======================= ==== ============= ====== ====== ========= ====== ========
vos                     mV                 -0.091 -0.134 -0.060    -0.076 -0.262
ibias                   pA                 2.77   1.27   1.14      5.63   9.49
gm                      uS                 451.1  316.6  453.0     580.9  376.2
rout                    MOhm               6.303  5.951  8.298     18.216 3.312
gm rout                 dB                 69.08  65.50  71.50     80.49  61.91
cin                     fF                 43.76  42.57  45.09     45.28  44.46
cout                    fF                 24.55  25.28  24.63     24.18  25.00
fz                      MHz                1017.2 976.4  920.1     1024.8 998.4
fp                      MHz                101.7  97.6   92.0      102.5  99.8
f2                      MHz                84.6   81.8   75.6      83.9   83.8
isource                 uA                 45.9   41.8   39.7      49.6   45.9
isink                   uA   at least 19.8 36.0   29.7   31.7      40.9   33.1
headroom_top            mV                 319.0  363.3  303.4     636.5  340.1
headroom_bottom         mV                 216.8  318.2  5.0       550.0  318.2
vsoft                   mV                 61.0   45.8   33.0      377.7  43.7
open-loop fit error     dB                 0.711  0.716  0.627     0.724  0.529
open-loop fit error     deg                8.03   10.20  9.05      6.11   6.86
static fit error        uV                 0.75   32.85  5.23      0.49   28.45
settling error, rising  %    -15 to 15     12.1   -4.4   -3.7      28.7 * -0.8
settling error, falling %    -15 to 15     1.9    -4.0   1.0       -0.3   -4.9
======================= ==== ============= ====== ====== ========= ====== ========

fz is ten times fp at every corner, which is the bound that the fit puts on
the pair, so the pair acts as a further pole near 100 MHz with its zero a
decade above. The knees are fitted to the static transfer from 0.3 to 0.9 V
alone. At slow_cold headroom_bottom sits at its bound of 5 mV, which keeps
the knee inside the supply, because no lower knee shows within that range. At
fast the lower knee sits at its bound of 0.55 V, 50 mV below vout0, and vsoft
grows to 378 mV, so the two exponential terms bend the whole range instead of
marking knees. The static
fit still holds within 0.5 uV there.

CI time
-------

``bash .ci/run`` in a fresh clone beside the shared folder, with HOME
unwritable and the Python packages already installed, took 234 s on the 8
cores of this machine (2026-12-25). It covers netlisting, the layout build,
the model's compilation, the project's rule script (no violation), the pytest
suite (457 tests), and the whole sign-off runs of both configurations with
their planted faults. lift_ota ended SIGNOFF PASS with its layout fault
caught, and liftslew SIGNOFF OPEN, with its three faults caught and every
failing item in the pending list. In that run liftslew's rows took 147 s and
its faults 46 s.
