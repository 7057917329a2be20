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
room for the mirrors below them. VCP now comes from a stacked replica (XMP3T
under XMP3B) of the follower and cascode stack, so the cascodes track the
mirrors over process and supply.

Tail current above its budget
-----------------------------

The 10 MOhm in parallel with the IREF source adds 0.12 uA at 1.2 V, so the tail
came out near 8.9 uA instead of 8 uA. The budget holds (cycle power 26.8 uW at
typ against 36 uW) and nothing was changed, but the figure is noted because
both amplifiers see the same error and the baseline comparison stays fair.

DC gain short of 58 dB
----------------------

With 0.5 um NMOS cascodes (M9, M10) the gain fell short of 58 dB, because the
cascodes' drain-induced barrier lowering set the output resistance. They are
now 2 um long, which gives 63.6 dB at typ and 60.3 dB at slow (openloop).

Mirror pole near the crossover
------------------------------

A 16/1 um mirror (M7, M8) put the NA pole close enough to the crossover to cost
phase margin. The mirror is now 8/0.5 um, with its cascodes keeping the gain.

Input pair sizing
-----------------

Inputs of 2/2 um met every phase margin but left the slow corner at
6.1 V/us falling, and 4/1 um gave 16.7 V/us at typ but light-load margins of
43 to 48 degrees. The present 3/1.35 um pair is the compromise: 9.2 V/us at
slow, 14.5 V/us at typ, with the light-load margins still short at slow_cold.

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
read at 949 ns, just before the edge (0.41 mV at typ).

Operating point at slow_cold
----------------------------

With reltol=1e-5 the cycle, slew and offset-settling testbenches find no
operating point at slow_cold by gmin or source stepping, and ngspice falls back
to its transient operating point. The first cycle of each testbench is a
settling cycle, so the judged cycles do not depend on that start, and the
startup testbench shows the integrator starting from zero supply.

Tight tolerances on every testbench
-----------------------------------

Setting reltol=1e-5 and chgtol=1e-17 for all testbenches in the sign-off
configuration stopped the loop testbench at slow_cold, where neither the
operating point nor its transient fallback converged. The tight tolerances
are now set only in the decks whose 0.25 mV band needs them (cycle and the
offset-settling cycle), and in the slew decks around their pulse.

Reset pedestal above 10 mV
--------------------------

The reset switch leaves 6.1 mV (slow_cold) to 21.4 mV (fast) on OUT when RST
falls, against a 10 mV budget, and the held results carry the same shift. This
is still open. The switch charge is bounded by its length and on-resistance
(W L Cox Vov with R_on below 5 kOhm at slow_cold and L of at least 1 um), and
about half of it reaches INN on a 1 ns edge. A wider or narrower switch moves
the charge and the resistance in opposite directions. A gate resistor to slow
the edge would need a time constant near 20 ns to return the charge through
the loop, but the column step starts 10 ns after RST falls. The usual cure is a
half-size dummy on INN driven by the complement of RST, and lift_feedback has
neither that complement nor VDD among its ports.
