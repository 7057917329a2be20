* liftslew switches

* supply and phases
vdd vdd 0 {vdd}
vrst rst_source 0 {vdd}
rrst rst_source rst 500
vsmp smp_source 0 {vdd}
rsmp smp_source smp 500

* reset switch, OUT held at 0.6 V and a small current forced into INN
vreset_out reset_out 0 {0.6 + 0}
ireset 0 reset_inn 0
xreset reset_inn reset_out rst vdd 0 lift_feedback

* transmission gate, 1 uA in opposite directions through two copies
vin in 0 {0.6 + 0}
isample_a hold_a 0 1u
xsample_a vdd 0 in smp hold_a lift_sample
isample_b 0 hold_b 1u
xsample_b vdd 0 in smp hold_b lift_sample

.control
save v(reset_inn) v(reset_out) v(in) v(hold_a) v(hold_b)
dc ireset -1u 1u 0.25u
let reset_drop = v(reset_inn) - v(reset_out)
set wr_singlescale
set wr_vecnames
wrdata switches_reset.dat reset_drop

dc vin 0.3 0.9 0.01
let gate_in = v(in)
let gate_drop = v(hold_b) - v(hold_a)
wrdata switches_sample.dat gate_in gate_drop
.endc
.end
