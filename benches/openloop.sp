* liftslew openloop

* supply and reference
vdd vdd 0 {vdd}
vinp inp_source 0 {0.6 + 0}
rinp inp_source inp 1k

* The 1 GH inductor holds OUT at dc through unity feedback, and the shift
* source moves that level to the target while INN stays near INP. The 1 F
* capacitor brings the ac drive onto INN above the servo's corner.
.subckt openloop_level vdd inp out params: level=0.6
iref vdd iref 2u
riref vdd iref 10meg
xbias vdd 0 iref vbn vbp lift_bias
xcascode vdd 0 vbp 0 vcn vcp lift_cascode
xota vdd 0 inp inn out vbn vcn vcp lift_ota
cload out 0 1p
lservo out servo 1g
vshift inn servo {0.6 - level}
cdrive drive inn 1
vdrive drive 0 dc 0 ac 1
.ends

xmid vdd inp out_mid openloop_level level=0.6
xlo vdd inp out_lo openloop_level level=0.35
xhi vdd inp out_hi openloop_level level=0.83
xtop vdd inp out_top openloop_level level=0.88

.control
op
echo "out_mid_v = $&v(out_mid)"
echo "out_lo_v = $&v(out_lo)"
echo "out_hi_v = $&v(out_hi)"
echo "out_top_v = $&v(out_top)"

ac dec 20 10 3g
let gain_mid = -v(out_mid) / v(xmid.inn)
let gain_lo = -v(out_lo) / v(xlo.inn)
let gain_hi = -v(out_hi) / v(xhi.inn)
let gain_top = -v(out_top) / v(xtop.inn)
let mid_re = real(gain_mid)
let mid_im = imag(gain_mid)
let lo_re = real(gain_lo)
let lo_im = imag(gain_lo)
let hi_re = real(gain_hi)
let hi_im = imag(gain_hi)
let top_re = real(gain_top)
let top_im = imag(gain_top)
set wr_singlescale
set wr_vecnames
wrdata openloop.dat mid_re mid_im lo_re lo_im hi_re hi_im top_re top_im
.endc
.end
