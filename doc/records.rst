Records of runs outside CI
==========================

The runs below are too long for CI or read testbenches that no locked row
uses. Each is a make target, and each figure is from the schematic at the
corner named. Unless a section says otherwise, they were run on 2026-12-25 on
the circuit reworked for the five corners (follower outputs 8/0.2 um, no
follower cascodes, XMS in reset, VCP from the MP3 diode, 0.17 pF on OUT).

Mismatch
--------

``make mismatch`` runs the typical cycle testbench on 40 fixed-seed mismatch
samples. The in-use figures are judged against OUT just before the 700 ns
sample edge, the others against OUT at 940 ns as the locked settling rows are.

===================== ======== ======== ======== ============ ======
figure                min      mean     max      row          missed
===================== ======== ======== ======== ============ ======
settle_up_ns          81.2     431.4    644.5    at most 500  19
settle_down_ns        77.7     431.2    643.5    at most 500  20
settle_up_use_ns      78.8     234.0    403.5    at most 440  0
settle_down_use_ns    77.0     233.0    402.5    at most 440  0
hold_center_mv        -15.48   0.87     18.24    -10 to 10    5
reset_step_mv         -12.13   0.66     16.99    -10 to 10    4
bl_err_mv             -8.75    -0.12    6.91     -1.5 to 1.5  27
===================== ======== ======== ======== ============ ======

Against OUT at 940 ns, 20 of 40 parts miss 500 ns, because the untrimmed
offset drifts OUT through the 2 MOhm column. Before the in-use edge none miss.
The reset step and the held centre spread with mismatch because XMS shorts DA
to DB in reset: the follower devices' offset then differs between reset and
integration, and the difference reaches OUT multiplied by the bitline's gain
of about 2.25. Four and five of 40 parts miss the 10 mV rows, which are judged
without mismatch. This is listed as open.

Crossing
--------

``make crossings`` runs each block's shortest testbench at the crossing that
no locked corner covers (ss, 1.32 V, 0 C, passives at wcs). Every row is met
there.

========================================= ===========
figure                                    value
========================================= ===========
slew up and down                          16.7 and 17.0 V/us
phase margin, integrating                 70.8 degrees
phase margin, hold open                   51.3 degrees
phase margin, reset tracking and holding  83.3 and 80.0 degrees
DC gain at 0.6, 0.35, 0.83 and 0.88 V     72.8, 71.6, 72.4 and 71.8 dB
settling up and down                      89.8 and 87.7 ns
power                                     27.0 uW
function                                  -0.32 %
start-up                                  116.6 ns
reset step and held centre                0.70 and 0.89 mV
reset switch, sample switch at most       1.35 and 3.37 kOhm
sample pedestal difference                0.90 mV
========================================= ===========

Supply step
-----------

``make supply-step`` steps VDD by 10 mV at 500 ns of a quiet integration and
reads OUT against a steady twin just before the in-use edge. The dummy's gate
follows VDD through its inverter, so part of the step reaches INN.

=========== ============== ==================
corner      OUT shift (mV) of the VDD step (%)
=========== ============== ==================
typ         -0.408         -4.1
fast        -0.497         -5.0
slow_cold   -0.311         -3.1
=========== ============== ==================

Current limit and follower
--------------------------

``make review`` runs the two review testbenches that no row reads.

============ ========= ============ ============ ============
bench        corner    source (uA)  sink (uA)    VSD M3A (V)
============ ========= ============ ============ ============
currentlimit typ       43.1         30.1         0.031
currentlimit slow      37.9         25.2         0.040
============ ========= ============ ============ ============

========= ========== ========= ==============
corner    gm3A R     i(M3A) /  follower pole
                     i(M1a)    (MHz)
========= ========== ========= ==============
typ       8.46       7.73      79.6
slow_cold 8.20       7.43      71.3
fast      9.99       9.06      72.0
========= ========== ========= ==============

Tolerance rerun
---------------

This run is from the first transistor-level circuit and was not repeated on
the reworked one.

``make tolerance`` runs the typical cycle testbench as it is and again with
reltol=1e-6, chgtol=1e-18 and a 0.05 ns maximum step. The settling figures must
agree within 5 ns.

=============== ========== ========== ===========
figure          normal     tight      difference
=============== ========== ========== ===========
settle_up_ns    90.95      91.02      0.07
settle_down_ns  86.37      86.53      0.16
fs_error_pct    -0.4580    -0.4575    0.0005
=============== ========== ========== ===========

The figures agree, so the decks' tolerances do not limit the settling figures.

CI time
-------

``bash .ci/run`` in a fresh clone, with the Python packages already installed,
took 39 s on the 8 cores of this machine (2026-12-25): netlisting, the pytest
suite and the whole sign-off run of every testbench at every corner.
