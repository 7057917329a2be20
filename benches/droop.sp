* liftslew droop
.include $ROOT/spice/lift_integrator.spice

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
vcolumn column 0 {0.6 + 0}

* column: quiet, then -4 uA for 50 ns (OUT to the top), then quiet
icol column bl pwl(0 0 1259.5n 0 1260.5n -4u 1309.5n -4u 1310.5n 0)
rcol bl column 2meg
cbl bl 0 1p

* phases
vrst rst_source 0 pulse({vdd} 0 249.5n 1n 1n 749n 1u)
rrst rst_source rst 500
vsmp smp_source 0 pulse({vdd} 0 949.5n 1n 1n 199n 1u)
rsmp smp_source smp 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator

* Leakage copy: the OTA and lift_feedback with INN held at 0.6 V through two
* probes, and OUT held by a source at the level that the integrator's OUT has
* at 390 ns of each cycle. With both plates held, Cf carries no current, so
* the probes read the leakage of every device on INN.
iref_copy vdd iref_copy 2u
riref_copy vdd iref_copy 10meg
xbias_copy vdd 0 iref_copy vbn_copy vbp_copy lift_bias
xcascode_copy vdd 0 vbp_copy 0 vcn_copy vcp_copy lift_cascode
vinn_held inn_held 0 {0.6 + 0}
vprobe_ota inn_held inn_ota 0
vprobe_feedback inn_held inn_feedback 0
xota_copy vdd 0 vref inn_ota out_held vbn_copy vcn_copy vcp_copy lift_ota
xfeedback_copy inn_feedback out_held rst_copy vdd 0 lift_feedback
vrst_copy rst_copy_source 0 pulse({vdd} 0 249.5n 1n 1n 749n 1u)
rrst_copy rst_copy_source rst_copy 500
crst_copy rst_copy 0 5f
cinn_copy inn_held 0 5f

* OUT's level, tracked until 390 ns of each cycle and then held
eout_buffer out_buffer 0 out 0 1
vtrack track 0 pulse(1 0 389.5n 1n 1n 609n 1u)
strack out_buffer out_sampled track 0 track_switch
.model track_switch sw vt=0.5 vh=0 ron=1k roff=1e16
csampled out_sampled 0 1p
eout_held out_held 0 out_sampled 0 1

.options reltol=1e-5 chgtol=1e-17 method=gear
.control
save v(out) v(bl) v(vref) v(out_held) i(vprobe_ota) i(vprobe_feedback)
tran 0.1n 3u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(out) v(bl) v(vref) v(out_held) i(vprobe_ota) i(vprobe_feedback)
.endc
.end
