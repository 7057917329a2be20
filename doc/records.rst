Records of runs outside CI
==========================

The runs below are too long for CI or read benches that no locked row uses.
Each is a make target, and each figure is from the schematic at the corner
named. They were run on 2026-12-25 on the circuit of the same day (follower
devices at 0.35 um, R1 and R2 of 130 um).

Tolerance rerun
---------------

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

Cycle on the offset seeds
-------------------------

``make offset-cycles`` runs the typical cycle testbench on the 40 fixed-seed
mismatch samples that the offset row uses. The target ends in an error
because rows are missed, and the misses are the record.

==================================== =====================
figure over the 40 samples           value
==================================== =====================
settling above 500 ns (worst edge)   26 of 40 samples
settling, median and worst           536 ns and 640 ns
BL minus VREF at the sample, sigma   3.33 mV (29 above 1.5 mV)
hold_center_mv, range                2.2 to 21.7 mV (26 outside 10 mV)
reset_step_mv, range                 11.0 to 14.3 mV
fs_error_pct, range                  -0.50 to -0.42 %
==================================== =====================

With SMP falling at 950 ns, an untrimmed offset drifts OUT through the 2 MOhm
column by (BL minus VREF) / (2 MOhm x Cf), 1.9 mV/us for 3 mV, and the 0.25 mV
settling band against OUT at 940 ns is lost for most parts. The settling rows
of the specification are judged without mismatch and pass. The offset-settling
testbench (cycle_offset) moves the sample edge to 780 ns and puts +12 mV and
-12 mV at the OTA's INP gate. Its worst figure is 499.7 ns at fast, so the
integrator must be sampled by 780 ns in use. Note that at 12 mV the drift alone
uses about 496 ns of the 500 ns, so the margin of that row is only a few
nanoseconds at any amplifier speed.

Current limit and follower
--------------------------

``make review`` runs the two review testbenches that no row reads.

============ ========= ============ ============ ============
bench        corner    source (uA)  sink (uA)    VSD M3A (V)
============ ========= ============ ============ ============
currentlimit typ       39.0         39.8         0.057
currentlimit slow      33.4         34.3         0.067
============ ========= ============ ============ ============

At the peak the followers' output devices are left with about 60 mV, deep in
triode, so the fixed VCP sets the peak, as the review predicted. The slew
testbench draws only 19 to 21 uA at typ, so the limit does not bind there.

========= ========== ========= ============== =================
corner    gm3A R     i(M3A) /  follower pole  pole over
                     i(M1a)    (MHz)          crossover
========= ========== ========= ============== =================
typ       6.69       6.36      68.4           3.9
slow_cold 7.41       7.01      62.8           3.1
fast      6.52       6.21      74.8           3.8
========= ========== ========= ============== =================

The crossover is that of the integrating loop with the hold tracking (loop
testbench). The light-load crossovers of 33 to 38 MHz sit at about half the
follower pole, which is why those margins are the tightest rows.

CI time
-------

``bash .ci/run`` in a fresh clone, with the Python packages already installed,
took 39 s on the 8 cores of this machine (2026-12-25): netlisting, the pytest
suite and the whole sign-off run of every testbench at every corner.
