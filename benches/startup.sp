* liftslew startup
.include $ROOT/spice/lift_integrator.spice

* supply and references on one 1 us ramp
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
iref vdd iref pwl(0 0 0.1u 0 1.1u 2u)
riref vdd iref 10meg
vref vref_source 0 pwl(0 0 0.1u 0 1.1u {0.6 + 0})
rvref vref_source vref 1k
vcolumn column 0 pwl(0 0 0.1u 0 1.1u {0.6 + 0})

* quiet column
rcol bl column 2meg
cbl bl 0 1p

* reset held and the hold tracking, both driven from the ramping supply
vrst rst_source 0 pwl(0 0 0.1u 0 1.1u {vdd})
rrst rst_source rst 500
vsmp smp_source 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsmp smp_source smp 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator

.options method=gear
.control
tran 1n 4u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) v(vdd)
.endc
.end
