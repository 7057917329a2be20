* liftslew model_limits

* supply and input drive
vdd vdd 0 {vdd}
vcommon common 0 {0.6 + 0}
vdiff diff 0 0
einp inp_source common diff 0 0.5
einn inn_source common diff 0 -0.5

* OTA and its own bias, OUT held at the level of the model's offset
iref vdd iref 2u
riref vdd iref 10meg
xbias vdd 0 iref vbn vbp lift_bias
xcascode vdd 0 vbp 0 vcn vcp lift_cascode
rinp inp_source inp 1k
rinn inn_source inn 1k
xota vdd 0 inp inn out vbn vcn vcp lift_ota
vout out 0 {0.6 + 0}

.control
dc vdiff -0.4 0.4 0.005

* the holding source reads positive when the OTA drives current into it
let source = i(vout)
set wr_singlescale
set wr_vecnames
wrdata model_limits.dat source
.endc
.end
