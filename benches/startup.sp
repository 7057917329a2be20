* liftslew startup
.include $ROOT/spice/lift_integrator.spice

* supply and references on one 1 us ramp
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
vref vref_source 0 pwl(0 0 0.1u 0 1.1u {0.6 + 0})
vcolumn column 0 pwl(0 0 0.1u 0 1.1u {0.6 + 0})

* Two integrators on the one supply. The first is held in reset throughout,
* the second leaves reset 50 ns after VDD is full and integrates a quiet
* column, so that a line still moving shows in its OUT.
.subckt startup_case vdd vref_source column rst_source smp_source out
iref vdd iref pwl(0 0 0.1u 0 1.1u 2u)
riref vdd iref 10meg
rvref vref_source vref 1k
rcol bl column 2meg
cbl bl 0 1p
rrst rst_source rst 500
rsmp smp_source smp 500
xdut vdd 0 iref vref bl rst smp out hold lift_integrator
.ends

vrst_high rst_high 0 pwl(0 0 0.1u 0 1.1u {vdd})
vrst_fall rst_fall 0 pwl(0 0 0.1u 0 1.1u {vdd} 1.1495u {vdd} 1.1505u 0)
vsmp smp_source 0 pwl(0 0 0.1u 0 1.1u {vdd})
xreset vdd vref_source column rst_high smp_source out_reset startup_case
xrun vdd vref_source column rst_fall smp_source out_run startup_case

.options method=gear
.control
save v(vdd) v(out_reset) v(out_run) v(rst_fall)
+ v(xreset.xdut.xcore.vbn) v(xreset.xdut.xcore.vcn) v(xreset.xdut.xcore.vcp) v(xreset.xdut.xcore.xcascode.p)
+ v(xrun.xdut.xcore.vbn) v(xrun.xdut.xcore.vcn) v(xrun.xdut.xcore.vcp) v(xrun.xdut.xcore.xcascode.p)
tran 1n 5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(out_reset) v(out_run) v(rst_fall)
+ v(xreset.xdut.xcore.vbn) v(xreset.xdut.xcore.vcn) v(xreset.xdut.xcore.vcp) v(xreset.xdut.xcore.xcascode.p)
+ v(xrun.xdut.xcore.vbn) v(xrun.xdut.xcore.vcn) v(xrun.xdut.xcore.vcp) v(xrun.xdut.xcore.xcascode.p)
.endc
.end
