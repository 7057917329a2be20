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
       error, BL minus VREF, reset step, held centre
     - power (typ), settle_up, settle_down, function_typ (typ), function,
       reset_step, hold_center, bitline_error at every corner;
       settle_up_mismatch, settle_down_mismatch (mismatch)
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
     - slew and peak output current of both, their ratios
     - four stretch rows (typ)
   * - loop
     - ac, 100 kHz to 3 GHz
     - loop broken at INN, closed at dc by 1 GH, in the four phase states
     - phase margin and crossover of each state
     - phase_margin and the three light-load rows at every corner; their
       four mismatch rows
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
     - offset_sigma (40 samples)
   * - noise
     - noise
     - OTA and bias, input-referred
     - noise density at 1 MHz
     - noise_1mhz (stretch, typ)
   * - startup
     - tran
     - supply, VREF and RST ramped over 1 us
     - time until OUT stays within 2 mV of its reset level
     - startup, every corner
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
     - ID, gm/ID and saturation margin of every OTA and bias device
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
     - OUT shift before the in-use edge
     - none (make supply-step)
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
