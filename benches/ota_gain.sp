* liftslew ota_gain

.include $ROOT/build/spice/lift_bias.spice
.include $ROOT/build/spice/lift_cascode.spice

* supply, reference and bias, reset switch open as in integration
vdd vdd 0 {vdd}
vinp inp_source 0 {0.6 + 0}
rinp inp_source inp 1k
iref vdd iref 2u
riref vdd iref 10meg
xbias vdd 0 iref vbn vbp lift_bias
xcascode vdd 0 vbp 0 vcn vcp lift_cascode

* The 1 GH inductor closes unity feedback at dc and holds OUT at INP. The
* 1 F capacitor brings the ac drive onto INN above the servo's corner.
xota vdd 0 inp inn out vbn vcn vcp lift_ota
cload out 0 1.5p
lservo out inn 1g
cdrive drive inn 1
vdrive drive 0 dc 0 ac 1

.control
op
echo "out_v = $&v(out)"
ac lin 1 10 10
let gain_db = db(-v(out) / v(inn))
echo "gain_db = $&gain_db"
.endc
.end
