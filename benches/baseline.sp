* liftslew baseline
.include $ROOT/spice/lift_integrator.spice
.include $ROOT/spice/lift_integrator_rfc.spice

* supplies and references, one set for each integrator
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
vdd_rfc vdd_rfc 0 {vdd}
iref_rfc vdd_rfc iref_rfc 2u
riref_rfc vdd_rfc iref_rfc 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
rvref_rfc vref_source vref_rfc 1k
vcolumn column 0 {0.6 + 0}

* columns: half-amplitude points at 260 and 270 ns, 200 fC each
icol column bl pwl(0 0 259.5n 0 260.5n 20u 269.5n 20u 270.5n 0
+ 1259.5n 0 1260.5n -20u 1269.5n -20u 1270.5n 0)
rcol bl column 2meg
cbl bl 0 1p
icol_rfc column bl_rfc pwl(0 0 259.5n 0 260.5n 20u 269.5n 20u 270.5n 0
+ 1259.5n 0 1260.5n -20u 1269.5n -20u 1270.5n 0)
rcol_rfc bl_rfc column 2meg
cbl_rfc bl_rfc 0 1p

* Phases from the timing generator. SMP starts high, so that HOLD is driven
* at the operating point, which does not converge with it floating.
vrst rst_source 0 pulse({vdd} 0 249.5n 1n 1n 749n 1u)
rrst rst_source rst 500
rrst_rfc rst_source rst_rfc 500
vsmp smp_source 0 pulse({vdd} 0 949.5n 1n 1n 199n 1u)
rsmp smp_source smp 500
rsmp_rfc smp_source smp_rfc 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator
xrfc vdd_rfc 0 iref_rfc vref_rfc bl_rfc rst_rfc smp_rfc out_rfc hold_rfc lift_integrator_rfc

* step grid
* ngspice keeps one maximum step for the whole run, so the corners of these
* unloaded pulses hold it to 0.1 ns from 255 to 320 ns of each cycle
vgrid0 grid0 0 pulse(0 1 255n 0.1n 0.1n 0.1n 0.4n 163)
rgrid0 grid0 0 1meg
vgrid1 grid1 0 pulse(0 1 1255n 0.1n 0.1n 0.1n 0.4n 163)
rgrid1 grid1 0 1meg

.options reltol=1e-5 chgtol=1e-17 method=gear
.control
save v(out) v(out_rfc) i(vdd) i(vdd_rfc) v(xrfc.xcore.xota.fb)
save @n.xrfc.xcore.xota.xm6.nsg13_lv_pmos[ids] @n.xrfc.xcore.xota.xm10.nsg13_lv_nmos[ids]
tran 0.1n 2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata baseline.dat v(out) v(out_rfc)

* quiescent current, reset phase of cycle 0
meas tran idd_a avg i(vdd) from=50n to=140n
meas tran idd_rfc_a avg i(vdd_rfc) from=50n to=140n
let iq_ratio = idd_a / idd_rfc_a
print iq_ratio

* Output current and FB of the baseline alone: lift_ota is simulated
* extracted, where device probes and inner nets do not exist (largesignal
* prints both amplifiers' peak current).
let iout_rfc = @n.xrfc.xcore.xota.xm6.nsg13_lv_pmos[ids] - @n.xrfc.xcore.xota.xm10.nsg13_lv_nmos[ids]
meas tran iout_down_rfc_a min iout_rfc from=255n to=400n
meas tran iout_up_rfc_a max iout_rfc from=1255n to=1400n
let ipeak_up_rfc_ua = iout_up_rfc_a * 1e6
let ipeak_down_rfc_ua = -iout_down_rfc_a * 1e6
print ipeak_up_rfc_ua ipeak_down_rfc_ua
meas tran vfb_down_rfc_v min v(xrfc.xcore.xota.fb) from=255n to=400n
meas tran vfb_up_rfc_v min v(xrfc.xcore.xota.fb) from=1255n to=1400n
let vfb = vector(2)
let vfb[0] = vfb_down_rfc_v
let vfb[1] = vfb_up_rfc_v
let vfb_min_rfc_v = vecmin(vfb)
print vfb_min_rfc_v
.endc
.end
