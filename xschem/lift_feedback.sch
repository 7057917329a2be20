v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inverter for RST's complement,
raises RSTB after MR opens} 40 -250 0 0 0.2 0.2 {}
T {MOS capacitor, gate on INN,
gives back MR's channel charge
as RSTB rises, depleted while
integrating, 5 pA at ff 1.32 V 85 C} 230 100 0 0 0.2 0.2 {}
T {reset switch, long channel,
4.9 kOhm at slow_cold,
3 pA off at ff 1.32 V 85 C} 700 130 0 0 0.2 0.2 {}
T {Cf 0.8 pF,
top plate on INN} 1060 -70 0 0 0.2 0.2 {}
T {0.32 pF load, holds
the hold-open margin
at fast} 1195 200 0 0 0.2 0.2 {}
T {bottom plate
estimate} 1350 200 0 0 0.2 0.2 {}
T {No device carries a quiescent current.} -140 340 0 0 0.25 0.25 {}
T {estimated wire loads
1 fF for each device terminal on the net, at least 2 fF} -40 470 0 0 0.25 0.25 {}
T {reset load, 1.5 pF on OUT
while RST is high, lowers
the reset crossovers and
keeps the reset offset} 1640 190 0 0 0.2 0.2 {}
N -160 -280 1700 -280 {}
N -160 300 1700 300 {}
N 20 -150 20 -280 {}
N 20 -120 20 -150 {}
N 20 150 20 300 {}
N 20 120 20 150 {}
N -20 -120 -60 -120 {}
N -60 -120 -60 120 {}
N -60 120 -20 120 {}
N -120 0 -60 0 {}
N 20 -90 20 90 {}
N 200 -100 1040 -100 {}
N 250 -100 250 0 {}
N 250 0 280 0 {}
N 20 0 200 0 {}
N 200 0 200 80 {}
N 200 80 470 80 {}
N 470 80 470 50 {}
N 470 50 470 -50 {}
N 320 -30 320 -50 {}
N 320 -50 470 -50 {}
N 320 30 320 50 {}
N 320 50 470 50 {}
N 320 0 360 0 {}
N 720 -30 720 -100 {}
N 1040 -30 1040 -100 {}
N 720 30 720 100 {}
N 1040 30 1040 100 {}
N 720 0 830 0 {}
N 720 100 1040 100 {}
N 1040 100 1180 100 {}
N 1180 100 1330 100 {}
N 1330 100 1420 100 {}
N 1180 160 1180 300 {}
N 1330 160 1330 300 {}
N 0 570 0 550 {}
N 0 630 0 660 {}
N 130 570 130 550 {}
N 130 630 130 660 {}
N 260 570 260 550 {}
N 260 630 260 660 {}
N 390 570 390 550 {}
N 390 630 390 660 {}
N -40 660 520 660 {}
N 1420 100 1500 100 {}
N 1500 100 1700 100 {}
N 1500 160 1500 180 {}
N 1500 130 1580 130 {}
N 1500 240 1500 300 {}
N 520 570 520 550 {}
N 520 630 520 660 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CF
model=cap_cmim
w=23.05e-6
l=23.05e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MR
w=5u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MD
w=2.4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MI1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MI2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1180 130 0 0 {name=CL
model=cap_cmim
w=14.6e-6
l=14.6e-6
m=1
spiceprefix=X
}
C {devices/capa.sym} 1330 130 0 0 {name=CBP
m=1
value=5f
}
C {devices/capa.sym} 0 600 0 0 {name=CW_INN
m=1
value=3f
}
C {devices/capa.sym} 130 600 0 0 {name=CW_OUT
m=1
value=4f
}
C {devices/capa.sym} 260 600 0 0 {name=CW_RST
m=1
value=4f
}
C {devices/capa.sym} 390 600 0 0 {name=CW_RSTB
m=1
value=4f
}
C {devices/iopin.sym} -160 -280 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -160 300 0 1 {name=p5 lab=VSS}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} 200 -100 0 0 {name=p1 lab=INN}
C {devices/lab_wire.sym} 110 0 0 0 {name=l1 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 360 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l3 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 830 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 1700 100 0 0 {name=p2 lab=OUT}
C {devices/lab_pin.sym} 0 550 0 0 {name=l5 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 130 550 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 260 550 0 0 {name=l7 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 390 550 0 0 {name=l8 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} -40 660 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 130 0 0 {name=MC
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1500 210 0 0 {name=CR
model=cap_cmim
w=31.6e-6
l=31.6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l10 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1500 170 0 0 {name=l12 sig_type=std_logic lab=CR}
C {devices/capa.sym} 520 600 0 0 {name=CW_CR
m=1
value=2f
}
C {devices/lab_pin.sym} 520 550 0 0 {name=l13 sig_type=std_logic lab=CR}
