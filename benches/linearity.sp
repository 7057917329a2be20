* liftslew linearity
.include $ROOT/spice/lift_integrator.spice
.include $ROOT/benches/sample_edge.inc

* column charge: cycle 0 warms up at the first charge, then cycles 1 to 41
* step it from -200 to +200 fC
.param charge_first = -200f
.param charge_step = 10f
.param pulse_width = 50n

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
vcolumn column 0 {0.6 + 0}

* column: 2 MOhm and 1 pF, half-amplitude points at 260 and 310 ns
vshape shape 0 pulse(0 1 259.5n 1n 1n 49n 1u)
vsense column column_sense 0
bcol column_sense bl i = v(shape) * (charge_first + charge_step * max(floor(time / 1u) - 1, 0)) / pulse_width
rcol bl column 2meg
cbl bl 0 1p

* Phases, SMP falling at the in-use sample edge and rising at 150 ns. SMP
* starts high, so that HOLD is driven at the operating point, which does not
* converge with it floating.
vrst rst_source 0 pulse({vdd} 0 249.5n 1n 1n 749n 1u)
rrst rst_source rst 500
vsmp smp_source 0 pulse({vdd} 0 {in_use_edge - 0.5n} 1n 1n {1149.5n - in_use_edge} 1u)
rsmp smp_source smp 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator

.options reltol=1e-5 chgtol=1e-17 method=gear
.control
save v(out) v(hold) v(vref) v(rst) v(smp) i(vsense)
tran 0.1n 42u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(out) v(hold) v(vref) v(rst) v(smp) i(vsense)
let cf = @c.xdut.xcore.xfeedback.xcf.c1[capacitance]
echo "$&cf" > linearity.cf
.endc
.end
