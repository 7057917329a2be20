Top of the range: wide output cascodes
======================================

One of three attempts on the rows gain_high_output (50 dB at OUT 0.83 V) and
inl (0.5 mV over -200 to +200 fC), run against the present circuit. The
attempt draws M5 and M6 three times as wide, 36/0.5 um in nine fingers,
for less VSD across M6 at the top of the range, in lift_ota and in the
baseline alike.

Every figure is from the project's testbenches as ``signoff sim`` wrote
their decks on 2026-12-25, rerun with plain ngspice on a copy whose lift_ota
is its schematic with estimated wire loads (the extracted core's wiring on
DA, DB, CM, FA, FB, NA, OUT and the tail), the other cells as the present
schematics: the cycle, slew, loop, openloop and inl testbenches at slow and
fast_hot, the loop testbench at fast, the baseline and cycle testbenches at
typ, and the offset testbench on the first 40 fixed-seed samples at typ on
the schematic. The present column is the circuit without the change, run the
same way.

=============================== =============== ======= =======
row                             limit           present attempt
=============================== =============== ======= =======
slew_up, slow                   at least 8 V/us 8.76    9.06
slew_down, slow                 at least 8 V/us 9.76    10.67
settle_up, slow                 at most 500 ns  104.7   101.4
settle_down, slow               at most 500 ns  106.7   101.9
phase_margin, slow              at least 55 deg 81.6    80.3
phase_margin_int_hold, slow     at least 45 deg 66.3    64.2
dc_gain, slow                   at least 58 dB  64.3    65.6
function, slow                  within 3%       -0.64   -0.70
gain_high_output, slow          at least 50 dB  41.6    39.0
inl, slow                       at most 0.5 mV  0.383   0.648
slew_up, fast_hot               at least 8 V/us 16.16   16.57
slew_down, fast_hot             at least 8 V/us 17.96   19.36
settle_up, fast_hot             at most 500 ns  410.9   459.3
settle_down, fast_hot           at most 500 ns  88.8    84.7
phase_margin, fast_hot          at least 55 deg 73.9    72.8
phase_margin_int_hold, fast_hot at least 45 deg 60.2    58.7
dc_gain, fast_hot               at least 58 dB  64.6    65.8
function, fast_hot              within 3%       -1.05   -1.20
gain_high_output, fast_hot      at least 50 dB  40.4    38.3
inl, fast_hot                   at most 0.5 mV  1.460   1.895
phase_margin, fast              at least 55 deg 63.5    61.6
phase_margin_int_hold, fast     at least 45 deg 47.6    45.1
power, typ                      at most 36 uW   33.98   34.67
offset_sigma, typ, 40 samples   at most 4 mV    3.10    3.12
slew_ratio_up, typ              at least 1.8    2.39    2.37
slew_ratio_down, typ            at least 1.8    2.74    2.77
baseline_current, typ           0.98 to 1.02    1.0000  1.0000
=============================== =============== ======= =======

The attempt leaves gain_high_output at 38.3 dB at worst and inl at 1.90 mV
at fast_hot, so both rows stay missed, and every binding row above stays
met.
