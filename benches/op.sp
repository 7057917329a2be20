* liftslew op
.include $ROOT/spice/lift_integrator.spice

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 2u
riref vdd iref 10meg
vref vref_source 0 {0.6 + 0}
rvref vref_source vref 1k
vcolumn column 0 {0.6 + 0}

* quiet column
rcol bl column 2meg
cbl bl 0 1p

* integrating, hold tracking
vrst rst_source 0 0
rrst rst_source rst 500
vsmp smp_source 0 {vdd}
rsmp smp_source smp 500

xdut vdd 0 iref vref bl rst smp out hold lift_integrator

* With the reset switch open nothing sets OUT at dc, so the 1 GH inductor
* closes the loop at dc alone and OUT rests at VREF plus the offset.
lservo out bl 1g

.include $ROOT/benches/da_pole.inc

.control
op
echo "out_v = $&v(out)"

echo "cell device ids gm vds vdss vth" > op.dat
foreach device xm0 xm1a xm1b xm2a xm2b xm7 xm8 xm9 xm10
  let ids = @n.xdut.xcore.xota.{$device}.nsg13_lv_nmos[ids]
  let gm = @n.xdut.xcore.xota.{$device}.nsg13_lv_nmos[gm]
  let vds = @n.xdut.xcore.xota.{$device}.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xota.{$device}.nsg13_lv_nmos[vdss]
  let vth = @n.xdut.xcore.xota.{$device}.nsg13_lv_nmos[vth]
  echo "lift_ota $device $&ids $&gm $&vds $&vdss $&vth" >> op.dat
end
foreach device xm3b xm4b xm3a xm4a xm5 xm6
  let ids = @n.xdut.xcore.xota.{$device}.nsg13_lv_pmos[ids]
  let gm = @n.xdut.xcore.xota.{$device}.nsg13_lv_pmos[gm]
  let vds = @n.xdut.xcore.xota.{$device}.nsg13_lv_pmos[vds]
  let vdss = @n.xdut.xcore.xota.{$device}.nsg13_lv_pmos[vdss]
  let vth = @n.xdut.xcore.xota.{$device}.nsg13_lv_pmos[vth]
  echo "lift_ota $device $&ids $&gm $&vds $&vdss $&vth" >> op.dat
end
foreach device xmn1 xmn2
  let ids = @n.xdut.xcore.xbias.{$device}.nsg13_lv_nmos[ids]
  let gm = @n.xdut.xcore.xbias.{$device}.nsg13_lv_nmos[gm]
  let vds = @n.xdut.xcore.xbias.{$device}.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xbias.{$device}.nsg13_lv_nmos[vdss]
  let vth = @n.xdut.xcore.xbias.{$device}.nsg13_lv_nmos[vth]
  echo "lift_bias $device $&ids $&gm $&vds $&vdss $&vth" >> op.dat
end
foreach device xmpb
  let ids = @n.xdut.xcore.xbias.{$device}.nsg13_lv_pmos[ids]
  let gm = @n.xdut.xcore.xbias.{$device}.nsg13_lv_pmos[gm]
  let vds = @n.xdut.xcore.xbias.{$device}.nsg13_lv_pmos[vds]
  let vdss = @n.xdut.xcore.xbias.{$device}.nsg13_lv_pmos[vdss]
  let vth = @n.xdut.xcore.xbias.{$device}.nsg13_lv_pmos[vth]
  echo "lift_bias $device $&ids $&gm $&vds $&vdss $&vth" >> op.dat
end
foreach device xmn3 xmn4
  let ids = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_nmos[ids]
  let gm = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_nmos[gm]
  let vds = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_nmos[vdss]
  let vth = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_nmos[vth]
  echo "lift_cascode $device $&ids $&gm $&vds $&vdss $&vth" >> op.dat
end
foreach device xmpm xmp5 xmp3
  let ids = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_pmos[ids]
  let gm = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_pmos[gm]
  let vds = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_pmos[vds]
  let vdss = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_pmos[vdss]
  let vth = @n.xdut.xcore.xcascode.{$device}.nsg13_lv_pmos[vth]
  echo "lift_cascode $device $&ids $&gm $&vds $&vdss $&vth" >> op.dat
end

let k_da = @n.xdut.xcore.xota.xm3a.nsg13_lv_pmos[ids] / @n.xdut.xcore.xota.xm3b.nsg13_lv_pmos[ids]
let k_db = @n.xdut.xcore.xota.xm4a.nsg13_lv_pmos[ids] / @n.xdut.xcore.xota.xm4b.nsg13_lv_pmos[ids]
let gm_pole = @n.xpole.xm1a.nsg13_lv_nmos[gm]
echo "k_da = $&k_da" > followers.dat
echo "k_db = $&k_db" >> followers.dat
echo "gm_m1a = $&gm_pole" >> followers.dat

ac dec 40 100k 3g
set wr_singlescale
set wr_vecnames
let da = v(xpole.da) - v(xpole.db)
let tre = real(da)
let tim = imag(da)
wrdata op_da.dat tre tim
.endc
.end
