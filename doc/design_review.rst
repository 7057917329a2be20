Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below names its failing case, its
severity, the fix and the test or run that covers it. A second round on the
plan added cases S1 to S3, which were checked by simulation on the first
transistor-level circuit. Figures are from the schematic at typ unless a
corner is named, from the run that the last column names (records of runs
outside CI are in the records document). The R and S rows give the figures of
the first transistor-level circuit, and the C rows below those of the circuit
reworked for the five corners. The D rows come from a later review of the
landed circuit, with lift_ota extracted, and the B rows from a review of the
plan for the column's repairs and the bank.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The baseline was assumed to slew on its quiescent current, but it can
       steer its whole tail into one follower (K x 8 = 24 uA).
     - high
     - Baseline peak budgeted at K times the tail. Measured, neither
       amplifier reaches its budgeted peak inside the slew window (11.8 and
       13.0 uA for the baseline, 19.3 and 20.6 uA for lift_ota), see S1.
     - baseline testbench, which prints each amplifier's peak output current
       and V(FB)
   * - R2
     - A 20 uA step held for 50 ns carries OUT at 25 V/us whatever the
       amplifier does.
     - high
     - The slew stimulus is 20 uA for 10 ns, 200 fC, and BL's excursion is
       printed (bl_peak_mv).
     - slew and baseline testbenches; tests/test_stimuli.py integrates each
       pulse to 200 fC
   * - R3
     - With VCP fixed, VSG(M6) grows with current and pushes M3A into triode
       near the peak.
     - high
     - Output stacks sized for the peak. The peak at OUT 0.8 V is 39.0 uA
       (typ) and 33.4 uA (slow) with about 60 mV left across M3A, so the
       stack does limit it, but the slew testbench draws only about 20 uA.
     - currentlimit testbench at typ and slow (make review)
   * - R4
     - Gm includes the follower gain gm3A R, so the crossover approaches the
       R C_DA pole.
     - high
     - Follower devices at 0.35 um to cut C_DA, R1 and R2 of 130 um rppd
       (66 kOhm). gm3A R is 6.5 to 7.4, and the follower pole sits 3.1 to 3.9
       times above the crossover.
     - follower testbench at typ, slow_cold and fast (make review); loop
       testbench at every corner
   * - R5
     - With the hold open or in reset the crossover rises, and in reset with
       the hold tracking the switch adds a pole at 1 / (R_on C_OUT).
     - high
     - Three rows at 45 degrees, reset switch under 5 kOhm. The worst
       margins are 51.3 (integrating, hold open), 60.9 (reset, tracking) and
       48.9 degrees (reset, hold open), all at slow_cold or fast.
     - loop testbench in four states at every corner; cycle testbench prints
       the overshoot of the reset transient (9.2% at slow_cold)
   * - R6
     - Minimum-length switches are off at slow_cold.
     - high
     - Reset switch 5/1 um, transmission gate at 0.5 um. R_on is 4.89 kOhm
       (reset) and at most 7.31 kOhm (gate) at slow_cold.
     - switches testbench at slow_cold (rows reset_switch_resistance and
       sample_switch_resistance); cycle and startup testbenches at slow_cold
   * - R7
     - The 0.25 mV band is finer than the default tolerances.
     - high
     - reltol=1e-5, chgtol=1e-17 and a 0.5 ns step in the cycle decks. With
       ten times tighter options the settling figures move by 0.16 ns or
       less.
     - make tolerance, recorded
   * - R8
     - BL minus VREF ramps OUT through the 2 MOhm column.
     - medium
     - BL minus VREF is a row at 1.5 mV (worst -0.68 mV at slow) and the gain
       at 0.35 and 0.83 V rows at 50 dB. The gain at 0.83 V is 48.3 dB at
       slow, listed as open. On the 40 offset seeds 26 parts read settling
       above 500 ns, see S2.
     - cycle and openloop testbenches; make mismatch, recorded
   * - R9
     - cap_bcs alone moves the result by 11%, and the sample switch's charge
       adds about 2% at fast.
     - high
     - The ideal follows the corner's MIM density, and the gate has
       half-size dummies. fs_error_pct is -0.36 to -0.63% over the corners,
       and the pedestal difference is 0.87 mV at fast and 1.03 mV at typ.
     - cycle testbench at every corner; pedestal testbench (row
       sample_pedestal)
   * - R10
     - A step "260 to 310 ns with 1 ns edges" holds 196 to 204 fC.
     - medium
     - Half-amplitude points at 260 and 310 ns, so exactly 200 fC.
     - tests/test_stimuli.py, within 0.1% and failing on a swapped sign
   * - R11
     - The locked corners hide the resistor and transistor crossings.
     - medium
     - rppd for R1 and R2. The slow and fast corners take the rppd corner
       that hurts them, fast_hot was added, and the crossings that no corner
       covers run outside CI.
     - make crossings, recorded
   * - R12
     - A one-pole model misses the follower's pole-zero pair.
     - medium
     - The model carries the pole-zero pair, a second pole, separate current
       limits and the input pair's gate leakage. The fit puts the pair's zero
       at its bound a decade above its pole near 100 MHz at every corner, so
       the pair acts as a further pole and no doublet shows. Without it the
       settling error grows to 22.6% at typ (rising) and 17.5% at fast_hot
       (falling). With the pair it is 12.8% at typ
       (rising) and within 8.7% at the other corners. Rising at fast it read
       28.7% until the leakage into INN was removed (D1), and reads 1.0%
       since.
     - model testbench at every corner, which prints both errors
   * - S1
     - After the 10 ns pulse the input error is only tens of millivolts, so
       the pair is never fully steered and slewing is set by Gm, not by the
       50 uA stacks.
     - high
     - Held. The slew is Gm-limited (peaks near 20 uA), so Gm was raised by
       the follower gain instead: R1 and R2 of 130 um with smaller followers
       give ratios of 1.88 (rising) and 2.62 (falling) at typ and 9.2 V/us at
       slow. The case's ratio of 1.25 assumed gm3A R of 4. With the
       measured 6.7, the small-signal ratio (1 + gm3A R) / (1 + K) is
       already 1.9.
     - baseline and slew testbenches
   * - S2
     - An untrimmed offset makes most parts miss settling through the column
       drift, and no row sees it.
     - high
     - Held (26 of 40 samples above 500 ns with SMP at 950 ns). A cycle with
       +12 and -12 mV at INP and SMP falling at the in-use edge of 700 ns is
       now a row, and the README gives that edge. With the earlier 780 ns
       edge the worst figure was 499.7 ns at fast.
     - cycle_offset testbench (rows settle_up_offset and
       settle_down_offset); make mismatch, recorded
   * - S3
     - No figure measured the reset pedestal, so the held output could sit
       off centre and every row would still pass.
     - high
     - Held. The reset step and the mean held level less VREF are rows at
       10 mV. They read 12.7 mV at typ and 21.4 mV at fast and are listed
       open. No switch width meets both the pedestal and the 5 kOhm budget,
       and the cure (a dummy driven by the complement of RST) needs a port
       that lift_feedback lacks.
     - cycle testbench (rows reset_step and hold_center)

Review of the first cut at the five corners
-------------------------------------------

The first cut was read again at every locked corner, under mismatch and with
a large-signal follower test. Cases C1 to C10 were found there. Their figures
are from ``signoff run signoff/liftslew.toml`` of 2026-12-25 with lift_ota
extracted and the other cells on the schematic, unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - C1
     - Slew follows gm3A R, and with rppd at bcs the slow corner gave 7.8
       V/us rising and 6.5 V/us falling.
     - high
     - VCP from a long diode gives M3A room for the class-AB peak, the
       follower cascodes are gone, the tail carries 13.0 uA (power
       32.5 uW at typ), and DA and DB were redrawn with 6.5 fF of wiring.
       Slow slews 9.98 and 10.32 V/us with the present mirror (9.51 and
       11.96 before it), so the 9.5 V/us margin is met, and the 12 V/us
       stretch row is missed at slow alone.
     - slew testbench at every corner (rows slew_up, slew_down and their
       stretch rows)
   * - C2
     - Reset with the hold open gave 43.7 degrees at fast.
     - high
     - A 1.5 pF MIM is switched onto OUT while RST is high, which lowers the
       reset crossovers and leaves the OTA as it is in integration. The
       reset margins are 59.0 degrees or more at every corner and 65.8 or
       more over 20 samples. The hold-open integrating margin is 50.9
       degrees at fast and 54.6 or more over 20 samples. A switch across DA
       and DB was tried first and dropped, because it spread the reset step
       under mismatch (design notes).
     - loop testbench at every corner and its four mismatch rows; make
       mismatch, recorded
   * - C3
     - Top headroom at 1.08 V: the gain at OUT 0.83 V was 48.3 dB at slow,
       and at fast_hot BL minus VREF was -2.0 mV and the offset-settling
       rows missed.
     - high
     - Partly fixed. BL minus VREF is -1.27 mV worst (fast_hot), settle_up
       396 ns there, and the offset-settling rows read 420.2 ns worst. The
       gain at 0.83 V is 39.9 dB worst (fast_hot) with M3A saturated, out of
       reach after three recorded attempts (design notes, D3), and listed.
       The gain at 0.88 V prints as a stretch row (33.4 dB at fast_hot).
     - openloop testbench (rows gain_high_output, gain_full_scale_top); cycle
       testbench (row bitline_error)
   * - C4
     - VCN too high and M9 in triode, M3B and M4B inside triode, and the VCP
       replica in triode.
     - high
     - Fixed. M3B and M4B saturate as diodes through R1 and R2, VCP comes
       from a replica stack whose MP3 and MP4 work in triode by design, and
       the mirror is 0.45/0.3 um under 24/1 um cascodes with a 6 um VCN
       diode. Every other OTA and bias device keeps 35 mV or more at rest at
       every corner (D4, D5).
     - make op (operating-point table)
   * - C5
     - Reset charge left 12.7 mV at typ and 21.4 mV at fast.
     - high
     - First a half-size dummy on INN driven by RST's complement, which
       leaked into INN (D1). Now an NMOS capacitor with its gate on INN and
       its source and drain on RST's complement returns the charge. The step
       is 4.97 mV worst (fast) and the held centre 5.68 mV worst (fast), and
       over 40 samples at typ they spread from -1.42 to 1.14 mV and from
       -9.33 to 7.53 mV.
     - cycle testbench (rows reset_step, hold_center) at every corner; make
       mismatch, recorded
   * - C6
     - The class-AB peak was capped near 40 uA, and as 5.5 pF followers the
       two amplifiers slewed only 1.26 and 1.41 times apart.
     - high
     - M3A is saturated at rest at every corner (replica VCP). The
       large-signal ratios are 1.80 (rising, 1.797) and 1.63 (falling) in
       slew and 1.68 and 1.43 in peak current, so the stretch rows at 1.8
       and 2 are missed by little on the rising edge and more on the
       falling one, where the short mirror needs gate drive (D4).
     - largesignal testbench (four stretch rows at typ)
   * - C7
     - The leaf schematics were grids of devices joined only by labels.
     - medium
     - Drawn schematics with wires are the netlisted source.
     - make schematic-png; the lift_ota picture in the README
   * - C8
     - Tail and sizes differed from their comments, XRF filtered nothing,
       and M3B, M4B broke the 4 um2 offset budget.
     - low
     - Comments follow the operating-point table. XRF stays as a 10 kOhm
       series element between the reference pin and the tail gate, because
       IREF and VBN are separate ports, and it filters nothing in band.
       M3B and M4B are 1.8 um2 and M7, M8 0.14 um2, under the 4 um2
       budget, and the measured sigma is 3.44 mV.
     - make op; offset testbench (row offset_sigma)
   * - C9
     - The in-use sample edge at 780 ns had no margin.
     - medium
     - The in-use edge is 700 ns. The offset-settling rows and the settling
       rows over 20 samples are held to 440 ns there, which asks for 10 ns
       inside the band before the edge. The worst figures are 420.2 ns
       (offset-settling) and 394.3 ns (20 samples).
     - cycle_offset testbench; cycle testbench over 20 samples
   * - C10
     - The dummy's gate follows VDD after release, so a VDD step reaches OUT.
     - low
     - Measured and stated, see the records document. The NMOS capacitor
       that replaced the dummy is depleted while integrating, and a 10 mV
       step now moves OUT by 0.08 to 0.09 mV.
     - make supply-step, recorded

Review of the landed circuit
----------------------------

The landed circuit was read and run again at every corner with lift_ota
extracted, with probes on INN, a transistor INL sweep, the layout measured net
by net, and large-signal follower decks. Figures are from ``signoff run
signoff/liftslew.toml`` of 2026-12-25 unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - D1
     - The half-size dummy held its gate at VDD over a channel tied to INN
       while integrating. Its gate tunnelling (233 pA at fast, 417 pA at
       ff, 1.32 V, 85 C) drooped OUT by 0.37 to 0.83 mV/us and made the
       model's rising settling at fast miss by 28.7%.
     - high
     - The dummy is replaced by an NMOS capacitor (2.4/1 um) with its gate
       on INN, depleted while integrating. The current into INN is 15.2 pA
       worst (fast_hot), most of it the OTA's own gate, and 8.7 pA at ff,
       1.32 V, 85 C. model_settle_up reads -0.6% at fast. Other ways of
       returning the charge are recorded in the design notes.
     - droop testbench (row inn_current) at every corner; model testbench
   * - D2
     - No corner covered ff, 1.32 V, 85 C, where leakage is highest, and
       settle_up read 375 ns there.
     - medium
     - A leakage crossing (passives at bcs) runs the cycle, droop and inl
       testbenches. With the leak-free reset settle_up reads 83.0 ns
       there, the current into INN -8.7 pA and the INL 0.21 mV.
     - make crossings, recorded
   * - D3
     - At the top of the range the gain fell to 42.5 dB at OUT 0.83 V and
       34 dB at 0.88 V (fast_hot), and no testbench measured the INL on
       transistors.
     - high
     - The inl testbench sweeps eleven charges on transistors, with a row of
       0.5 mV at every corner (the plan's budget after B4). A replica VCP
       holds M3A saturated at rest at every corner. 50 dB at OUT 0.83 V and
       1.08 V needs M3A's and M6's saturation voltages in 0.25 V, which the
       followers' mirror does not allow with M3A saturated, so the gain row
       and the INL row at fast_hot are out of reach after three recorded
       attempts (design notes) and listed.
     - inl testbench (row inl); openloop testbench (row gain_high_output)
   * - D4
     - A falling edge kicked VCN by 76 mV through the cascodes' gates, the
       extra current of M4A could not pass the mirror, and the large-signal
       ratio was 1.28 down.
     - high
     - VBN, VCN and VCP sit on 1, 2 and 1.5 pF of MIM, and the mirror and
       cascodes were resized for the saturation budget with cascodes wide
       enough for the peak. Every kick is 6.6 mV or less in the cycle
       and largesignal testbenches at every corner. The lines now recover
       over about 270 ns, not within 50 ns, as the plan's budget after B3
       foresees, and the residual at the in-use edge (VCN up to 1.19 mV off at fast_hot)
       is judged by the settling rows. The falling ratio is 1.63 (1.28 before), under
       the 1.8 stretch row, because the short mirror needs more gate drive
       at the peak.
     - cycle and largesignal testbenches (kick and residual figures); slew
       testbench; largesignal rows; make op
   * - D5
     - The rising peak stopped where M6's gate drive reached VDD minus VCP,
       with M3A at 29 mV of VSD.
     - medium
     - The replica VCP keeps M3A saturated by 35 mV or more at rest at every
       corner (fast_hot is the least). The rising large-signal ratio is 1.797,
       just under the 1.8 stretch row (1.83 with MP3 1.9 um long, which left
       the INL at slow over its row), and the peak-current ratio 1.68, under
       2.
     - largesignal rows; make review (currentlimit, VSD of M3A)
   * - D6
     - The model's falling slew at slow is 8.62 V/us against 11.96 V/us,
       its pair sits at the fit's bound, and the records stated a dc gain
       that the model does not have.
     - medium
     - Not changed yet. Listed (model_slew).
     - listed in signoff/pending
   * - D7
     - The datasheet gives no PSRR, swing against the MIM corner, settling
       against step size, timing diagram or noise band, and does not say
       that antenna and density rules were not run.
     - medium
     - Not changed yet. Listed (datasheet_pages).
     - listed in signoff/pending
   * - D8
     - The mirror pairs are far apart and mirror-imaged, the CM line couples
       unequally into R1 and R2, and port labels sit under other nets'
       metal.
     - medium
     - Not changed yet. The layout follows the new sizes only. Listed
       (layout_matching).
     - listed in signoff/pending
   * - D9
     - The 20 uA slew stimulus cannot move OUT faster than it charges Cf, so
       the figure at fast reads the stimulus.
     - low
     - Stated beside the results. 20 uA on Cf at bcs (0.72 pF) gives
       27.7 V/us, and the slew testbench reads 26.7 V/us at fast.
     - slew testbench, which prints BL's excursion
   * - D10
     - The rule script's wide-metal half repeats rules that the kit's deck
       runs.
     - low
     - None. The specification asks for two of the kit's rules measured by a
       script of the project's own.
     - make rules and its tests
   * - D11
     - .ci/run installed Python packages into the first python3 on PATH,
       which refuses them with a plain PATH.
     - medium
     - A virtual environment under build/ holds the packages and leads PATH
       for the make recipes and signoff's posts.
     - .ci/run in a fresh clone with PATH=/usr/local/bin:/usr/bin:/bin and an
       empty HOME
   * - D12
     - The model testbench starts up to three simulations whatever the
       run's core count and runs a variant that no row reads.
     - low
     - Not changed yet. Listed (model_bench).
     - listed in signoff/pending

Review of the plan for the column's repairs and the bank
--------------------------------------------------------

The plan for the repairs above and for a sixteen-column bank was read by hand
at its worst cases against the operating-point tables and the kit's model
cards. B4 changed the column's budgets. The others concern the bank, which is
not built yet, and each names the testbench that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B1
     - Sixteen tail gates need 0.4 to 0.6 pC to wake, which IREF's 2 uA
       supplies in 200 to 320 ns while VCN and VCP sag in every column.
     - high
     - VBN from a diode branch of its own at about 10 uA in the bank's
       bias. Not built yet.
     - wake testbench at every corner, with all sixteen columns waking
       (listed, lift_bank)
   * - B2
     - In power-down OUT sits within 2 mV of its reset level, so a wake row
       on OUT alone passes a column that never woke.
     - high
     - Wake judged on the column's supply current and on OUT with BL held
       50 mV off VREF, and a planted slip that leaves the tail switch open.
       Not built yet.
     - wake and first-cycle testbenches (listed, lift_bank, lift_power)
   * - B3
     - The bias lines sit behind 110 to 150 kOhm, so no decoupling both
       holds a kick to 10 mV and recovers quickly.
     - high
     - The kick is held to 10 mV for the falling peak and the residual is
       judged by its effect on HOLD. In the single column the lines carry 1
       to 2 pF and every kick is 6.6 mV or less (D4). Shared lines or
       per-column levels in the bank are chosen by its crosstalk row, not
       built yet.
     - largesignal and cycle kick figures; crosstalk and bank-settling
       testbenches (listed, lift_bank)
   * - B4
     - An INL of 0.25 mV needs about 57 dB at OUT 0.83 V, and a droop row of
       0.1 mV/us fails at typ through BL minus VREF, which the gain sets.
     - medium
     - The INL budget is 0.5 mV, and the droop is printed without a limit
       while the INN current row of 25 pA judges the leakage.
     - inl testbench (row inl); droop testbench (row inn_current)
   * - B5
     - A column held down still toggles lift_sample's inverter every cycle,
       30 to 40 nA against a 20 nA budget.
     - medium
     - lift_power also holds the sample switch open while PD is high. Not
       built yet.
     - power-down current testbench (listed, lift_power)

Review of the fourth landing
----------------------------

The fourth landing was read and run again at every corner, with the
start-up of every bias line probed, the supply step with the decoupling on
either rail, 120 mismatch samples of the offset and the tests mutated in a
copy. The E rows give the findings and the figures of the reworked column
(lift_ota extracted, 2026-12-25, the testbench named in the last column).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - E1
     - The start-up row watched OUT in reset, which follows the cascode
       gates whatever they do. VCN needed 2.95 us at slow_cold to come
       within 1 mV.
     - high
     - The row judges VBN, VCN, VCP and OUT each within 1 mV, in a column
       held in reset and in one whose RST falls just after VDD is full.
       lift_cascode has a start-up aid. The latest line is ready 222 to
       481 ns after the supply's 90% point.
     - startup testbench at every corner (rows startup, startup_budget,
       aid_release, aid_release_error)
   * - E2
     - VCN's capacitor sat on VDD, so a 10 mV VDD step moved VCN by 9.5 mV.
     - medium
     - VCN is decoupled to VSS and VCP to VDD. Each line moves 0.43 mV or
       less against its own rail.
     - supplystep testbench at every corner (rows vbn_supply_step,
       vcn_supply_step, vcp_supply_step, vbp_supply_step)
   * - E3
     - Shared lines for sixteen columns do not settle within 12 us, and
       4.5 pF of decoupling a column costs 2,997 um2 of MIM.
     - high
     - lift_bias keeps VBN and VBP, and each column makes VCN and VCP in
       lift_cascode with 2.8 pF (1.7 pF on VCN, 1.1 pF on VCP). The bank is
       not built yet.
     - startup testbench; bank start-up, wake and crosstalk testbenches
       (listed, lift_bank)
   * - E4
     - M3A and M3B had different lengths, so K ran from 2.27 to 3.50 over
       the corners.
     - high
     - Both followers are 1.5/0.3 um units, three for M3B and nine for M3A.
       K runs from 2.67 to 2.92 around 2.79 at typ, within 4.7%.
     - op testbench, followers table of the operating points (make op)
   * - E5
     - 3.44 mV over 40 samples bounds sigma only at 4.24 mV.
     - high
     - Input halves of 6 um2 and a mirror of 4 um2. 200 samples with
       lift_ota extracted give 3.22 mV, bounded at 3.52 mV.
     - offset row; make mismatch-offset (records)
   * - E6
     - gain_high_output and inl were called out of reach without records
       run at fast_hot with every binding row.
     - medium
     - Three sizings were run at slow and fast_hot with every binding row
       and carry out_of_reach with their records. The best gives 42.7 dB
       and 1.13 mV at fast_hot, and takes the margins at fast under their
       rows.
     - openloop and inl testbenches (rows gain_high_output, inl); design
       notes
   * - E7
     - The droop test took the larger current in the top cycle in both
       cases, and the stimulus sign test could not fail.
     - medium
     - Both orders of unequal values in the droop test, and a known answer
       of each step's sign and half-amplitude points. Each test was shown to
       fail on its mutation in a copy.
     - test_droop_figures, test_column_step_sign_and_half_amplitude_points
   * - E8
     - The results table guesses each figure's view and judges the limits
       again.
     - medium
     - To take both from signoff's report. Not built yet.
     - listed (datasheet_pages)
   * - E9
     - The crossings write no record, and documents drift from the
       records.
     - medium
     - Records renewed for what this rework changed. The crossing record
       and the full renewal are not built yet.
     - listed (datasheet_pages)
   * - E10
     - Every planted fault patched lift_ota's layout table alone.
     - medium
     - follower_fingers enters M3A and M4A with six fingers in lift_ota's
       schematic and layout table, which LVS passes, and the model's rising
       settling row catches it. aid_replica_width draws lift_cascode's copy
       of MP5 a tenth as wide, and the aid's release error row catches it.
     - signoff faults (follower_fingers, aid_replica_width)
   * - E11
     - The block diagram joins the bias lines to BL and VREF.
     - low
     - To be redrawn from the plan's. Not built yet.
     - listed (datasheet_pages)
   * - E12
     - In the integrator the stimulus caps lift_ota at 78 to 86% of
       25 V/us, so its large-signal ratio is below the follower's.
     - low
     - To be stated beside the follower's in the datasheet. Not built yet.
     - listed (datasheet_pages)
   * - E13
     - Documents lean on the plan and keep statements of problems long
       fixed.
     - low
     - To be renewed with the datasheet. Not built yet.
     - listed (datasheet_pages)

Review of the plan for the column's rework
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - F1
     - With 1.5 pF a column VCN's kick reaches 15 to 21 mV at the MIM's low
       corner.
     - high
     - Up to 3 pF a column. With 1.7 pF on VCN and the 24/1 um cascodes the
       largest kick is 7.4 mV (VCN, 5.5 pF follower, fast_hot).
     - cycle and largesignal testbenches at every corner (rows
       vcn_kick_cycle, vcn_kick_largesignal and the VBN and VCP rows)
   * - F2
     - An aid gated by RST lets go at the deadline when VDD comes full just
       after RST falls.
     - high
     - The aid runs from VDD's rise on a timer, never from RST, and lets go
       145 to 469 ns after VDD is full with each line within 1.6 mV. No
       device of it carries current afterwards.
     - startup testbench with both cases (rows aid_release,
       aid_release_error); fault aid_replica_width
   * - F3
     - K set by fingers at one length with M3B at 4 um2 doubles C_DA and
       costs 6 to 9 degrees.
     - high
     - M3B stays at 1.35 um2, and R1 and R2 are 90 um long. The pole on DA
       is 61 MHz at fast, 1.6 times the hold-open crossover, short of the
       three times in the budget, with every margin row met.
     - loop testbench (row da_pole_ratio, listed); followers table of the
       operating points
   * - F4
     - lift_cascode left running in power-down draws 2 uA, and sixteen aids
       fed through VBP would draw 220 to 320 uA from it.
     - medium
     - The aid draws its current from the column's VDD, its PMOS gates
       sampled from VBP, and PD restarts it on its fall. The cut in
       power-down belongs to lift_power, not built yet.
     - wake and first-cycle testbenches (listed, lift_power, lift_bank)

Review of the datasheet of the reworked column
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - G1
     - The datasheet's 0.5 us start-up named no ramp; after ramps of 100 ns
       or less, start-up takes longer at four corners.
     - medium
     - The sentence names the 1 us ramp.
     - startup testbench, 10 and 100 ns ramps, runs not kept
