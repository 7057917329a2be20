* liftslew cycle_offset
.include $ROOT/spice/lift_integrator.spice
.include $ROOT/benches/sample_edge.inc

* supply and references
vdd vdd 0 {vdd}
vcolumn column 0 {0.6 + 0}
vref vref_source 0 {0.6 + 0}

* +12 mV part: the integrator's VREF pin sits 12 mV above the column reference
iref_pos vdd iref_pos 2u
riref_pos vdd iref_pos 10meg
voffset_pos vref_offset_pos vref_source {0.012 + 0}
rvref_pos vref_offset_pos vref_pos 1k
icol_pos column bl_pos pwl(0 0 259.5n 0 260.5n 4u 309.5n 4u 310.5n 0
+ 1259.5n 0 1260.5n 4u 1309.5n 4u 1310.5n 0
+ 2259.5n 0 2260.5n -4u 2309.5n -4u 2310.5n 0)
rcol_pos bl_pos column 2meg
cbl_pos bl_pos 0 1p
xpos vdd 0 iref_pos vref_pos bl_pos rst smp out_pos hold_pos lift_integrator

* -12 mV part
iref_neg vdd iref_neg 2u
riref_neg vdd iref_neg 10meg
voffset_neg vref_source vref_offset_neg {0.012 + 0}
rvref_neg vref_offset_neg vref_neg 1k
icol_neg column bl_neg pwl(0 0 259.5n 0 260.5n 4u 309.5n 4u 310.5n 0
+ 1259.5n 0 1260.5n 4u 1309.5n 4u 1310.5n 0
+ 2259.5n 0 2260.5n -4u 2309.5n -4u 2310.5n 0)
rcol_neg bl_neg column 2meg
cbl_neg bl_neg 0 1p
xneg vdd 0 iref_neg vref_neg bl_neg rst smp out_neg hold_neg lift_integrator

* Phases, SMP falling at the in-use sample edge and rising at 150 ns. SMP
* starts high, so that HOLD is driven at the operating point, which does not
* converge with it floating.
vrst rst_source 0 pulse({vdd} 0 249.5n 1n 1n 749n 1u)
rrst rst_source rst 250
vsmp smp_source 0 pulse({vdd} 0 {in_use_edge - 0.5n} 1n 1n {1149.5n - in_use_edge} 1u)
rsmp smp_source smp 250

.options reltol=1e-5 chgtol=1e-17 method=gear
.control
tran 0.1n 3u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata cycle_offset.dat v(out_pos) v(out_neg) v(smp)
.endc
.end
