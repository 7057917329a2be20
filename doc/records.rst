Records of runs outside CI
==========================

The runs below are too long for CI or read testbenches that no locked row
uses. Each is a make target. They were run on 2026-12-25 on the circuit of
the same day (VBN, VCN and VCP held on 1, 2 and 1.5 pF of MIM, VCP from the
replica stack with MP3 1.8 um long, mirror 0.45/0.3 um with 24/1 um
cascodes, NMOS capacitor on INN), with lift_ota extracted from its layout and
the other cells on the schematic, except the op and follower testbenches,
which probe devices and run on the schematic. The estimated wire loads of VCN
and VCP were then raised by 1 fF each for the decoupling capacitors'
terminals, beside their 2 and 1.5 pF. The sign-off run, the op tables and
the follower figures below include it, and the other records do not.

Mismatch
--------

``make mismatch`` runs the typical cycle testbench on 40 fixed-seed mismatch
samples. The in-use figures are judged against OUT just before the 700 ns
sample edge, the others against OUT at 940 ns as the locked settling rows are.

===================== ======== ======== ======== ============ ======
figure                min      mean     max      row          missed
===================== ======== ======== ======== ============ ======
settle_up_ns          76.4     478.3    636.0    at most 500  25
settle_down_ns        77.1     472.7    634.2    at most 500  25
settle_up_use_ns      76.4     262.9    395.0    at most 440  0
settle_down_use_ns    76.4     263.7    393.2    at most 440  0
hold_center_mv        -9.85    -1.68    9.28     -10 to 10    0
reset_step_mv         -1.78    -0.47    1.25     -10 to 10    0
bl_err_mv             -7.44    -1.40    6.71     -1.5 to 1.5  29
===================== ======== ======== ======== ============ ======

Against OUT at 940 ns, 26 of 40 parts miss 500 ns on one edge or both,
because the untrimmed offset drifts OUT through the 2 MOhm column. Before the
in-use edge none miss. BL minus VREF is the offset itself, so most parts read
more than 1.5 mV there. The row is judged without mismatch. The held centre
spreads to 9.85 mV, within 0.2 mV of its 10 mV row, so the centre has the
least margin of the column's figures under mismatch. With the DA-DB switch
that the design notes describe, the same run read a reset step of -12.1 to
17.0 mV and a held centre of -15.5 to 18.2 mV.

Supply step
-----------

``make supply-step`` steps VDD by 10 mV at 500 ns of a quiet integration and
reads OUT against a steady twin just before the in-use edge. RST's
complement follows VDD, and the overlaps of the NMOS capacitor on INN carry a
little of the step into INN. VCN's capacitor to VDD and VCP's to VSS carry
some of the step onto the cascode gates, which OUT barely sees. With the
former dummy, whose inverted gate followed VDD, the shift was -0.415 mV at
typ.

=========== ============== ==================
corner      OUT shift (mV) of the VDD step (%)
=========== ============== ==================
typ         -0.083         -0.83
fast        -0.093         -0.93
slow_cold   -0.076         -0.76
=========== ============== ==================

Current limit and follower
--------------------------

``make review`` runs the two review testbenches that no row reads.

============ ========= ============ ============ ============
bench        corner    source (uA)  sink (uA)    VSD M3A (V)
============ ========= ============ ============ ============
currentlimit typ       53.2         41.6         0.034
currentlimit slow      45.6         31.0         0.043
============ ========= ============ ============ ============

========= ========== ========= ==============
corner    gm3A R     i(M3A) /  follower pole
                     i(M1a)    (MHz)
========= ========== ========= ==============
typ       9.92       9.03      94.9
slow_cold 9.77       8.82      85.5
fast      11.71      10.58     86.2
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
settle_up_ns    78.37      78.49      0.12
settle_down_ns  84.71      84.63      -0.08
fs_error_pct    -0.3762    -0.3729    0.0033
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
typ    0.0386  200     0.0386      -0.0174    -1.2448     -0.338         0.008       497.9     0.0028
slow   0.1044  -200    0.0319      -0.1044    -1.1297     -0.530         -3.389      451.9     0.1191
fast   0.0665  200     0.0665      -0.0326    -1.3820     -0.372         5.522       552.8     0.0033
====== ======= ======= =========== ========== =========== ============== =========== ========= ===========

The gain error is taken against the simulated Cf of each corner, and the
offset is the line's HOLD at zero charge minus VREF. At typ and fast OUT is
straight within 0.005 %, so the INL of HOLD comes from lift_sample, whose
pedestal changes with the level. At slow the model's upper knee lies at
0.68 V (1.08 V less headroom_top), and OUT departs from its line by 0.119 %
at -200 fC, the top of the range. HOLD departs by 0.104 % there. The model's
knees are fitted to the static transfer, so this figure is the model's, and
the inl testbench on transistors reads 0.46 mV (0.10 %) at slow.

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
vos                     mV                 -0.048 -0.039 -0.021    -0.051 -0.129
ibias                   pA                 2.79   1.28   1.15      5.72   9.60
gm                      uS                 461.4  322.8  462.9     597.5  385.6
rout                    MOhm               4.904  5.987  6.966     5.752  4.032
gm rout                 dB                 67.09  65.72  70.17     70.72  63.83
cin                     fF                 43.61  42.05  44.28     45.17  44.05
cout                    fF                 33.56  34.38  33.48     32.96  34.34
fz                      MHz                1306.1 1225.0 1138.6    1641.7 1322.3
fp                      MHz                130.6  122.5  113.9     164.2  132.2
f2                      MHz                95.9   101.2  86.8      80.1   107.1
isource                 uA                 54.9   49.0   47.3      60.6   54.8
isink                   uA   at least 19.8 43.0   32.0   32.8      51.6   40.3
headroom_top            mV                 327.8  401.6  322.2     152.0  386.7
headroom_bottom         mV                 311.4  402.4  270.7     209.3  401.7
vsoft                   mV                 36.7   54.1   36.7      132.5  52.4
open-loop fit error     dB                 0.712  0.978  0.811     0.584  0.824
open-loop fit error     deg                1.18   4.30   2.79      0.94   2.05
static fit error        uV                 2.59   45.45  17.49     2.23   38.59
settling error, rising  %    -15 to 15     2.7    -0.7   -6.7      -0.6   -3.0
settling error, falling %    -15 to 15     -4.8   0.2    -3.6      -0.6   -0.3
======================= ==== ============= ====== ====== ========= ====== ========

fz is ten times fp at every corner, which is the bound that the fit puts on
the pair, so the pair acts as a further pole with its zero a decade above.
The knees are fitted to the static transfer from 0.3 to 0.9 V alone, and
with the present mirror every knee lies inside its bounds. The settling
errors are within 6.7% at every corner, against 28.7% at fast before the
leakage into INN was removed.

CI time
-------

``bash .ci/run`` in a fresh clone beside the shared folder, with
PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, took 217 s on the 8
cores of this machine (2026-12-25), including the virtual environment and its
Python packages. It covers netlisting, the layout build, the model's
compilation, the project's rule script (no violation), the pytest suite (518
tests), and the whole sign-off runs of both configurations with their planted
faults. lift_ota ended SIGNOFF PASS with its layout fault caught, and liftslew
SIGNOFF OPEN, with its three faults caught and every failing item in the
pending list. In that run liftslew's rows took 133 s and its faults 35 s.
