Records of runs outside CI
==========================

The runs below are too long for CI or read testbenches that no locked row
uses. Each is a make target. They were run on 2026-12-25 on the circuit of
the same day (tail 10.4/2 um, follower outputs 8/0.2 um, 1.5 pF reset load
and 0.32 pF load on OUT), with lift_ota extracted from its layout and the
other cells on the schematic, except the op and follower testbenches, which
probe devices and run on the schematic.

Mismatch
--------

``make mismatch`` runs the typical cycle testbench on 40 fixed-seed mismatch
samples. The in-use figures are judged against OUT just before the 700 ns
sample edge, the others against OUT at 940 ns as the locked settling rows are.

===================== ======== ======== ======== ============ ======
figure                min      mean     max      row          missed
===================== ======== ======== ======== ============ ======
settle_up_ns          74.5     483.8    635.5    at most 500  24
settle_down_ns        86.8     491.4    634.2    at most 500  24
settle_up_use_ns      74.4     268.2    394.5    at most 440  0
settle_down_use_ns    85.7     270.3    393.2    at most 440  0
hold_center_mv        -9.13    0.66     8.51     -10 to 10    0
reset_step_mv         -1.21    0.45     2.13     -10 to 10    0
bl_err_mv             -7.31    -0.11    5.44     -1.5 to 1.5  33
===================== ======== ======== ======== ============ ======

Against OUT at 940 ns, 25 of 40 parts miss 500 ns on one edge or both,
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
slew up and down                          16.9 and 15.5 V/us
phase margin, integrating                 68.5 degrees
phase margin, hold open                   51.3 degrees
phase margin, reset tracking and holding  66.3 and 62.9 degrees
DC gain at 0.6, 0.35, 0.83 and 0.88 V     73.6, 72.8, 72.7 and 71.9 dB
settling up and down                      85.2 and 85.0 ns
power                                     31.7 uW
function                                  -0.30 %
start-up                                  103.2 ns
reset step and held centre                0.54 and 0.77 mV
reset switch, sample switch at most       1.35 and 3.37 kOhm
sample pedestal difference                0.90 mV
========================================= ========================

Supply step
-----------

``make supply-step`` steps VDD by 10 mV at 500 ns of a quiet integration and
reads OUT against a steady twin just before the in-use edge. The dummy's gate
follows VDD through its inverter, so part of the step reaches INN.

=========== ============== ==================
corner      OUT shift (mV) of the VDD step (%)
=========== ============== ==================
typ         -0.415         -4.2
fast        -0.505         -5.0
slow_cold   -0.317         -3.2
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

CI time
-------

``bash .ci/run`` in a fresh clone, with HOME unwritable and the Python
packages already installed, took 117 s on the 8 cores of this machine
(2026-12-25): netlisting, the layout build, the pytest suite (297 tests), and
the whole sign-off runs of both configurations (lift_ota SIGNOFF PASS,
liftslew SIGNOFF OPEN with every failing item in the pending list).
