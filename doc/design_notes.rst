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

Rework for the five corners
===========================

The entries below are failures met while the first cut was brought to the five
locked corners. Figures are from ``signoff sim`` design runs of the named
testbench on the schematic, on copies of the project that were not kept, and
the final figures from ``signoff run signoff/liftslew.toml`` of 2026-12-25.

Reset charge on the integrating node
------------------------------------

The reset switch's channel charge left 12.7 mV on OUT at typ and 21.4 mV at
fast (reset_step). lift_feedback now holds a half-size NMOS dummy (2.5/1 um)
on INN, driven by RST's complement from an inverter of its own, so it gains a
VDD port. The inverter's delay opens the switch before the dummy turns on.
The step is now 0.5 mV at typ and 1.0 mV at fast. The dummy leaked into INN
and was later replaced (see Leakage into the integrating node).

Slew at slow with the low rppd corner
-------------------------------------

With rppd at bcs the first cut slewed 7.8 V/us rising and 6.5 V/us falling
at slow, under the 8 V/us of the specification. More tail current alone (10
instead of 8 um of tail width) gave 9.9 and 8.7 V/us but took the hold-open
margins at fast to 43.3 and 39.6 degrees. The class-AB peak, not Gm, set the
slew: the fixed VCP from the triode replica left M3A about 60 mV at the peak.
VCP now comes from a long diode (MP3), which leaves M3A 0.17 V at rest (typ),
the follower cascodes M3C and M4C are gone, so M3B and M4B saturate as
diodes through R1 and R2, and the tail carried 10.8 uA. The slow corner then
slewed 8.7 V/us rising and 11.9 V/us falling (see below for the final sizes).

Reset margins at fast
---------------------

In reset the feedback factor is one, so the crossover is about twice that of
integration, and with the hold open the margin was 43.7 degrees at fast. An
NMOS across DA and DB (1/1 um, gate RST) first cured it by halving Gm in
reset (79 degrees or more). On 40 mismatch samples it then spread the reset
step from -12.1 to 17.0 mV and the held centre from -15.5 to 18.2 mV (4 and 5
parts outside 10 mV, make mismatch), because the followers' mismatch reaches
the input differently with DA and DB shorted, and that difference of offset
between reset and integration lands on OUT. The switch is gone. A 1.5 pF MIM
(CR) is now switched onto OUT by an NMOS (MC, 4/0.5 um) while RST is high,
which lowers the reset crossovers without touching the OTA. Its channel
charge goes to OUT, where the loop absorbs it, and not to INN.

Hold-open margin at fast
------------------------

Once M3A left triode and the tail grew, the integrating margin with the hold
open fell to 32.6 degrees at fast. The DA pole (R1 with M3A's gate, about
55 MHz) and the large output cascodes (32/0.5 and 32/2 um) sat near the
45 MHz crossover. Each of these raised the margin: M3A and M4A at 0.2 um
(8/0.2 um) instead of 0.35 um, M5 and M6 at 12/0.5 um, M9 and M10 at 8/1 um,
and a MIM load on OUT in lift_feedback (39 to 47.6 degrees at fast in steps,
with 0.17 pF). On the extracted core the margin fell to 43.4 degrees, because
DA and DB then carried about 15 fF of wiring, and the load went to 0.26 pF (46.8
degrees, slew_up at slow 8.40 V/us). To reach 9.5 V/us at slow the tail then
went to 10.4 um (32.8 uW at typ) and the mirror
cascodes to 12/1.5 um, which keeps the gain at fast_hot above 58 dB. With
the layout redrawn for short DA and DB tracks (6.5 fF instead of 15 fF), the
load is 0.32 pF: 47.0 degrees at fast and 9.51 V/us at slow.

Offset with short followers
---------------------------

With M3B and M4B at 0.2 um the offset sigma rose to 3.98 mV (40 seeds),
because their threshold mismatch reaches the input almost one to one. They are
now 3.6/0.5 um (1.8 um2), with the width chosen so that M3A still carries about
three times their current, and the sigma is 3.26 mV.

Settling at fast_hot with a low VCP
-----------------------------------

A VCP diode 3 um long gave the best slew but left M6 in deep triode at the
full-scale top. At fast_hot (OUT 0.878 V at 1.08 V) BL minus VREF reached
-2.13 mV and the drift through the 2 MOhm column took settle_up to 520 ns. The
diode is now 1.6 um long: settle_up is 432.5 ns and BL minus VREF -1.36 mV
there.

Gain at OUT 0.83 V (out of reach)
---------------------------------

The project's row asks for 50 dB at OUT 0.83 V. At 1.08 V, M3A and M6 share
0.25 V there. The model's saturation voltages at fast_hot are 0.165 V for M3A,
whose overdrive is set by the follower mirror (VSG of M3B), and 0.15 V for M6
(op testbench, schematic), so the two need 0.345 V with M3A saturated by
30 mV. Sweeps of an ideal VCP on lift_ota with lift_bias at OUT 0.83 V
(plain ngspice runs, decks not kept) found the gain highest with M6 at the
edge of saturation and M3A 40 to 80 mV inside triode: 48.3 dB at fast_hot
and 51.2 dB at slow with M6 at 12/0.5 um, 53.1 dB at fast_hot with 36/0.5 um.
With M3A saturated by 30 mV or more at rest, the best is about 38.5 dB
(12/0.5 um) and 40.6 dB (36/0.5 um) at fast_hot. The row and the saturation
budget therefore exclude each other at fast_hot with the present followers.

VCP now comes from a replica stack, so M3A's margin at rest no longer falls
at fast_hot. MP3 (0.5/1.8 um, gate on VCP) sits in triode, and its VSD
follows M3A's saturation voltage over the corners. MP5 (2.7/0.5 um) is a
diode at M6's current density, with its source near M6's, so VCP lies one
VSG(M6) below MP3's drain. MP4 and MP6 copy the stack into the VCN diode.
The diode that VCP came from (MP3, 0.5/1.6 um) gave M3A 10 mV at fast_hot.

The attempts below changed the VCP diode's length and then the replica's
triode length. Gains are from the openloop testbench (gain_hi_db), slew from
the slew testbench at slow and power from the cycle testbench at typ, all
with lift_ota extracted. Margins are from the op testbench (schematic).

==================== ======== ======== ======== ========= ======== =========
VCP source           gain at  gain at  M3A at   slew at   pm hold  power at
                     0.83 V,  0.83 V,  rest,    slow, up  open,    typ (uW)
                     slow     fast_hot fast_hot (V/us)    fast
==================== ======== ======== ======== ========= ======== =========
diode, L 2 um        39.7 dB                    8.59
diode, L 1.5 um      43.3 dB                    7.89
diode, L 1.75 um     40.3 dB                    8.79
diode, L 1.6 um      42.6 dB  42.5 dB  10 mV    9.51      46.2     32.5
replica, MP3 1.8 um  40.1 dB  40.0 dB  35 mV    10.03     45.2
replica, MP3 1.9 um  39.6 dB  39.5 dB  41 mV    10.14     44.96    33.1
as above, 1.9 um     39.5 dB  39.4 dB  41 mV    10.09     50.7     33.1
as above, 1.8 um     40.0 dB  39.9 dB  35 mV    9.98      50.9     33.0
==================== ======== ======== ======== ========= ======== =========

The last two rows carry the decoupled bias lines and the mirror of the next
entry, and the last is the circuit as it stands (``signoff run
signoff/liftslew.toml`` of 2026-12-25).

The first three rows were run with earlier output cascodes (see the notes
above). With MP3 1.8 um long the operating point of the loop testbench at
slow_cold first did not converge, so the stack was made 1.9 um long. That
kept M3A 41 mV saturated at fast_hot but left the INL at slow at 0.515 mV,
over its 0.5 mV row. With the loop testbench's start guess on the bias lines
(see "Loop operating point at slow_cold" below) the 1.8 um stack converges at
every corner, and it is kept: the INL at slow is 0.460 mV and M3A keeps 35 mV
at fast_hot. M3A, M4A, M5, M6, MP5 and MP6 keep 35 mV or more at every corner,
while MP3 and MP4 sit 50 to 69 mV inside triode by design. The hold-open
margin at fast, which the replica alone took under its 45 degree row, is
50.9 degrees with the decoupled lines and the new mirror. The power at typ is
33.0 uW, at the plan's 33 uW budget, because M3A's larger VSD raises the
output branch current.

The DC gain at 0.6 V (61.1 dB worst, fast_hot) is met.

Mirror and its cascodes at fast_hot
-----------------------------------

The NMOS mirror M7, M8 and its cascodes M9, M10 share VGS(M7), which must
hold the saturation voltages of M7 and M9 and both margins, so VGS(M7) minus
the two VDSAT must reach 60 mV whatever VCN does. VCN only splits that sum
between M7 and M9. At ff and 85 C a long NMOS has a threshold of only 0.15 V
and the branch carries 7.1 uA against 4.9 uA at typ, and with the 3/1.5 um
mirror and 12/1.5 um cascodes the sum was -36 mV there. M7, M8 and M9 sat 13
to 23 mV inside triode at rest. A 2/2 um mirror raised VGS(M7) but its own
VDSAT more, and M7 went to -68 mV at fast_hot.

The sum was read from the op testbench on the schematic at the five corners,
with the sizes edited in the netlist (runs not kept). It is given below in mV
for the mirror sizes that were tried, with 24/1 um cascodes unless named.

======================== ===== ===== ========= ===== ========
M7 and M8 (um)           typ   slow  slow_cold fast  fast_hot
======================== ===== ===== ========= ===== ========
3/1.5, cascodes 12/1.5   68    40    135       61    -36
3/1.5                    77    51    140       68    -23
9/1.5                    29    -7    97        26    -86
2/2                      101   81    159       90    10
1/4                      162   159   203       145   107
0.5/0.35                 179   178   260       149   64
0.45/0.3 (kept)          193   194   275       161   75
======================== ===== ===== ========= ===== ========

A wider mirror runs in weaker inversion, where VGS falls and VDSAT does not,
so the sum falls. A narrow mirror in strong inversion raises VGS over VDSAT
by the threshold, and a short one raises the threshold itself, which this
PDK's NMOS does below about 1 um. The 1/4 um mirror met the budget but
needs far more gate drive at the class-AB peak, which NA cannot give. The
mirror is now 0.45/0.3 um, the cascodes 24/1 um for a low VDSAT and room at
the falling peak, and the VCN diode 6 um long, so M7 keeps 38 mV and M9 37 mV
at fast_hot and every device of the mirror keeps 37 mV or more at every
corner (operating-point table).

The small mirror costs little offset, because Gm is large: the offset sigma
went from 3.40 to 3.44 mV over 40 samples (offset testbench, lift_ota
extracted). Its gate drive at the falling peak costs slew at slow, which fell
from 11.96 to 10.32 V/us (slew testbench, lift_ota extracted), still above
the binding 8 V/us and under the 12 V/us stretch row, as before. The gain at
OUT 0.35 V fell from 63.1 to 55.0 dB at slow and from 59.3 to 52.7 dB at
fast_hot (openloop testbench), above the 50 dB row. In the largesignal
testbench the falling ratio rose from 1.28 to 1.63, and with the
3/1.5 um mirror kept beside the wide cascodes and a higher VCN it reached 1.87
at typ (schematic) while M9 sat inside triode at slow, fast and fast_hot. The
saturation budget is the plan's and the large-signal ratio a stretch row, so
the budget won.

Model settling at fast, rising
------------------------------

The Verilog-A model must settle within 15% of the transistors at every
corner. With the half-size dummy on INN it did so falling at every corner
and rising at four of them, but rising at fast it read 28.7% (106.0 ns
against 82.3 ns). Every figure below
is from the model testbench at fast on the extracted lift_ota (``signoff sim
signoff/liftslew.toml model``) and from plain ngspice reruns of its decks
with changed model cards, whose decks were not kept.

The two waveforms differ by less than 7 uV on OUT from 100 ns after the start
of integration, which is 0.003% of the step. The figure is ill-conditioned
there, because OUT drifts by 0.42 mV/us after the charge and the drift brings
it to 0.245 mV from its value at 940 ns just as the last ring of the loop
dies. About a quarter of that drift is the offset through the 2 MOhm column
and the input's gate leakage. The rest is the gate tunnelling of the
half-size dummy, whose gate sat at VDD over a channel tied to BL (233 pA at
fast). The reset switch itself, with its gate low, carried only 1.5 pA. The
transistors' ring peaks at 0.248 mV (2 uV inside the 0.25 mV band) and the
model's at 0.254 mV, so the last exit moves by 24 ns. The transistors' own
figure was rerun with ten times tighter tolerances and moved by 0.04 ns, so it
is not numerical.

=================================================== ================
attempt                                             settle_up error
=================================================== ================
pair and second pole fitted on 0.5 and 2 pF loads   +32.3%
input bias current added (5.6 pA of gate leakage)   +28.7%
pair pole and second pole moved by output current   +30.0%
third pole, fit bands of 60 to 250 MHz              +28.3 to +30.5%
load of the integrator in the fit                   +28.6 to +28.8%
=================================================== ================

The input bias current fixed a real error. The input pair's gate leakage
drifts OUT by 8 uV/us at fast, and the model now carries it (``ibias``). The
other attempts did not help, and they were not kept.

Most of the remaining difference comes from the cascode bias, which the
model does not load. The output step kicks VCN by 17 mV during the charge and
by -25 mV after it, and VCN recovers with a time constant near 7 ns, which
shapes the last ring of the transistors' output. With 2 pF of decoupling on
VCN the transistors' ring follows the model's within 25 uV from 85 ns on, and
their figure becomes 104.3 ns, 1.6% from the model. The figure is bimodal,
though. With 0.2, 0.5 or 1 pF on VCN, or 2 pF on VCN and 1 pF on VCP, it
stays between 83.3 and 83.6 ns. A few microvolts decide on which side of the
band the ring ends, and no fit can hold the model within 15% of a figure that
jumps by 25% for such a change. The decoupling was not kept, because it did
not make the figure robust. These runs were plain ngspice reruns of the
cycle deck at fast with the route capacitor on VCN enlarged.

The miss went away with the leakage. Once the dummy was replaced (see below),
the transistors settled in 80.7 ns at fast and the model in 81.4 ns, 1.0%
apart (model testbench at fast).

Leakage into the integrating node
---------------------------------

The half-size dummy held a 2.5 um2 thin-oxide gate at VDD over a channel tied
to INN for the whole integration. Its gate tunnelling put 28 pA into INN at
typ, 233 pA at fast and 417 pA at ff, 1.32 V, 85 C, and OUT drooped by 0.37
(mid-scale) and 0.42 mV/us (full-scale top) at fast, 0.71 and 0.83 mV/us at
ff, 1.32 V, 85 C. These figures are from plain ngspice runs of the droop
testbench on the former lift_feedback. The drift filled the 0.25 mV settling
band, so the model's rising settling at fast missed by 28.7%. While
integrating, every current into INN must now stay within 25 pA, and no
thin-oxide gate may sit high over a channel tied to INN.

Each way of returning the reset switch's charge was tried in lift_feedback
in the dummy's place. The reset step is the cycle testbench's reset_step,
read the same way in plain ngspice runs of the droop testbench (the two agree
within 0.01 mV for the kept circuit). The current is the device's own share
of the INN probe in the droop testbench, which is the probe's figure minus
that of the reset switch alone (-1.5 pA at fast, -3.4 pA at ff, 1.32 V, 85 C).

The steps are in mV and the currents in pA, and ff 85 C stands for ff,
1.32 V, 85 C with the passives at bcs.

=============================== ========= ====== ====== ======== ======= ======== ========
device on INN                   slow_cold typ    fast   fast_hot ff 85 C current  current
                                                                         at fast  ff 85 C
=============================== ========= ====== ====== ======== ======= ======== ========
none                            6.11      12.75  21.29  12.28    22.59   0        0
NMOS dummy 2.5/1 um, gate RSTB  0.30      0.46   0.79   0.32     0.57    233      417
PMOS capacitor 2.5/1 um         1.62      2.74   4.09   2.62     4.36    70       111
PMOS 5/1 um beside the switch   0.35      4.80   11.11  0.46     11.19   4.8      30
MIM 2.5 x 2.5 um from RSTB      -6.99     -1.85  5.15   -0.89    6.49    0        0
MIM 2.42 x 2.42 um from RSTB    -6.18     -0.95  6.15   -0.07    7.48    0        0
NMOS capacitor 5/1 um           -14.64    -14.86 -13.33 -23.13   -14.74  5.1      11.0
NMOS capacitor 2.4/1 um (kept)  -3.54     -0.19  4.97   -4.41    4.97    2.4      5.3
=============================== ========= ====== ====== ======== ======= ======== ========

The switch's channel charge grows with VDD - 0.6 V - Vth, so alone it leaves
6.1 to 22.6 mV. The PMOS capacitor (gate on INN, source and drain on RSTB,
well at VDD) follows it best, because its charge also grows with VDD - 0.6 V less
its own threshold. While integrating, though, its gate sits 0.72 V below an inverted
channel at VDD, and the hole tunnelling still reaches 111 pA, so a size within
the budget returns a fifth of the charge. A PMOS beside the switch (gate
RSTB) has little overdrive at 0.6 V and returns too little at fast, and its
junctions on INN leak 30 pA at ff, 1.32 V, 85 C. A MIM capacitor from RSTB
leaks nothing, but its charge grows with VDD alone and keeps its ratio to Cf
at every capacitor corner, so the best size still leaves -6.2 to +6.2 mV over
the locked corners and 7.5 mV at ff, 1.32 V, 85 C. Adding the measured shares,
an NMOS capacitor with a MIM beside it narrows the spread only to 4.5 mV, and
the MIM would be 0.9 um wide, under the kit's 1.14 um minimum. It was not
built.

lift_feedback now holds an NMOS capacitor MD (2.4/1 um) with its gate on INN
and its source and drain on RSTB. In reset its gate at 0.6 V inverts the
channel under it, and when RSTB rises the channel empties and returns
positive charge to INN. While integrating, source and drain sit at VDD above
the gate, so the channel is depleted, and only the overlaps tunnel. Its charge
grows with 0.6 V - Vth, which follows the switch's threshold but not VDD, so
the step spreads from fast_hot (1.08 V, low threshold) to fast (1.32 V). The
wire loads follow the new terminals (3 fF on INN, 4 fF on RSTB). Figures of
the kept circuit, lift_ota extracted, are from ``signoff sim`` runs of the
cycle, droop and model testbenches, and those at ff, 1.32 V, 85 C from a
configuration made for that run alone:

============================== ====== ====== ========= ====== ======== =======
figure                         typ    slow   slow_cold fast   fast_hot ff 85 C
============================== ====== ====== ========= ====== ======== =======
reset_step (mV)                -0.19  -3.40  -3.54     4.97   -4.41    4.97
hold_center (mV)               0.05   -3.66  -3.43     5.68   -5.21    5.47
current into INN (pA)          -2.8   -1.6   -1.2      -4.7   -11.2    -5.8
droop, mid-scale (uV/us)       -53    -75    -31       -47    -165     -144
droop, full-scale top (uV/us)  -115   -262   -85       -98    -758     -263
model_settle_up (%)            12.8   -4.3   -3.5      1.0    -1.3
============================== ====== ====== ========= ====== ======== =======

The current into INN is now mostly the OTA's own gate (-1.1 to -9.5 pA), and
the droop is the BL error through the column's 2 MOhm. At fast_hot the top
droop comes from BL 1.17 mV below VREF, where the gain is low (Gain at OUT
0.83 V at slow). Over 40 mismatch samples at typ (``make mismatch``) the
reset step spreads from -1.42 to 1.14 mV and the held centre from -9.33 to
7.53 mV. R_on at slow_cold is unchanged at 4.89 kOhm (switches). INN no longer
carries the dummy's inverted channel, so the hold-open margin at fast fell
from 47.0 to 46.2 degrees (loop), and a VDD step reaches OUT about five times
less (records).

Linearity, bias lines and noise
===============================

The entries below come from the inl testbench, the bias-line figures of the
cycle and largesignal testbenches and the noise groups. Every figure is from
``signoff sim signoff/liftslew.toml BENCH --corner CORNER --samples 0`` with
lift_ota extracted, unless the view is named.

INL at the top of the range (out of reach)
------------------------------------------

The inl testbench sweeps eleven charges from -200 to +200 fC through the
integrator on transistors and fits a straight line to OUT just before the
in-use edge. The worst point lies at -200 fC at every corner, where OUT is
highest. The first run (inl testbench at all five corners, with the VCP
diode) and the present circuit (``signoff run signoff/liftslew.toml`` of
2026-12-25) read:

========== ============== ========= ================ ============== ===============
corner     INL, diode VCP INL (mV)  gain error (%)   OUT at -200 fC OUT at +200 fC
           (mV)
========== ============== ========= ================ ============== ===============
typ        0.029          0.019     -0.375           0.849 V        0.351 V
slow       0.339          0.460     -0.644           0.822 V        0.371 V
slow_cold  0.068          0.091     -0.348           0.823 V        0.370 V
fast       0.006          0.008     -0.291           0.882 V        0.328 V
fast_hot   1.276          1.459     -0.845           0.869 V        0.320 V
========== ============== ========= ================ ============== ===============

fast_hot misses the 0.5 mV row. The MIM at bcs takes OUT to 0.87 V at
1.08 V, where the gain is 33.4 dB (gain_full_scale_top), so the end point
falls short of the line. Three attempts are recorded in the gain entry above:
the VCP diode (1.28 mV at fast_hot), the replica with MP3 1.9 um long
(1.54 mV at fast_hot, 0.515 mV at slow) and the replica with MP3 1.8 um long
(1.46 mV at fast_hot). The replica holds M3A saturated at rest and costs
about 2.5 dB at the top. 0.5 mV needs about 51 dB at OUT 0.87 V, which the
headroom analysis of the gain entry excludes with M3A saturated, so the row
is listed as out of reach with its best figure. At ff, 1.32 V, 85 C the INL
is 0.21 mV (make crossings). Each corner's simulation took 32 to 57 s with two
running at once.

Bias-line rest read after RST's edge
------------------------------------

The cycle testbench first read each bias line's rest level just before the
column step, at 259 ns. VCN then read -2.32 mV at 690 ns in the falling and
the rising cycle alike, and the same in the quiet cycle, which has no column
step. RST's falling edge kicks VCN by +7.8 mV at typ, and 2.3 mV of it are
left at 259 ns, so the figure showed the reset edge and not the column step.
The rest level is now read at 249 ns, before RST falls, where it matches VCN
at 690 ns of the quiet cycle within 5 uV. The kick is still sought from
259 ns, so RST's own kick is left out, and the residuals at 690 ns are now
0.007 mV at typ.

Bias-line kicks
---------------

Each line's largest deviation after a full-scale edge, with its sign, is
given below in mV. In the cycle a 200 fC column step moves OUT by 0.25 V in
50 ns, and in the largesignal testbench the follower drives 0.5 V into
5.5 pF. With the lines undecoupled (runs of the cycle and largesignal
testbenches at all five corners, lift_ota extracted) the cascode gates
coupled straight into VCN and VCP, which sit behind 110 to 150 kOhm:

=========== ========================= ========================= =========================
corner      VBN down, up              VCN down, up              VCP down, up
=========== ========================= ========================= =========================
cycle
typ         0.16, 0.15                -27.5, -23.6              -3.5, 6.8
fast_hot    0.17, 0.16                -25.6, -15.9              -4.9, 11.5
largesignal
typ         -3.6, 24.0                107.3, 42.5               -48.1, 22.2
slow        -4.1, 29.6                95.6, 51.2                -43.7, 23.6
slow_cold   -4.3, 33.1                86.8, -29.0               -38.5, 28.3
fast        -2.7, 18.1                121.7, 43.4               -55.4, 24.3
fast_hot    -3.8, 16.4                91.3, 65.3                -43.8, 14.2
=========== ========================= ========================= =========================

On the follower's falling edge VCN first fell by 70 mV while OUT slewed
(typ) and then swung 107 mV above its rest when the slew ended. lift_bias now
holds each line on a MIM capacitor, VBN and VCN to VSS (1 and 2 pF) and VCP
to VDD (1.5 pF), so that a supply step moves VCP with the source of M5 and
M6. A sweep of one value for all three lines in the largesignal testbench at
typ (schematic) gave VCN kicks of 13.1, 7.3 and 4.0 mV for 1, 2 and 4 pF, VBN
3.5, 1.9 and 1.0 mV and VCP 5.4, 2.8 and 1.4 mV. With the values kept the
kicks are (cycle from ``signoff run signoff/liftslew.toml``, largesignal from
``signoff sim signoff/liftslew.toml largesignal`` at the five corners, both
of 2026-12-25 with lift_ota extracted):

=========== ========================= ========================= =========================
corner      VBN down, up              VCN down, up              VCP down, up
=========== ========================= ========================= =========================
cycle
typ         0.04, -0.03               -2.29, 1.79               -0.75, 0.68
slow        0.04, -0.04               -2.05, 1.57               -0.64, 0.89
slow_cold   0.03, -0.03               -1.95, 2.05               -0.76, 0.77
fast        0.04, -0.03               -2.65, 2.12               -0.89, 0.84
fast_hot    0.04, -0.04               -3.03, 2.02               -0.95, 1.95
largesignal
typ         -2.24, 3.83               -5.69, 3.77               -3.25, 1.19
slow        -2.20, 4.28               -5.02, 3.43               -3.16, 1.56
slow_cold   -2.45, 4.82               -4.55, 2.99               -3.09, 1.37
fast        -1.92, 3.18               -6.35, 4.34               -3.94, 1.30
fast_hot    -1.44, 2.86               -6.54, 5.20               -3.60, 1.94
=========== ========================= ========================= =========================

Every kick is within the 10 mV budget. The capacitors slow each line's
recovery by the factor that they cut its kick: VCN now settles with a time
constant near 270 ns (2 pF on 1/gm of MN3, about 130 kOhm) instead of about
60 ns, so in the cycle
VCN is still 0.53 to 1.19 mV off its rest at 690 ns after a falling step
(0.65 mV at typ). That residual is part of what the settling rows judge, and
settle_up and settle_down read 78.4 and 84.7 ns at typ and 101.7 ns worst
outside fast_hot (slow), where the top of the range sets settle_up. The lines' own poles lie far below the loop's crossover and add
nothing inside it. With the capacitors, the mirror below and the VCP
replica together, the integrating phase margin at fast went from 63.3 to
65.8 degrees and the hold-open margin from 47.0 to 50.9 degrees.

Start-up behind the decoupled lines
-----------------------------------

The first decoupling held VCN to VSS and VCP to VDD, the rails that the
lines' own devices reference. At power-up both capacitors then start on the
wrong side of their line, and each is charged only by its 1.1 uA branch: VCN
through the MP6 copy and VCP through MN2. The startup row (2000 ns) read
1038 ns at typ, 1576 ns at slow_cold and 644 ns at fast_hot, against about
100 ns before (startup testbench, schematic). With VCN's capacitor to VDD and
VCP's to VSS, each line starts where its diode pulls hardest, MN3 and MP5
settle it, and the row reads 102, 99 and 103 ns at the same corners. The kicks
do not change, because both rails are ac ground, and the supply step moves
OUT by 0.077 mV instead of 0.087 mV at typ.

Loop operating point at slow_cold
---------------------------------

The loop testbench solves four copies of the integrator at once, each held at
dc by a 1 GH inductor. With the replica VCP its operating point at slow_cold
failed gmin and source stepping, and ngspice's transient start then stalled
on the decoupled lines ("timestep too small"), so the run gave no margin.
A .nodeset on each copy's VCN (0.48 V) and VCP (VDD minus 0.64 V), within
0.03 V of the operating point at slow_cold, typ and fast, lets gmin stepping
finish at every corner. The margins with MP3 1.9 um long were the same as
without the start guess wherever both converged, to the printed digit.

Noise contributors
------------------

ngspice's noise analysis with a points-per-summary argument keeps each
device's output noise, and it does so for the kit's OSDI devices. A PSP
transistor gives its total (``onoise_n.xota.x5.nsg13_lv_pmos``) and its
sources (``_idid``, ``_flicker``, ``_igig`` and others, with ``_flicker``
written twice, the first always zero). An rppd segment gives
``onoise_n.xota.x17.nr1`` with its body and end sources. The extracted core
also brings ``onoise_r.xota.rfloat0`` and its like, the 1e15 Ohm ties that
ngspice puts on nets that only capacitors reach. The sums of the device totals
match the output noise within rounding.

The groups at 1 MHz at typ, referred to the input, are given below in
nV/rtHz (run of the noise testbench at typ, both views).

=================================== ============= ===========
group                               extracted     schematic
=================================== ============= ===========
input halves and tail               22.08         21.98
followers with R1 and R2            37.18         36.99
output cascodes                     0.40          0.41
mirror                              3.15          3.18
bias lines (lift_bias)              0.057         0.057
source resistor (1 kOhm)            4.07          4.07
IREF's 10 MOhm                      0.002         0.002
dummies and floating-net ties       0.000005      none
total                               43.55         43.34
=================================== ============= ===========

The followers set the figure, with 73% of the noise power. Within them M3B
and M4B give 33.6 nV/rtHz, R1 and R2 12.6 nV/rtHz and M3A and M4A
9.8 nV/rtHz, because the diode-connected M3B and M4B load DA and DB with
their whole drain noise just as the input pair does. By source the group
holds 23.3 nV/rtHz of channel thermal noise, 22.8 nV/rtHz of flicker noise,
which is still strong at 1 MHz in these short PMOS, and 12.8 nV/rtHz from
the PSP source ``igig``. The input group has another 10.0 nV/rtHz from
``igig``. That source is flat from 0.1 to 10 MHz, and it was not
investigated. The stretch row's 40 nV/rtHz needs 296 nV²/Hz less, a quarter
of what M3B and M4B give.

With the decoupled bias lines, the replica VCP and the short mirror the
groups read 22.12 (input), 37.24 (followers), 0.36 (cascodes), 6.28
(mirror), 0.019 (bias lines) and 4.07 (source resistor), 43.96 nV/rtHz in
all (noise testbench at typ, lift_ota extracted, 2026-12-25). The mirror's
share doubled, mostly as flicker noise of the 0.14 um2 M7 and M8, and the
bias lines' share fell to a third behind their capacitors. The followers
still set the figure, and quieter followers need a lower current density in
M3B and M4B or a larger R, each of which moves the follower pole or the power
that the slew and margin rows depend on, so the stretch row stays missed.

Bias split and start-up aid
===========================

The entries below are failures met while lift_bias was split into the shared
lift_bias (VBN, VBP) and the per-column lift_cascode (VCN, VCP, their
decoupling on their own rails and a start-up aid). Figures are from plain
ngspice design runs of the startup testbench on copies that were not kept,
and the final figures from ``signoff sim`` runs of the named testbench on the
schematic.

Lines too slow on their own rails
---------------------------------

With VCN decoupled to VSS and VCP to VDD the lines no longer start near their
values, so VCN must climb 0.48 V and VCP fall 0.64 V on 1.1 uA. After VDD was
full VCN still needed about 1 us, and its tail alone has a time constant of
250 ns (MN3's gm of 7.5 uS on 1.7 pF and the cascode gates). An integrator
whose RST fell 50 ns after VDD was full found the OTA without bias, so BL
left VREF and OUT ran to 1.19 V. The lines are now charged through an
11-times copy of both branches while VDD rises, and OUT of that integrator
now settles within 190 ns of the supply's 90% point at every corner.

Copies drawn one unit wide
--------------------------

The first copies were single devices three times as wide as MN3 and MPM. The
narrow-width shift of the 0.5 um units set the copy 11.5 mV away from the
main diode at typ, and the line jumped by that much when the aid let go. Each
copy is now drawn as fingers of the unit width (MN3A 5.5/6 um in 11 fingers,
and so on), and the copy and the main branch agree within 0.6 mV.

Release kicks from switched copies
----------------------------------

Switching the copies on and off at their sources kicked VCN by 23 mV at
release with three copies and by 18 mV with seven. Three causes added up.
MPMA's channel charge went into VBP, and MPM returned it to VCN doubled. The
rising sources of the NMOS copies lifted VCN through their gate capacitance.
P and PB, made by inverters fed from a slow ramp, switched the sources and the
sinks some nanoseconds apart, and 7 uA of unbalanced copy current flowed
meanwhile. The copy is now a complete branch with nodes of its own (VCNA, VCPA),
joined to VCN and VCP by minimum transmission gates that open first. At
release only the residual between two equal diodes flows through them. The
copy's PMOS gates sit on GA, sampled from VBP while P is high, so no charge of
theirs returns to VBP, and weak devices cut the copy after the gates have
opened. The largest line error at release is now 1.6 mV (fast_hot).

Sampling switch too weak at low supply
--------------------------------------

GA was first joined to VBP by minimum devices. At slow_cold, with VDD near
0.75 V, the NMOS was below threshold and the PMOS could not pull GA below its
own threshold, so GA rode up with VDD on MPMA's gate capacitance and the copy
stayed off through most of the ramp. Devices of 0.6/0.5 um keep GA within a
few millivolts of VBP from VDD = 0.7 V.

Timer spread over the corners
-----------------------------

An edge detector on a 1 us ramp cannot end its pulse soon after the ramp
unless its decay is as slow as the ramp. A first timer, X coupled from EN and
discharged by a small NMOS on VCN, let go at 0.95 us at fast_hot, before VDD
was full, and at 1.8 us at slow_cold. A timer charged from VBP started early
at the fast corners. The timer now runs on a third of one copy unit (MNT on
VCNA), so it starts only once the copy is up, and a supply ramp detector (CR
from VDD into the diode MND, driving MNH on X) holds X low while VDD rises.
The aid lets go 145 to 469 ns after VDD is full.

Timer node left floating
------------------------

Once the aid let go, VCNA fell and the timer current stopped, so X was left
near 0.5 V at the NOR's input. The NOR then drew current, and leakage could
have restarted the aid. A latch (MXL1 and MXL2, gated by P and PD) now pulls X
to VDD after release. MND alone discharges R only logarithmically, so R stayed
at 0.19 V at slow_cold and MNH fought the latch; MRR clears R once P is low.

Power above the budget
----------------------

VBP's diode branch adds 0.54 uA, so the column draws 33.78 uW at typ against
the 33 uW budget (36 uW limit). The VCN and VCP branches keep their 1.1 uA,
because the replica sets VCP at M6's current density.

Followers, offset and the top of the range
==========================================

The entries below were met while the followers were given one length, the
offset margin was widened and the top of the range was tried again.

Followers of one length
-----------------------

M3A (8/0.2 um) and M3B (3.6/0.5 um) had different lengths, so their ratio K
followed the short-channel threshold shift: 2.27 at slow_cold, 2.81 at typ
and 3.50 at fast_hot. Each follower pair now has one length, and K is set by
finger count. The sweep below kept two and six fingers (K = 3 drawn) and
varied the common length. K is the ratio of the drain currents from the op
testbench, the DA pole the -3 dB point of V(DA) - V(DB) for a differential
input (estimated wire loads, OUT held at 0.6 V), and the offset the sigma of
96 fixed-seed samples of the offset testbench, all on lift_ota's schematic
with estimated wire loads, the other cells as before (plain ngspice runs of
the project's decks as signoff wrote them, 2026-12-25, not kept).

========================== ================ ======== ========== ==========
followers (um)             K, slow_cold to  DA pole  hold-open  offset
                           fast_hot         at fast  margin at  sigma
                                            (MHz)    fast (deg) (mV)
========================== ================ ======== ========== ==========
8/0.2, 3.6/0.5 (before)    2.27 to 3.49     71       50.8       3.38
8/0.2, 2.66/0.2            2.51 to 2.83     76                  4.94
9/0.3, 3/0.3               2.66 to 2.87     59       46.2       3.89
10.8/0.5, 3.6/0.5          2.75 to 2.90     39       40.8
========================== ================ ======== ========== ==========

A common length below 0.3 um costs offset, because M3B's threshold mismatch
reaches the input almost one to one, and one above it costs phase margin
with the hold open, because M3A's gate loads DA. Every row but the first
carries the 4/1 um mirror of the next entries, and the first row's offset is
from 24 samples.

The followers are now three and nine fingers of one 1.5/0.3 um unit, and R1
and R2 are 90 um long (46 kOhm). The lower density cut the follower share of
the offset (3.02 mV over 100 samples, against 3.35 mV over 200 with two and
six fingers), and the shorter resistors gave back the margin that M3A's
larger gate took. K runs
from 2.68 (slow_cold) to 2.90 (fast_hot) around 2.78 at typ, within 4%.

The DA pole is about 70 MHz at the corners with rppd high, against
crossovers of up to 38 MHz with the hold open, so it stands at 1.8 times the
crossover, short of the three times in the budget. A larger ratio needs a
smaller R, which costs slew at slow (R at 76 um left 7.9 V/us), or a smaller
M3A, which costs K or offset.

Offset contributors
-------------------

With every device's mismatch switched off but one group's (the kit's mm_ok
instance parameter), 60 samples of the offset testbench on the schematic
gave the share of each group, for the earlier sizing (input halves
3/1.35 um, followers 3.6/0.5 and 8/0.2 um, mirror 0.45/0.3 um) and for the
present one:

====================== ============= =============
group                  earlier (mV)  present (mV)
====================== ============= =============
input halves           2.53          1.98
follower inputs        1.64          2.40
output mirror M7, M8   1.72          0.46
follower outputs       0.64          0.58
cascodes               0.02          0.02
====================== ============= =============

The follower inputs now set the offset. At one length with M3A their area is
1.35 um2, and a larger area loads DA through M3A (previous entry).
The mirror's share fell to 0.46 mV with M7 and M8 at 4 um2. The input
halves are now 4.5/1.35 um (6 um2), which also raised the slew at slow by
about 1 V/us. A longer input length (3/2.7 um) took the slew at slow under
8 V/us and was dropped.

The offset testbench on 200 fixed-seed samples with lift_ota extracted
(``make mismatch-offset`` at typ, 2026-12-25, with lift_cascode in place)
gives a sigma of 3.22 mV and a 95% upper bound of 3.52 mV. The same run
before these changes gave 3.65 mV and a bound of 3.98 mV. Each new device
in the netlist moves the seeds' draws, so the same sizes read 3.07 mV over
200 samples before lift_cascode was added.

Mirror size against the hold-open margin
----------------------------------------

The output mirror's gate area loads NA, whose pole lies in half of the
signal path. At 4 um2 the mirror's width sets a trade. 4/1 um gave
48.0 degrees with the hold open at fast but put BL minus VREF at -1.75 mV at
fast_hot (row 1.5 mV), because the lower VGS left M9 and M10 at unequal
drain voltages and moved the systematic offset. 2.4/1.7 um gave -1.15 mV and
46.7 degrees. 3/1.35 um is kept: -1.32 mV at fast_hot and 47.8 degrees at
fast (``signoff sim`` of the cycle and loop testbenches, lift_ota extracted).

Stretch rows: slew at slow and noise
------------------------------------

Three sizings were tried for 12 V/us at slow on both edges and 40 nV/rtHz at
1 MHz, each from the sizing with two and six follower fingers and R1 and R2
at 110 um (slew testbench at slow, loop testbench at fast, noise and op
testbenches at typ, lift_ota's schematic with estimated wire loads, plain
ngspice runs as above):

=============================== =========== ========== ========== ==========
change                          slew at     hold-open  noise at   supply
                                slow, up,   margin at  1 MHz      current at
                                down (V/us) fast (deg) (nV/rtHz)  rest (uA)
=============================== =========== ========== ========== ==========
none                            8.95, 9.95  48.0       43.1       27.3
R1, R2 130 um                   10.4, 11.8  41.6       43.3       27.3
tail 12.5/2 um (20% more)       11.3, 12.7  41.9       41.7       33.0
M3A, M4A seven fingers          10.4, 11.5  44.0       43.7       29.9
=============================== =========== ========== ========== ==========

Every change that raises the slew at slow raises Gm with it and takes the
hold-open margin at fast under its 45 degree row, and the 20% tail also
takes the power past 36 uW. The followers make 37 of the 42 nV/rtHz at
1 MHz, because their input devices carry the input pair's current at a
similar gm/ID. Neither stretch row is met. The circuit as it stands reads
8.94 and 10.03 V/us at slow (lift_ota extracted).

Top of the range, attempts on the present followers
---------------------------------------------------

The rows gain_high_output (50 dB at OUT 0.83 V) and inl (0.5 mV) were tried
again with the followers of one length and the split bias, at slow and
fast_hot with every binding row, and the phase margins at fast as well. Each
attempt has a record of its own in ``doc/attempts``, which the two rows name
as out_of_reach. The figures below are taken from those records (lift_ota's
schematic with estimated wire loads, plain ngspice runs of the project's
decks of 2026-12-25).

================================= ========== ========== ========== ==========
attempt                           gain at    INL at     margins at slew at
                                  0.83 V,    slow,      fast, int  slow, up,
                                  slow,      fast_hot   track,     down
                                  fast_hot   (mV)       hold open  (V/us)
                                  (dB)                  (deg)
================================= ========== ========== ========== ==========
present circuit                   41.6, 40.4 0.38, 1.46 63.5, 47.6 8.8, 9.8
M5, M6 36/0.5 um                  39.0, 38.3 0.65, 1.90 61.6, 45.1 9.1, 10.7
followers 9/0.3 and 27/0.3 um     43.9, 42.7 0.32, 1.13 50.3, 34.6 10.9, 12.5
both                              41.2, 40.4 0.53, 1.52 48.7, 32.3 11.3, 13.5
================================= ========== ========== ========== ==========

The best attempt (followers at half density) gains 2.3 dB at the top and
reaches 1.13 mV of INL at fast_hot, while its margins at fast fall to 50.3
and 34.6 degrees, under the 55 and 45 degree rows. A wider M6 lowers its own
VSD but pushes M3A further towards triode, so the gain falls. The headroom
analysis of "Gain at OUT 0.83 V" stands: with M3A saturated, 50 dB and
0.5 mV at the top of the range need more than the 0.23 V that 1.08 V leaves
for M3A and M6, so both rows carry out_of_reach with these records.
