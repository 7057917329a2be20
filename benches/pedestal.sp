* liftslew pedestal

* supply and sources, 500 Ohm like the amplifier output
vdd vdd 0 {vdd}
vin_lo in_lo_source 0 {0.33 + 0}
rin_lo in_lo_source in_lo 500
vin_hi in_hi_source 0 {0.88 + 0}
rin_hi in_hi_source in_hi 500

* track from the start, hold at 300 ns
vsmp smp_source 0 pulse({vdd} 0 299.5n 1n 1n 1u 2u)
rsmp smp_source smp 500

xsample_lo vdd 0 in_lo smp hold_lo lift_sample
xsample_hi vdd 0 in_hi smp hold_hi lift_sample

* the pedestal is a few mV on 0.9 V, finer than the default tolerances
.options reltol=1e-5 chgtol=1e-17 method=gear
.control
save v(in_lo) v(hold_lo) v(in_hi) v(hold_hi) v(smp)
tran 0.05n 400n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata pedestal.dat v(smp) v(in_lo) v(hold_lo) v(in_hi) v(hold_hi)
.endc
.end
