* liftslew slew
.include $ROOT/spice/lift_integrator.spice

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
vcolumn column 0 {0.6 + 0}

* column: half-amplitude points at 260 and 270 ns, 200 fC each
icol column bl pwl(0 0 259.5n 0 260.5n 20u 269.5n 20u 270.5n 0
+ 1259.5n 0 1260.5n -20u 1269.5n -20u 1270.5n 0)
rcol bl column 2meg
cbl bl 0 1p

* Phases from the timing generator. SMP starts high, so that HOLD is driven
* at the operating point, which does not converge with it floating.
vrst rst_source 0 pulse({vdd} 0 249.5n 1n 1n 749n 1u)
rrst rst_source rst 500
vsmp smp_source 0 pulse({vdd} 0 949.5n 1n 1n 199n 1u)
rsmp smp_source smp 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator

* step grid
* ngspice keeps one maximum step for the whole run, so the corners of these
* unloaded pulses hold it to 0.1 ns from 255 to 320 ns of each cycle
vgrid0 grid0 0 pulse(0 1 255n 0.1n 0.1n 0.1n 0.4n 163)
rgrid0 grid0 0 1meg
vgrid1 grid1 0 pulse(0 1 1255n 0.1n 0.1n 0.1n 0.4n 163)
rgrid1 grid1 0 1meg

.options reltol=1e-5 chgtol=1e-17 method=gear
.control
tran 0.1n 2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata slew.dat v(out) v(bl) v(vref)
.endc
.end
