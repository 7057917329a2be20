liftslew column integrator
==========================

Description
-----------

liftslew integrates the current of one column of an analog in-memory-compute
tile and holds the result for the column ADC. It is built on IHP SG13G2 with
sg13_lv MOS and runs from one 1.2 V supply. The column is held at a 0.6 V
virtual ground, and its charge is integrated on a 0.8 pF MIM capacitor, so
200 fC (4 uA for 50 ns) moves the output by 0.25 V either side of 0.6 V. A
transmission gate then holds the result on 0.5 pF.

The amplifier is a recycling folded-cascode OTA with an NMOS input pair. Its
current followers use local common-mode feedback (LCMFB): two matched rppd
resistors feed the common mode of the follower drains to the shared mirror
gate. A large input step therefore drives the followers class AB, and the
output slews faster than its quiescent current alone allows. At equal current
it slews 2.6 times as fast as the plain recycling folded cascode. A wide-swing
bias generator sets the tail and both cascode biases from a 2 uA reference
current.

Block diagram
-------------

::

                VDD   IREF                       RST
                 |     |                          |
            +----+-----+---+            +---------+--------+
            |   lift_bias   | VBN, VCN, |   lift_feedback   |  Cf 0.8 pF, NMOS reset,
            +---------------+ VCP       +---+-----------+---+  dummy, OUT and reset loads
                             |              |           |
     column   BL ------------+--------------+   INN     |
     (I, 2 MOhm, 1 pF)       |      +-------+------+    |
                  VREF ------+------|   lift_ota   |----+------ OUT -----+
                                INP +--------------+                     |
                                                       SMP ----+---------+----+
                                                               |  lift_sample  |--- HOLD (0.5 pF)
                                                               +---------------+

Pins
----

======= ========= ====================== ============================================
pin     direction level                  function
======= ========= ====================== ============================================
VDD     supply    1.08 to 1.32 V         supply
VSS     supply    0 V                    ground and substrate
IREF    input     2 uA                   reference current, sourced into the pin
VREF    input     0.6 V                  virtual-ground level, drives an OTA gate only
BL      input     0.6 V                  column bitline, the integrating node
RST     input     CMOS, high is reset    closes the reset switch
SMP     input     CMOS, high is track    HOLD follows OUT, the falling edge holds
OUT     output    0.35 to 0.85 V         integrator output
HOLD    output    0.35 to 0.85 V         held result for the column ADC
======= ========= ====================== ============================================

Timing
------

Each conversion takes one 1 us cycle. RST is high for the first 250 ns and
returns OUT to VREF. The column current is then integrated, and SMP falls to
hold the result. In use SMP must fall by 700 ns (the in-use sample edge). The
untrimmed input offset appears across the column's 2 MOhm as a current, which
drifts OUT after the charge has settled, and 25 of 40 mismatch samples read a
settling time above 500 ns against OUT at 940 ns, but none before the 700 ns
edge (mismatch record).

========================================== ======================
phase                                      time in each cycle
========================================== ======================
RST high, reset                            0 to 250 ns
integration                                250 ns to the end
column charge, half-amplitude points       260 to 310 ns
SMP high, HOLD tracks OUT                  150 ns to the SMP edge
SMP falling, in use                        by 700 ns
SMP falling, settling rows                 950 ns
========================================== ======================

The settling rows of the specification judge OUT at 940 ns on a part without
mismatch. The mismatch and offset-settling rows judge it just before the
in-use edge.

Recommended operating conditions
--------------------------------

============================================ ============ ============ ============
condition                                    min          typ          max
============================================ ============ ============ ============
supply VDD                                   1.08 V       1.2 V        1.32 V
temperature                                  0 C          27 C         85 C
IREF                                         ..           2 uA         ..
VREF                                         ..           0.6 V        ..
column charge per cycle                      -200 fC      ..           200 fC
column source resistance                     2 MOhm       ..           ..
bitline capacitance                          ..           1 pF         ..
RST and SMP driver resistance                ..           500 Ohm      ..
============================================ ============ ============ ============

The corners of the electrical characteristics are the following. The rppd and
MIM corners of slow and fast were chosen where the follower gain, and with it
the slew and the phase margin, is least and greatest.

========== ======= ====== ====== ===== =====
corner     process VDD    temp   rppd  MIM
========== ======= ====== ====== ===== =====
typ        tt      1.2 V  27 C   typ   typ
slow       ss      1.08 V 85 C   bcs   wcs
slow_cold  ss      1.08 V 0 C    wcs   wcs
fast       ff      1.32 V 0 C    wcs   bcs
fast_hot   ff      1.08 V 85 C   bcs   bcs
========== ======= ====== ====== ===== =====

Electrical characteristics
--------------------------

Each row below is a row of the sign-off configuration, judged at every corner
that it names. The minimum and maximum are taken over those corners, and over
the fixed-seed samples for a mismatch row, whose typical figure is their mean.
The view says what was simulated. lift_ota is simulated as extracted from its
layout, and the bias, feedback and sample cells as schematics with estimated
wire loads. A row whose met column reads no is listed in the pending list of
the sign-off configuration with its reason, and a stretch row gates nothing.

.. characteristics: generated by tools/results_table.py, do not edit by hand

.. end of characteristics

Typical performance
-------------------

Every plot below is generated by a make target from its own run and carries a
comment that names it. lift_ota is extracted in each.

.. figure:: cycle_typ.png

   OUT, HOLD and BL minus VREF over the four cycles of the cycle testbench at
   typ (``make cycle``).

.. figure:: loop_gain.png

   Loop gain while integrating with the hold tracking, at typ and at the
   corner of least phase margin over the four phase states, which the run
   chose (``make plots``).

.. figure:: largesignal.png

   lift_ota against the plain recycling folded cascode at equal quiescent
   current, each a unity-gain follower with 5.5 pF, INP stepped from 0.35 to
   0.85 V and back at typ (``make plots``).

.. figure:: offset_histogram.png

   Untrimmed input offset of the whole integrator in reset over 40 fixed-seed
   mismatch samples at typ (``make plots``).

The integral nonlinearity of HOLD over the full column charge, from -200 to
+200 fC in 41 steps with SMP falling at 700 ns, is 0.036% of full scale at
typ, 0.075% at slow and 0.065% at fast (``make linearity``). These figures
come from the Verilog-A model in lift_ota's place, fitted at each corner, with
the other cells as schematics. At typ and fast OUT itself is straight within
0.005%, and the rest comes from the sample switch's level-dependent pedestal.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient run, so the noise of the clocked integrator is not simulated. The
noise figure in the characteristics is an estimate from ``.noise`` of the OTA
with its bias, held at OUT 0.6 V by a dc servo and loaded by 1 pF (noise
testbench), and it is input-referred at 1 MHz. It includes the 4 nV/rtHz of
the 1 kOhm source at INP, which the VREF driver also has. The sampled noise on HOLD, with the reset
switch's kT/C and the sample switch's charge, is not given.

Verilog-A model
---------------

model/lift_ota.va is a behavioural model of lift_ota for system simulation,
compiled with OpenVAF (``make model``). Its ports are INP, INN, OUT, VDD and
VSS. The model testbench places it in a subcircuit with lift_ota's ports that
leaves VBN, VCN and VCP open, so it replaces lift_ota in lift_integrator. It
is continuous-time only.

==================== =================================================
parameter            meaning
==================== =================================================
vos                  input offset, added to V(INP) - V(INN)
cin, ibias           capacitance and bias current at each input
gm                   small-signal transconductance
fz, fp               zero and pole of the pair in the signal path
f2                   second pole
isource, isink       output current limits, reached smoothly (tanh)
rout, vout0          output resistance, and the level where it carries
                     no current
cout                 output capacitance
headroom_top,        output levels below VDD and above VSS where the
headroom_bottom,     output conductance doubles, and the voltage over
vsoft                which it grows e-fold beyond them
==================== =================================================

The model testbench fits every parameter at each corner from testbenches of
the extracted lift_ota with its bias: the open-loop response into 0.5 and
2 pF with OUT at 0.6 V (gm, rout, cout, the pair, f2), the input admittance
at 1 MHz (cin), the input difference and INN current that hold OUT from 0.3 to
0.9 V (vos, rout and the swing, ibias), and the output current with OUT held
at 0.6 V and the input overdriven by 0.4 V (isource, isink). It then runs the
cycle testbench with the transistors and again with the model in their place.
The model settles within 5% of the transistors at slow, slow_cold and
fast_hot, within 12.1% at typ, and falling within 0.3% at fast. Rising at fast
it settles 28.7% later (106.0 ns against 82.3 ns), although the two outputs
differ by less than 7 uV from 100 ns on, because the transistors' own figure
rests on a ring that peaks 2 uV inside the 0.25 mV band (design notes). At every corner the fit puts the pair's zero at its bound, a decade above its
pole near 100 MHz, so in this design the pair acts as a further pole and no
doublet shows in the band. Left without it, the model settles up to 38.2%
away. The fitted parameters at every corner are recorded by ``make
model-corners``.

The model reproduces small-signal settling, slewing, offset and the drift that
the input bias current causes. It has no noise, no mismatch, no supply
current and no dependence on the bias inputs, and it does not model the
output current's effect on the second pole.

Layout
------

The OTA core is 29.3 x 60.5 um, drawn by a Magic script. It is clean in the
kit's DRC and matches its schematic in LVS (``signoff run
signoff/lift_ota.toml``), and ``make rules`` measures LU.b and the wide-metal
spacing rules on it again. The bias, feedback and sample cells are not drawn.

.. figure:: lift_ota_layout.png

   lift_ota as drawn: followers and outputs at the top, the folded cascodes,
   the input row, R1 and R2, the tail, and the NMOS mirror at the bottom
   (``make layout-png``).

What was not simulated
----------------------

* The noise of the clocked integrator (see Noise).
* Mismatch at corners other than typ, and mismatch of the extracted wiring.
* The bias, feedback and sample cells after extraction, which are not drawn.
* The crossing of ss, 1.32 V and 0 C with the passives at wcs, which runs
  outside the sign-off configuration (``make crossings``, records).
* A bank of columns sharing one bias, and power-down.
