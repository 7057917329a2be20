* liftslew offset
.include $ROOT/spice/lift_integrator.spice

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
vcolumn column 0 {0.6 + 0}

* quiet column
rcol bl column 2meg
cbl bl 0 1p

* reset and track for the whole run
vrst rst_source 0 {vdd}
rrst rst_source rst 500
vsmp smp_source 0 {vdd}
rsmp smp_source smp 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator

.control
tran 1n 2u
meas tran bl_end find v(bl) at=2u
meas tran vref_end find v(vref) at=2u
let vos = (bl_end - vref_end) * 1e3
echo "vos_mv = $&vos"
.endc
.end
