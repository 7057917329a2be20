* liftslew loop
.include $ROOT/spice/lift_integrator.spice

* supply and references
vdd vdd 0 {vdd}
vref vref_source 0 {0.6 + 0}
vcolumn column 0 {0.6 + 0}
vhigh high 0 {vdd}

* The loop is broken between the bitline and the OTA's inverting gate, where
* the gate draws no current, and the 1 GH inductor closes it at dc only.
.subckt loop_state vdd iref vref_source column rst smp
riref vdd iref 10meg
iref vdd iref 2u
rvref vref_source vref 1k
rcol bl column 2meg
cbl bl 0 1p
xdut vdd 0 iref vref bl inn rst smp out hold lift_integrator_core
ldc out bl 1g
vinj inn bl dc 0 ac 1
.ends

* phase states: reset and sample levels through their driver resistance
rrst_on high rst_on 500
rrst_off 0 rst_off 500
rsmp_on high smp_on 500
rsmp_off 0 smp_off 500
xint_track vdd iref_a vref_source column rst_off smp_on loop_state
xint_hold vdd iref_b vref_source column rst_off smp_off loop_state
xreset_track vdd iref_c vref_source column rst_on smp_on loop_state
xreset_hold vdd iref_d vref_source column rst_on smp_off loop_state

* The four copies' common operating point can fail gmin and source stepping
* at slow_cold, where ngspice then falls back to a transient start that the
* decoupled bias lines stall. A start guess on the bias lines lets gmin
* stepping finish, and the point found does not depend on it.
.nodeset v(xint_track.xdut.vcn)=0.48 v(xint_track.xdut.vcp)={vdd - 0.64}
.nodeset v(xint_hold.xdut.vcn)=0.48 v(xint_hold.xdut.vcp)={vdd - 0.64}
.nodeset v(xreset_track.xdut.vcn)=0.48 v(xreset_track.xdut.vcp)={vdd - 0.64}
.nodeset v(xreset_hold.xdut.vcn)=0.48 v(xreset_hold.xdut.vcp)={vdd - 0.64}

.include $ROOT/benches/da_pole.inc

* The 2 MOhm column makes the feedback factor fall as frequency below about
* 50 kHz during integration, so the sweep starts above it at 100 kHz.
.control
ac dec 40 100k 3g
set wr_singlescale
set wr_vecnames

let t = -v(xint_track.bl) / v(xint_track.inn)
let tre = real(t)
let tim = imag(t)
wrdata loop_int_track.dat tre tim

let t = -v(xint_hold.bl) / v(xint_hold.inn)
let tre = real(t)
let tim = imag(t)
wrdata loop_int_hold.dat tre tim

let t = -v(xreset_track.bl) / v(xreset_track.inn)
let tre = real(t)
let tim = imag(t)
wrdata loop_reset_track.dat tre tim

let t = -v(xreset_hold.bl) / v(xreset_hold.inn)
let tre = real(t)
let tim = imag(t)
wrdata loop_reset_hold.dat tre tim

let da = v(xpole.da) - v(xpole.db)
let tre = real(da)
let tim = imag(da)
wrdata loop_da.dat tre tim
.endc
.end
