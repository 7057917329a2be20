Records of runs outside CI
==========================

The runs below are too long for CI or read testbenches that no locked row
uses. Each is a make target. They were run on 2026-12-25 on the reworked
column (followers of one 1.5/0.3 um unit, three for M3B and nine for M3A,
input halves 4.5/1.35 um, mirror 3/1.35 um with 24/1 um cascodes, R1 and R2
90 um long, lift_bias with VBN and VBP, lift_cascode with VCN on 1.7 pF to
VSS, VCP on 1.1 pF to VDD and its start-up aid), with lift_ota extracted from
its layout and the other cells on the schematic, except the op and follower
testbenches, which probe devices and run on the schematic.

Mismatch
--------

``make mismatch`` runs the typical cycle testbench on 40 fixed-seed mismatch
samples. The in-use figures are judged against OUT just before the 700 ns
sample edge, the others against OUT at 940 ns as the locked settling rows are.

===================== ======== ======== ======== ============ ======
figure                min      mean     max      row          missed
===================== ======== ======== ======== ============ ======
settle_up_ns          84.2     439.6    626.4    at most 500  22
settle_down_ns        85.8     435.4    628.5    at most 500  22
settle_up_use_ns      81.7     243.0    385.4    at most 440  0
settle_down_use_ns    85.3     240.2    387.5    at most 440  0
hold_center_mv        -8.19    -0.58    8.82     -10 to 10    0
reset_step_mv         -1.51    -0.29    1.13     -10 to 10    0
bl_err_mv             -6.23    -0.58    6.50     -1.5 to 1.5  27
===================== ======== ======== ======== ============ ======

Against OUT at 940 ns, 23 of 40 parts miss 500 ns on one edge or both,
because the untrimmed offset drifts OUT through the 2 MOhm column. Before the
in-use edge none miss. BL minus VREF is the offset itself, so most parts read
more than 1.5 mV there. The row is judged without mismatch. The held centre
spreads to 8.8 mV against its 10 mV row.

Supply step
-----------

``make supply-step`` steps VDD by 10 mV at 500 ns of a quiet integration and
reads OUT and each bias line against a steady twin just before the in-use
edge. VBN and VCN are read against VSS, VCP and VBP against VDD, which is the
rail that their devices are referred to, so the figures are what the lines'
devices see. The rows hold each line within 1 mV at every corner in CI.

=========== ============== ========= ========= ========= =========
corner      OUT shift (mV) VBN (mV)  VCN (mV)  VCP (mV)  VBP (mV)
=========== ============== ========= ========= ========= =========
typ         -0.115         0.032     0.330     -0.384    -0.263
fast        -0.127         0.029     0.327     -0.410    -0.233
slow_cold   -0.105         0.030     0.329     -0.374    -0.291
=========== ============== ========= ========= ========= =========

Offset on 200 samples
---------------------

``make mismatch-offset`` runs the offset testbench on 200 fixed-seed
mismatch samples at typ and bounds sigma from above with the chi-square
distribution.

====================== ==========
figure                 value
====================== ==========
samples                200
mean                   -0.286 mV
sigma                  3.225 mV
95% upper bound        3.516 mV
row                    at most 4 mV
====================== ==========

Crossings
---------

``make crossings`` runs each block's shortest testbench at ss, 1.32 V, 0 C
with the passives at wcs, and the cycle, droop and inl testbenches at the
leakage corner, ff, 1.32 V, 85 C with the passives at bcs. No locked corner
covers either. ``tools/crossing_summary.py`` prints the figures of each
testbench and fails on one that did not run. signoff sim judges every row
there, the power row too, so the summary decides.

============================ ============== ============
figure                       ss, 1.32 V,    ff, 1.32 V,
                             0 C            85 C
============================ ============== ============
gain at 0.6 V (dB)           71.6
gain at 0.83 V (dB)          71.2
margins, integrating (deg)   67.5, 50.7
slew up, down (V/us)         17.3, 17.6
reset switch R_on (kOhm)     1.35
sample pedestal diff (mV)    0.90
start-up, aid release (ns)   268, 475
power (uW)                   35.7           40.7
settle up, down (ns)         84.9, 85.5     102.4, 93.0
held centre (mV)             3.46           5.34
BL - VREF (mV)               -0.12          -0.51
current into INN (pA)                       -8.6
droop, mid, top (uV/us)                     -259, -299
INL (mV)                                    0.164
============================ ============== ============

The margins are with the hold tracking and with it open. The DA pole stands
at 1.78 times the hold-open crossover at ss, 1.32 V, 0 C. Every testbench ran
at both crossings, and no row of the column is missed there apart from
da_pole_ratio, which is listed, and the power, whose row holds at typ only.

Current limit and follower
--------------------------

``make review`` runs the two review testbenches that no row reads.

============ ========= ============ ============ ============
bench        corner    source (uA)  sink (uA)    VSD M3A (V)
============ ========= ============ ============ ============
currentlimit typ       52.1         50.0         0.037
currentlimit slow      43.4         41.8         0.043
============ ========= ============ ============ ============

========= ========== ========= ==============
corner    gm3A R     i(M3A) /  follower pole
                     i(M1a)    (MHz)
========= ========== ========= ==============
typ       7.39       6.84      79.1
slow_cold 8.06       7.36      72.3
fast      8.87       8.14      71.2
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
settle_up_ns    86.96      86.92      -0.05
settle_down_ns  88.40      88.40      -0.00
fs_error_pct    -0.3633    -0.3594    0.0039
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
typ    0.0376  200     0.0376      -0.0176    -1.2448     -0.335         -0.049      497.9     0.0047
slow   0.0839  -200    0.0253      -0.0839    -1.1299     -0.506         -3.494      452.0     0.0987
fast   0.0666  200     0.0666      -0.0322    -1.3821     -0.366         5.494       552.8     0.0034
====== ======= ======= =========== ========== =========== ============== =========== ========= ===========

The gain error is taken against the simulated Cf of each corner, and the
offset is the line's HOLD at zero charge minus VREF. At typ and fast OUT is
straight within 0.005%, so the INL of HOLD comes from lift_sample, whose
pedestal changes with the level. At slow the model's upper knee bends OUT by
0.099% at -200 fC, the top of the range. The model's knees are fitted to the
static transfer, so this figure is the model's, and the inl testbench on
transistors reads 0.43 mV (0.09%) at slow.

Model parameters
----------------

``make model-corners`` (2026-12-25) runs the model bench at every corner and
prints the fitted parameters with ``tools/model_table.py``, which reads each
corner's printed figures. Every corner printed its figures and every model
row is met. The names are those of the model's parameters, and gm rout is the
product of the fitted gm and rout. A figure outside its row is marked with an
asterisk.

======================= ==== ============= ====== ====== ========= ====== ========
figure                  unit row           typ    slow   slow_cold fast   fast_hot
======================= ==== ============= ====== ====== ========= ====== ========
vos                     mV                 -0.094 -0.140 -0.070    -0.077 -0.377
ibias                   pA                 2.57   1.17   1.07      5.13   9.10
gm                      uS                 425.6  289.6  466.2     557.6  316.6
rout                    MOhm               6.677  8.176  6.428     7.260  9.214
gm rout                 dB                 69.07  67.49  69.53     72.14  69.30
cin                     fF                 57.06  55.24  58.62     58.28  57.36
cout                    fF                 32.61  33.63  33.05     32.21  34.96
fz                      MHz                1013.1 965.1  984.6     1048.3 920.8
fp                      MHz                101.3  96.5   98.5      104.8  118.7
f2                      MHz                81.3   79.4   76.6      76.8   55.4
isource                 uA                 53.7   46.0   43.8      62.8   54.6
isink                   uA   at least 19.8 51.8   43.4   42.1      61.1   52.7
headroom_top            mV                 334.0  396.9  300.3     295.2  430.0
headroom_bottom         mV                 299.3  389.6  5.0       261.4  428.9
vsoft                   mV                 41.5   52.3   34.4      66.1   56.9
open-loop fit error     dB                 0.754  0.660  0.713     0.694  0.110
open-loop fit error     deg                5.42   7.79   4.73      3.10   1.04
static fit error        uV                 3.11   36.66  6.94      1.47   48.69
settling error, rising  %    -15 to 15     -11.5  -0.4   -2.6      -0.0   2.1
settling error, falling %    -15 to 15     -0.4   -1.7   -0.6      -1.0   10.9
======================= ==== ============= ====== ====== ========= ====== ========

fz is ten times fp at every corner, which is the bound that the fit puts on
the pair, so the pair acts as a further pole with its zero a decade above.
headroom_bottom sits at its bound of 5 mV at slow_cold. The settling errors
are within 11.5% at every corner. Both points belong to the model's repair,
which is listed (model_slew, model_bench).

CI time
-------

``bash .ci/run`` in a fresh clone beside the shared folder, with
PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, took 431 s on the 8
cores of this machine (2026-12-25), including the virtual environment and its
Python packages. It covers netlisting, the layout build, the model's
compilation, the project's rule script (no violation), the pytest suite (562
tests), and the whole sign-off runs of both configurations with their planted
faults. lift_ota ended SIGNOFF PASS with its layout fault caught, and liftslew
SIGNOFF OPEN, with its five faults caught and every failing row (inl,
gain_high_output, da_pole_ratio) in the pending list. In that run liftslew's
rows took 259 s and its faults 98 s.

An earlier run of the same day took 412 s and ended SIGNOFF FAIL, because
three of the five fault patches still carried the old device table and did
not apply. The README's and datasheet's figures come from that run's rows,
which the later commits left untouched.
