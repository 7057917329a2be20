* liftslew follower

* ngspice gives no small-signal device currents, so this copy of lift_ota
* carries 0 V probes in the drains of M1a and M3A and must be kept equal to
* the cell apart from them
.subckt lift_ota_probed VDD VSS INP INN OUT VBN VCN VCP
XM0 tail VBN VSS VSS sg13_lv_nmos w=10.4u l=2u ng=2 m=1
XM1a DA_M1a INP tail VSS sg13_lv_nmos w=4.5u l=1.35u ng=1 m=1
XM1b FA INP tail VSS sg13_lv_nmos w=4.5u l=1.35u ng=1 m=1
XM2a DB INN tail VSS sg13_lv_nmos w=4.5u l=1.35u ng=1 m=1
XM2b FB INN tail VSS sg13_lv_nmos w=4.5u l=1.35u ng=1 m=1
XM3B DA CM VDD VDD sg13_lv_pmos w=4.5u l=0.3u ng=3 m=1
XM4B DB CM VDD VDD sg13_lv_pmos w=4.5u l=0.3u ng=3 m=1
XR1 DA CM VSS rppd w=0.5u l=90u m=1 b=0
XR2 DB CM VSS rppd w=0.5u l=90u m=1 b=0
XM3A FB_M3A DA VDD VDD sg13_lv_pmos w=13.5u l=0.3u ng=9 m=1
XM4A FA DB VDD VDD sg13_lv_pmos w=13.5u l=0.3u ng=9 m=1
XM5 NA VCP FA VDD sg13_lv_pmos w=12u l=0.5u ng=3 m=1
XM6 OUT VCP FB VDD sg13_lv_pmos w=12u l=0.5u ng=3 m=1
XM9 NA VCN SC VSS sg13_lv_nmos w=24u l=1u ng=4 m=1
XM7 SC NA VSS VSS sg13_lv_nmos w=3u l=1.35u ng=1 m=1
XM10 OUT VCN SD VSS sg13_lv_nmos w=24u l=1u ng=4 m=1
XM8 SD NA VSS VSS sg13_lv_nmos w=3u l=1.35u ng=1 m=1
vprobe_m1a DA DA_M1a 0
vprobe_m3a FB_M3A FB 0
.ends

* supply, bias and references
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
xbias vdd 0 iref vbn vbp lift_bias
xcascode vdd 0 vbp 0 vcn vcp lift_cascode
vinp inp_source 0 dc {0.6 + 0} ac 0.5
rinp inp_source inp 1k
vtarget target 0 {0.6 + 0}

* amplifier, OUT held at 0.6 V
xdut vdd 0 inp inn out vbn vcn vcp lift_ota_probed
vout out target 0

* dc servo
* INN is steered until the holding source carries no current, which puts the
* amplifier at its balanced point. The 1 GOhm and 1 F filter keeps the servo
* out of the ac run.
bservo drive 0 v = v(inp) + 0.1 * tanh(1e7 * i(vout))
rservo drive servo 1g
cservo servo 0 1
vac inn_source servo dc 0 ac 0.5 180
rinn inn_source inn 1k

.control
op
let gm3a = @n.xdut.xm3a.nsg13_lv_pmos[gm]
let r1 = @n.xdut.xr1.nr1[r_ac]
let gm3a_r = gm3a * r1
let gm3a_us = gm3a * 1e6
let r1_kohm = r1 / 1e3
let idle_m3a_ua = i(v.xdut.vprobe_m3a) * 1e6
let idle_m1a_ua = i(v.xdut.vprobe_m1a) * 1e6
print gm3a_r gm3a_us r1_kohm idle_m3a_ua idle_m1a_ua

ac dec 20 1k 10g
let gain = i(v.xdut.vprobe_m3a) / i(v.xdut.vprobe_m1a)
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata follower.dat gain_re gain_im
.endc
.end
