Top of the range: followers at half density
===========================================

One of three attempts on the rows gain_high_output (50 dB at OUT 0.83 V) and
inl (0.5 mV over -200 to +200 fC), run against the present circuit. The
attempt runs the followers at half their current density, M3B and M4B
9/0.3 um in six fingers and M3A and M4A 27/0.3 um in eighteen, for a lower
saturation voltage of M3A, in lift_ota and in the baseline alike.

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
slew_up, slow                   at least 8 V/us 8.76    10.93
slew_down, slow                 at least 8 V/us 9.76    12.46
settle_up, slow                 at most 500 ns  104.7   100.0
settle_down, slow               at most 500 ns  106.7   98.2
phase_margin, slow              at least 55 deg 81.6    73.6
phase_margin_int_hold, slow     at least 45 deg 66.3    55.0
dc_gain, slow                   at least 58 dB  64.3    65.7
function, slow                  within 3%       -0.64   -0.52
gain_high_output, slow          at least 50 dB  41.6    43.9
inl, slow                       at most 0.5 mV  0.383   0.315
slew_up, fast_hot               at least 8 V/us 16.16   18.83
slew_down, fast_hot             at least 8 V/us 17.96   20.82
settle_up, fast_hot             at most 500 ns  410.9   340.7
settle_down, fast_hot           at most 500 ns  88.8    107.7
phase_margin, fast_hot          at least 55 deg 73.9    65.0
phase_margin_int_hold, fast_hot at least 45 deg 60.2    48.7
dc_gain, fast_hot               at least 58 dB  64.6    66.0
function, fast_hot              within 3%       -1.05   -0.87
gain_high_output, fast_hot      at least 50 dB  40.4    42.7
inl, fast_hot                   at most 0.5 mV  1.460   1.130
phase_margin, fast              at least 55 deg 63.5    50.3
phase_margin_int_hold, fast     at least 45 deg 47.6    34.6
power, typ                      at most 36 uW   33.98   34.61
offset_sigma, typ, 40 samples   at most 4 mV    3.10    3.23
slew_ratio_up, typ              at least 1.8    2.39    2.58
slew_ratio_down, typ            at least 1.8    2.74    2.80
baseline_current, typ           0.98 to 1.02    1.0000  1.0000
=============================== =============== ======= =======

The attempt leaves gain_high_output at 42.7 dB at worst and inl at 1.13 mV
at fast_hot, so both rows stay missed, and it takes the margins at fast
under their rows.
