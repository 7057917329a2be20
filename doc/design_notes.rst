Design notes
============

Each entry is a failure met while the first transistor-level integrator was
brought up, with its cause and the change that removed it. Figures of the
present circuit are from ``signoff sim`` runs of the named testbench on the
schematic. Figures of earlier sizes are from plain ngspice design runs, whose
decks were not kept.

Tail gate left floating
-----------------------

The first netlist of lift_bias drove nothing onto VBN, so the OTA tail current
was undefined. The reference diode now reaches VBN through a 20 um rppd (XRF),
which also filters the tail gate.

Cascode bias without headroom
-----------------------------

A single diode-connected PMOS on VCP was too weak to set the cascode gates with
room for the mirrors below them. VCP now comes from a stacked replica (XMP3B
under XMP3T) of the follower and cascode stack, so the cascodes track the
mirrors over process and supply.

Tail current above its budget
-----------------------------

The 10 MOhm in parallel with the IREF source adds about 0.08 uA (4%), and the
tail's larger drain voltage adds more, so each input half carries 2.17 uA at
typ (follower testbench) and the tail near 8.7 uA instead of 8 uA. The power
budget holds (cycle power 26.5 uW at typ against 36 uW), and both amplifiers
share the error, so the baseline comparison stays fair. Nothing was changed.

DC gain short of 58 dB
----------------------

With 0.5 um NMOS cascodes (M9, M10) the gain fell short of 58 dB, because the
cascodes' drain-induced barrier lowering set the output resistance. They are
now 2 um long, which gives 64.0 dB at typ and 60.8 dB at slow (openloop).

Mirror pole near the crossover
------------------------------

A 16/1 um mirror (M7, M8) put the NA pole close enough to the crossover to cost
phase margin. The mirror is now 8/0.5 um, with its cascodes keeping the gain.

Input pair sizing
-----------------

Inputs of 2/2 um met every phase margin but left the slow corner at
6.1 V/us falling, and 4/1 um gave 16.7 V/us at typ but light-load margins of
43 to 48 degrees. The 3/1.35 um pair is the compromise, and with the
followers below it gives 9.2 V/us at slow and 15.7 V/us at typ (rising).

Loop gain read as unstable
--------------------------

The first loop run started at 1 kHz and the margin routine refused the curve,
because the 2 MOhm column makes the feedback factor rise with frequency below
about 50 kHz and the loop gain starts near +90 degrees. The sweep now starts at
100 kHz, well below the dominant pole's effect on the crossover.

Noise figure missing
--------------------

``meas`` does not work on a noise analysis in ngspice, so the first noise
testbench printed nothing. The spectrum is now written out and interpolated at
1 MHz by the post script.

Reset step read as zero
-----------------------

The first reset-step figure compared OUT 1 ns before and 9 ns after RST fell and
read 0.2 mV, while the held results were centred 12.7 mV high. The loop needs
tens of nanoseconds to turn the switch's charge on INN into an output step, and
the column step starts 10 ns after the edge. A quiet fourth cycle now carries
the figure, read 450 ns after the edge.

Bitline error read on the sample edge
-------------------------------------

BL minus VREF was first read at 950 ns, in the middle of the SMP falling edge,
and showed the edge's 2.5 mV kick instead of the integrator's error. It is now
read at 949 ns, just before the edge (-0.40 mV at typ).

Operating point with a floating hold capacitor
----------------------------------------------

With SMP low at the start, HOLD floats at the operating point, and with
reltol=1e-5 the cycle, slew, baseline and offset-settling testbenches found
no operating point by gmin or source stepping at some corners. ngspice then
fell back to its transient operating point. SMP now starts high and falls at
the usual edge, so HOLD is driven from the start, and every operating point
converges by gmin stepping. The judged figures moved by 0.02 V/us or less.

Tight tolerances on every testbench
-----------------------------------

Setting reltol=1e-5 and chgtol=1e-17 for all testbenches in the sign-off
configuration stopped the loop testbench at slow_cold, where neither the
operating point nor its transient fallback converged. Its hold-open states
leave HOLD floating by design, as the transient testbenches did before SMP
started high, and with every state tracking the same operating point
converges. The tight tolerances are now set only in the decks that resolve
sub-millivolt figures (cycle, offset-settling cycle, slew, baseline and
pedestal).

Light-load margins and the slew ratio
-------------------------------------

With followers of 8/0.5 um (M3B) and 24/0.5 um (M3A) and R1, R2 of 80 um, the
rising slew ratio was 1.70 and the margins with the hold open fell to 44.1
(integrating) and 41.4 degrees (reset) at slow_cold. The R1 C_DA pole sat too
close to the light-load crossover, and a larger R to raise the ratio only
moved it closer. The followers are now 2/0.35 um and 6/0.35 um (K stays 3 in
both amplifiers), which cuts the gate capacitance on DA and DB, and R1 and R2
are 130 um long. The ratio is 1.88 rising and 2.62 falling at typ, and the
worst light-load margin is 48.9 degrees at slow_cold. Seventeen sizings were
tried on the way, among them L of 0.25 and 0.18 um (higher offset, 3.4 to
3.8 mV) and narrower follower cascodes (a faster baseline, ratio 1.66).

Gain at the top of the swing
----------------------------

The smaller followers need more headroom, and at slow (1.08 V) with OUT at
0.83 V M6 is left with about 80 mV, so the gain there is 48.3 dB against the
50 dB budget. This is still open. A higher VCP gives M6 its headroom back
(P-stack replica length 0.4 um: 50.7 dB) but squeezes M3A at the slew peak and
drops the rising ratio to 1.72. Lengths of 0.45 and 0.5 um give 50.3 dB with a
ratio of 1.76, and 49.9 dB with 1.79. The specification's ratio row takes
precedence over the budget.

Reset pedestal above 10 mV
--------------------------

The reset switch leaves 6.1 mV (slow_cold) to 21.4 mV (fast) on OUT when RST
falls, against a 10 mV budget, and the held results carry the same shift. This
is still open. The switch charge is bounded by its length and on-resistance
(W L Cox Vov with R_on below 5 kOhm at slow_cold and L of at least 1 um), and
about half of it reaches INN on a 1 ns edge. Three changes were tried:

===================================== ============ ============ ==============
reset switch                          typ (mV)     fast (mV)    R_on slow_cold
===================================== ============ ============ ==============
5/1 um, the present switch            12.7         21.4         4.89 kOhm
5/1 um with a 20 kOhm gate resistor   13.0         22.1         not run
5/1 um with a 52 kOhm gate resistor   13.2         22.6         not run
2.5/1 um                              6.1          10.3         11.5 kOhm
===================================== ============ ============ ==============

A slower gate edge does not return the charge through the loop, because the
column step starts 10 ns after RST falls. Halving the width halves the step
but still misses at fast and more than doubles R_on. The usual cure is a
half-size dummy on INN driven by the complement of RST, and lift_feedback has
neither that complement nor VDD among its ports, so the cure is a change of
the block's ports.
