* liftslew cycle
.include $ROOT/spice/lift_integrator.spice

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
vcolumn column 0 {0.6 + 0}

* column: 2 MOhm and 1 pF, half-amplitude points at 260 and 310 ns
icol column bl pwl(0 0 259.5n 0 260.5n 4u 309.5n 4u 310.5n 0
+ 1259.5n 0 1260.5n 4u 1309.5n 4u 1310.5n 0
+ 2259.5n 0 2260.5n -4u 2309.5n -4u 2310.5n 0)
rcol bl column 2meg
cbl bl 0 1p

* Phases from the timing generator. SMP starts high, so that HOLD is driven
* at the operating point, which does not converge with it floating.
vrst rst_source 0 pulse({vdd} 0 249.5n 1n 1n 749n 1u)
rrst rst_source rst 500
vsmp smp_source 0 pulse({vdd} 0 949.5n 1n 1n 199n 1u)
rsmp smp_source smp 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator

.options reltol=1e-5 chgtol=1e-17 method=gear
.control
save v(out) v(hold) v(bl) v(vref) i(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vcn) v(xdut.xcore.vcp)
tran 0.1n 4u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata cycle.dat v(out) v(hold) v(bl) v(vref) i(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vcn) v(xdut.xcore.vcp)
let cf = @c.xdut.xcore.xfeedback.xcf.c1[capacitance]
echo "$&cf" > cycle.cf
.endc
.end
