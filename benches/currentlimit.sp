* liftslew currentlimit

* supply and input drive
vdd vdd 0 {vdd}
vcommon common 0 {0.6 + 0}
vdiff diff 0 0
einp inp_source common diff 0 0.5
einn inn_source common diff 0 -0.5

* sourcing amplifier, OUT held at 0.80 V
iref_hi vdd iref_hi 2u
riref_hi vdd iref_hi 10meg
xbias_hi vdd 0 iref_hi vbn_hi vbp_hi lift_bias
xcascode_hi vdd 0 vbp_hi 0 vcn_hi vcp_hi lift_cascode
rinp_hi inp_source inp_hi 1k
rinn_hi inn_source inn_hi 1k
xota_hi vdd 0 inp_hi inn_hi out_hi vbn_hi vcn_hi vcp_hi lift_ota
vout_hi out_hi 0 {0.8 + 0}

* sinking amplifier, OUT held at 0.40 V
iref_lo vdd iref_lo 2u
riref_lo vdd iref_lo 10meg
xbias_lo vdd 0 iref_lo vbn_lo vbp_lo lift_bias
xcascode_lo vdd 0 vbp_lo 0 vcn_lo vcp_lo lift_cascode
rinp_lo inp_source inp_lo 1k
rinn_lo inn_source inn_lo 1k
xota_lo vdd 0 inp_lo inn_lo out_lo vbn_lo vcn_lo vcp_lo lift_ota
vout_lo out_lo 0 {0.4 + 0}

.control
save v(vdd) v(xota_hi.fb) v(xota_lo.fa) i(vout_hi) i(vout_lo)
dc vdiff -0.3 0.3 0.01

* a holding source reads positive when the amplifier drives current into it
let source_hi = i(vout_hi)
let sink_lo = -i(vout_lo)
let vdd_level = v(vdd)
let fb_hi = v(xota_hi.fb)
let fa_lo = v(xota_lo.fa)
set wr_singlescale
set wr_vecnames
wrdata currentlimit.dat source_hi sink_lo vdd_level fb_hi fa_lo
.endc
.end
