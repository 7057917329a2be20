* liftslew supplystep
.include $ROOT/spice/lift_integrator.spice

* supplies, the step on vdd alone
vdd vdd 0 pwl(0 {vdd} 499.5n {vdd} 500.5n {vdd + 0.01})
vdd_ref vdd_ref 0 {vdd}

* references, one set for each integrator
iref vdd iref 2u
riref vdd iref 10meg
iref_ref vdd_ref iref_ref 2u
riref_ref vdd_ref iref_ref 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
rvref_ref vref_source vref_ref 1k
vcolumn column 0 {0.6 + 0}

* quiet columns
rcol bl column 2meg
cbl bl 0 1p
rcol_ref bl_ref column 2meg
cbl_ref bl_ref 0 1p

* Phases from the timing generator. SMP starts high, so that HOLD is driven
* at the operating point, which does not converge with it floating.
vrst rst_source 0 pulse({vdd} 0 249.5n 1n 1n 749n 1u)
rrst rst_source rst 500
rrst_ref rst_source rst_ref 500
vsmp smp_source 0 pulse({vdd} 0 949.5n 1n 1n 199n 1u)
rsmp smp_source smp 500
rsmp_ref smp_source smp_ref 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator
xref vdd_ref 0 iref_ref vref_ref bl_ref rst_ref smp_ref out_ref hold_ref lift_integrator

.options reltol=1e-5 chgtol=1e-17 method=gear
.control
save v(out) v(out_ref) v(vdd) v(vdd_ref)
+ v(xdut.xcore.vbn) v(xref.xcore.vbn) v(xdut.xcore.vbp) v(xref.xcore.vbp) v(xdut.xcore.vcn) v(xref.xcore.vcn) v(xdut.xcore.vcp) v(xref.xcore.vcp)
tran 0.1n 1u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata supplystep.dat v(out) v(out_ref) v(vdd) v(vdd_ref)
+ v(xdut.xcore.vbn) v(xref.xcore.vbn) v(xdut.xcore.vbp) v(xref.xcore.vbp) v(xdut.xcore.vcn) v(xref.xcore.vcn) v(xdut.xcore.vcp) v(xref.xcore.vcp)
.endc
.end
