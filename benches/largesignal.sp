* liftslew largesignal

* supply and input step, half-amplitude points at 200 and 1200 ns
vdd vdd 0 {vdd}
vinp inp_source 0 pwl(0 0.35 199.5n 0.35 200.5n 0.85 1199.5n 0.85 1200.5n 0.35)

* LCMFB amplifier with its own bias
iref vdd iref 2u
riref vdd iref 10meg
xbias vdd 0 iref vbn vbp lift_bias
xcascode vdd 0 vbp 0 vcn vcp lift_cascode
rinp inp_source inp 1k
xdut vdd 0 inp out out vbn vcn vcp lift_ota
vload out load 0
cload load 0 5.5p

* baseline amplifier with its own bias
iref_rfc vdd iref_rfc 2u
riref_rfc vdd iref_rfc 10meg
xbias_rfc vdd 0 iref_rfc vbn_rfc vbp_rfc lift_bias
xcascode_rfc vdd 0 vbp_rfc 0 vcn_rfc vcp_rfc lift_cascode
rinp_rfc inp_source inp_rfc 1k
xrfc vdd 0 inp_rfc out_rfc out_rfc vbn_rfc vcn_rfc vcp_rfc lift_ota_rfc
vload_rfc out_rfc load_rfc 0
cload_rfc load_rfc 0 5.5p

* step grid
* ngspice keeps one maximum step for the whole run, so the corners of these
* unloaded pulses hold it to 0.1 ns from 5 ns before each input edge to
* 135 ns after it
vgrid0 grid0 0 pulse(0 1 195n 0.1n 0.1n 0.1n 0.4n 350)
rgrid0 grid0 0 1meg
vgrid1 grid1 0 pulse(0 1 1195n 0.1n 0.1n 0.1n 0.4n 350)
rgrid1 grid1 0 1meg

.options reltol=1e-5 chgtol=1e-17 method=gear
.control
save v(out) v(out_rfc) i(vload) i(vload_rfc) v(vbn) v(vcn) v(vcp)
tran 0.1n 2.2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata largesignal.dat v(out) v(out_rfc) i(vload) i(vload_rfc) v(vbn) v(vcn) v(vcp)
.endc
.end
