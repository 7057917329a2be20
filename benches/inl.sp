* liftslew inl
.include $ROOT/spice/lift_integrator.spice
.include $ROOT/benches/sample_edge.inc

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
vcolumn column 0 {0.6 + 0}

* Column charge of each 1 us cycle: 0, 200, -160, 40, -120, 120, -40, -200,
* 80, -80 and 160 fC, each held for 50 ns between half-amplitude points at
* 260 and 310 ns. The order is scrambled so that a drift linear in time has
* no share in the fitted slope or in the bow: the cycle number is orthogonal
* to both the charge and its square.
icol column column_sense pwl(0 0
+ 1259.5n 0 1260.5n 4u 1309.5n 4u 1310.5n 0
+ 2259.5n 0 2260.5n -3.2u 2309.5n -3.2u 2310.5n 0
+ 3259.5n 0 3260.5n 0.8u 3309.5n 0.8u 3310.5n 0
+ 4259.5n 0 4260.5n -2.4u 4309.5n -2.4u 4310.5n 0
+ 5259.5n 0 5260.5n 2.4u 5309.5n 2.4u 5310.5n 0
+ 6259.5n 0 6260.5n -0.8u 6309.5n -0.8u 6310.5n 0
+ 7259.5n 0 7260.5n -4u 7309.5n -4u 7310.5n 0
+ 8259.5n 0 8260.5n 1.6u 8309.5n 1.6u 8310.5n 0
+ 9259.5n 0 9260.5n -1.6u 9309.5n -1.6u 9310.5n 0
+ 10259.5n 0 10260.5n 3.2u 10309.5n 3.2u 10310.5n 0)
vsense column_sense bl 0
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
save v(out) v(rst) v(smp) i(vsense)
tran 0.1n 11u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata inl.dat v(out) v(rst) v(smp) i(vsense)
let cf = @c.xdut.xcore.xfeedback.xcf.c1[capacitance]
echo "$&cf" > inl.cf
.endc
.end
