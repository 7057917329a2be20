* liftslew noise

* supply and reference
vdd vdd 0 {vdd}
vinp inp_source 0 {0.6 + 0}
rinp inp_source inp 1k
iref vdd iref 2u
riref vdd iref 10meg

* amplifier held at OUT 0.6 V as in the openloop bench
xbias vdd 0 iref vbn vbp lift_bias
xcascode vdd 0 vbp 0 vcn vcp lift_cascode
xota vdd 0 inp inn out vbn vcn vcp lift_ota
cload out 0 1p
lservo out inn 1g
cdrive drive inn 1
vdrive drive 0 dc 0 ac 1

* The input source's own 1 kOhm is left in: it adds 4 nV/rtHz, which the
* integrator's VREF driver also has.
* The last argument of noise (one point per summary) makes ngspice keep each
* device's output noise. The post groups the devices by the nets in the
* expanded listing, because the extracted OTA numbers them afresh.
.control
noise v(out) vdrive dec 20 1k 100meg 1
setplot noise1
let vn = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat vn
set filetype=ascii
write noise_contributions.raw
listing expand > noise_devices.txt
.endc
.end
