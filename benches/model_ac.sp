* liftslew model_ac

* supply and reference
vdd vdd 0 {vdd}
vinp inp_source 0 {0.6 + 0}
rinp inp_source inp 1k

* OTA and its own bias, with OUT servoed to the level through unity feedback
* as in the openloop testbench
.subckt model_level vdd inp out params: cload=1p
iref vdd iref 2u
riref vdd iref 10meg
xbias vdd 0 iref vbn vbp lift_bias
xcascode vdd 0 vbp 0 vcn vcp lift_cascode
xota vdd 0 inp inn out vbn vcn vcp lift_ota
cload out 0 {cload}
lservo out inn 1g
cdrive drive inn 1
vdrive drive 0 dc 0 ac 1
.ends

* two loads at 0.6 V separate the transconductance from the output capacitance
xlight vdd inp out_light model_level cload=0.5p
xheavy vdd inp out_heavy model_level cload=2p

* static transfer: the shift source sets OUT from 0.9 down to 0.3 V while
* INN stays near INP
iref vdd iref 2u
riref vdd iref 10meg
xbias vdd 0 iref vbn vbp lift_bias
xcascode vdd 0 vbp 0 vcn vcp lift_cascode
xota vdd 0 inp inn out vbn vcn vcp lift_ota
cload out 0 1p
vshift inn out 0

.control
ac dec 20 1k 3g
let light = -v(out_light) / v(xlight.inn)
let heavy = -v(out_heavy) / v(xheavy.inn)
let light_re = real(light)
let light_im = imag(light)
let heavy_re = real(heavy)
let heavy_im = imag(heavy)
let input_admittance = i(v.xlight.vdrive) / v(xlight.inn)
let input_re = real(input_admittance)
let input_im = imag(input_admittance)
set wr_singlescale
set wr_vecnames
wrdata model_ac.dat light_re light_im heavy_re heavy_im input_re input_im

dc vshift -0.3 0.3 0.005
let out_level = v(out)
let input_difference = v(inn) - v(inp)
let input_current = -i(vshift)
wrdata model_static.dat out_level input_difference input_current
.endc
.end
