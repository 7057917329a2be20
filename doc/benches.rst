Testbenches
===========

Every testbench is a plain ngspice deck in ``benches/`` that prints its figures
as ``name = number``, some through a post script in ``liftslew.post``. The
sign-off command runs them at the corners of the rows that read them. Rows
marked (mismatch) run on 20 or 40 fixed-seed samples at typ, and testbenches
that no row reads run from make targets. ota_gain belongs to the drawn core's
own configuration. The model testbench is a command, ``python3 -m
liftslew.model``, which runs model_ac and model_limits on the transistors,
fits the Verilog-A OTA to them and runs cycle twice, with the transistors and
with the model in their place.

.. list-table::
   :header-rows: 1
   :widths: 12 10 28 22 28

   * - deck
     - analysis
     - stimulus
     - figures
     - rows, corners
   * - cycle
     - tran, 4 us
     - a settling cycle, +4 uA and -4 uA for 50 ns (200 fC), a quiet cycle;
       RST 0 to 250 ns, SMP falling at 950 ns
     - power, settling against 940 ns and against the in-use edge, function
       error, BL minus VREF, reset step, held centre, bias-line kicks
     - power (typ), settle_up, settle_down, function_typ (typ), function,
       reset_step, hold_center, bitline_error, vbn_kick_cycle,
       vcn_kick_cycle, vcp_kick_cycle at every corner; settle_up_mismatch,
       settle_down_mismatch (mismatch)
   * - inl
     - tran, 11 us
     - eleven column charges from -200 to +200 fC in 40 fC steps, one a
       cycle in the order 0, 200, -160, 40, -120, 120, -40, -200, 80, -80 and
       160 fC; SMP falling at the in-use edge
     - INL of OUT before the in-use edge, gain error, OUT at the end charges
     - inl, every corner
   * - slew
     - tran, 2 us
     - +20 uA and -20 uA for 10 ns
     - 20 to 80% slew rates, BL excursion
     - slew_up, slew_down and their stretch rows, every corner
   * - baseline
     - tran
     - the slew stimulus on lift_integrator and lift_integrator_rfc
     - slew of both, their ratios, quiescent current ratio, peak currents
     - slew_ratio_up, slew_ratio_down, baseline_current (typ)
   * - largesignal
     - tran
     - both amplifiers as unity-gain followers with 5.5 pF, INP stepped 0.35
       to 0.85 V and back through 1 kOhm
     - slew and peak output current of both, their ratios, bias-line kicks
     - four stretch rows (typ); vbn_kick_largesignal, vcn_kick_largesignal,
       vcp_kick_largesignal at every corner
   * - loop
     - ac, 100 kHz to 3 GHz
     - loop broken at INN, closed at dc by 1 GH, in the four phase states,
       with a start guess (.nodeset) on each copy's VCN and VCP; a copy of
       lift_ota with its bias, a differential input and OUT held at 0.6 V
     - phase margin and crossover of each state, the pole on DA and its
       ratio to the highest crossover
     - phase_margin and the three light-load rows at every corner; their
       four mismatch rows; da_pole_ratio (slow_cold, fast)
   * - openloop
     - op, ac
     - OTA and bias, OUT held by a dc servo at 0.6, 0.35, 0.83 and 0.88 V
     - dc gain at each level, unity-gain frequency
     - dc_gain, gain_low_output, gain_high_output, gain_full_scale_top
       (stretch), every corner
   * - offset
     - op
     - integrator held in reset, column quiet
     - input offset
     - offset_sigma (40 samples), and make mismatch-offset on 200 samples
   * - noise
     - noise
     - OTA and bias, input-referred
     - noise density at 1 MHz, in all and by device group
     - noise_1mhz (stretch, typ)
   * - startup
     - tran
     - supply, VREF and the phases ramped over 1 us, two integrators, one
       held in reset and one whose RST falls just after VDD is full
     - time until VBN, VCN, VCP and OUT each stay within 1 mV of their final
       values, in each case; release time of the start-up aid and each line's
       error at release
     - startup, startup_budget, aid_release, aid_release_error, every
       corner
   * - cycle_offset
     - tran
     - two integrators with +12 and -12 mV at INP, SMP falling at the in-use
       edge of 700 ns
     - settling against OUT before the edge
     - settle_up_offset, settle_down_offset, every corner
   * - switches
     - dc
     - reset switch and transmission gate carrying 1 uA
     - on-resistance
     - reset_switch_resistance, sample_switch_resistance (slow_cold)
   * - pedestal
     - tran
     - lift_sample holding 0.33 and 0.88 V
     - hold steps and their difference
     - sample_pedestal, every corner
   * - op
     - op
     - integrator at rest in integration
     - ID, gm/ID and saturation margin of every OTA and bias device; K of
       each follower pair; the pole on DA of a copy as in the loop
       testbench, with R and C_DA
     - none (make op)
   * - droop
     - tran, 3 us
     - a quiet cycle, -4 uA for 50 ns (OUT to the full-scale top), a quiet
       cycle; a copy of the OTA, its bias and lift_feedback with INN held at
       0.6 V through two probes and OUT held at the integrator's level from
       390 ns of each cycle
     - OUT's slope over 400 to 690 ns at mid-scale and at the top, current
       into INN from the OTA's gate and from lift_feedback, BL minus VREF
     - inn_current, every corner
   * - supplystep
     - tran
     - 10 mV VDD step at 500 ns of a quiet integration, against a steady
       twin
     - OUT shift before the in-use edge; each bias line's shift against its
       own rail
     - vbn_supply_step, vcn_supply_step, vcp_supply_step, vbp_supply_step
       at every corner, and make supply-step
   * - linearity
     - tran, 42 us
     - the integrator with the Verilog-A OTA fitted at the corner, a warm-up
       cycle and 41 cycles from -200 to +200 fC in 10 fC steps, with SMP falling
       at the in-use edge
     - INL of HOLD at 990 ns and of OUT before the edge, gain, offset
     - none (make linearity at typ, slow and fast)
   * - currentlimit
     - dc
     - OTA with OUT held at 0.40 and 0.80 V, input overdriven
     - source and sink current, VSD of M3A and M4A
     - none (make review)
   * - follower
     - ac
     - a probed copy of lift_ota at its operating point
     - gm3A R, follower current gain and pole
     - none (make review)
   * - ota_gain
     - op, ac
     - lift_ota alone from lift_bias's netlist, 1.5 pF, OUT held at 0.6 V
     - dc gain
     - dc_gain of the drawn core, extracted, every corner
   * - model
     - command
     - model_ac: OTA and bias into 0.5 and 2 pF with OUT at 0.6 V, and OUT
       swept from 0.3 to 0.9 V by a dc servo; model_limits: OUT held at 0.6 V,
       input swept over 0.4 V either way; then cycle
     - fitted parameters and fit errors, settling of transistors and model,
       with and without the pole-zero pair, and their errors
     - model_settle_up, model_settle_down, every corner

INL
---

The inl testbench runs lift_integrator on transistors with the sources,
loads and phases of the cycle testbench, and SMP falls at the in-use edge.
Each 1 us cycle carries one charge as a column current pulse with
half-amplitude points at 260 and 310 ns. The order of the charges keeps a
drift out of the figures, because the cycle number is orthogonal to both the
charge and its square, so a drift linear in time moves neither the fitted
slope nor the bow. The post checks each cycle's charge from the current in
the column, OUT is read 1 ns before the in-use edge, and a straight line is
fitted to the eleven points by least squares.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - inl_mv
     - largest residual of OUT from the fitted line, as a magnitude in mV
   * - inl_at_fc
     - charge of that point in fC
   * - gain_error_pct
     - fitted slope against the ideal -1/Cf in %, with Cf read from the
       simulation at the corner's MIM density
   * - out_at_lowest_charge_v, out_at_highest_charge_v
     - OUT at -200 fC and at +200 fC in V
   * - cf_pf
     - the simulated Cf in pF

Bias-line kicks
---------------

The cycle and largesignal testbenches print how far VBN, VCN and VCP move
after a full-scale edge. The cycle testbench reads the lines inside
lift_integrator (xdut.xcore.vbn, vcn and vcp) after the column steps of its
falling and rising cycles. The largesignal testbench reads the LCMFB
amplifier's own bias lines after its rising and falling input edges. No row
reads them. The plan's budget is 10 mV for each kick, and the residual is
judged by the settling rows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure (LINE is vbn, vcn or vcp)
     - meaning
   * - LINE_kick_mv
     - the larger magnitude of the two kicks below
   * - LINE_kick_down_mv, LINE_kick_up_mv
     - largest deviation from the rest level, with its sign, after the edge
       that moves OUT down or up
   * - LINE_residual_down_mv, LINE_residual_up_mv
     - deviation from the rest level at 690 ns of the cycle, 10 ns before the
       in-use edge, and in the largesignal testbench 490 ns after each input
       edge (690 and 1690 ns)

In the cycle testbench the rest level is read at 249 ns, just before RST
falls, and the kick is sought from 259 ns, just before the column step, to
949 ns, just before SMP falls. RST's own edge kicks VCN by 8 mV at typ, and
2.3 mV of it are left at 259 ns, so a rest level read there would show as a
residual that the column step did not cause. In the largesignal testbench
the rest level is read 1 ns before each input edge, and the kick is sought
until 1 ns before the next one or the end of the record.

Noise groups
------------

The noise analysis keeps each device's output noise (one point per summary),
and the post refers each group's sum to the input at 1 MHz. The OTA's devices
are grouped by the nets they touch, which hold their names in the schematic
and in the extracted netlist alike. The first group that matches takes a
device, and resistor segments joined by unnamed nets count as one device. A
device that matches no group, a group left empty, or contributions that do
not add up to the total within 0.1% fail the post.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - devices
   * - vn_input_nv
     - every device on TAIL: M1a, M1b, M2a, M2b and M0
   * - vn_followers_nv
     - every other device on DA, DB or CM: M3A, M4A, M3B, M4B, R1 and R2
   * - vn_cascodes_nv
     - every other device on VCP or VCN: M5, M6, M9 and M10
   * - vn_mirror_nv
     - every other device on NA, SC or SD: M7 and M8
   * - vn_bias_nv
     - every device of lift_bias
   * - vn_source_nv
     - the 1 kOhm at INP
   * - vn_reference_nv
     - the 10 MOhm beside the IREF source
   * - vn_dummies_nv
     - devices on supplies and nets of their own only: the drawn dummies and
       the ties that ngspice puts on floating nets
