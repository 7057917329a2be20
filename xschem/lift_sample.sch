v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inverter for SMP's complement} 40 -220 0 0 0.2 0.2 {}
T {p side of the gate, twice
the width of the n side} 300 -150 0 0 0.2 0.2 {}
T {n side of the gate, L 0.5 um keeps
R_on under 10 kOhm at slow_cold} 560 -150 0 0 0.2 0.2 {}
T {half-size dummies take back
the channel charge on HOLD} 520 270 0 0 0.2 0.2 {}
T {hold 0.5 pF,
stands in for
the column ADC} 920 180 0 0 0.2 0.2 {}
T {No device carries a quiescent current.} -140 380 0 0 0.25 0.25 {}
T {estimated wire loads
1 fF for each device terminal on the net, at least 2 fF} -40 470 0 0 0.25 0.25 {}
N -160 -260 1060 -260 {}
N -160 340 1060 340 {}
N 20 -140 20 -260 {}
N 20 -110 20 -140 {}
N 20 140 20 340 {}
N 20 110 20 140 {}
N -20 -110 -60 -110 {}
N -60 -110 -60 110 {}
N -60 110 -20 110 {}
N -120 0 -60 0 {}
N 20 -80 20 80 {}
N 20 0 280 0 {}
N 240 -80 740 -80 {}
N 320 -30 320 -80 {}
N 740 -30 740 -80 {}
N 320 30 320 80 {}
N 740 30 740 80 {}
N 320 80 900 80 {}
N 320 0 430 0 {}
N 740 0 630 0 {}
N 320 170 320 80 {}
N 320 230 500 230 {}
N 500 230 500 80 {}
N 200 0 200 200 {}
N 200 200 280 200 {}
N 320 200 430 200 {}
N 740 170 740 80 {}
N 740 230 560 230 {}
N 560 230 560 80 {}
N 740 200 630 200 {}
N 900 140 900 340 {}
N 900 80 1000 80 {}
N 0 570 0 550 {}
N 0 630 0 660 {}
N 130 570 130 550 {}
N 130 630 130 660 {}
N 260 570 260 550 {}
N 260 630 260 660 {}
N 390 570 390 550 {}
N 390 630 390 660 {}
N -40 660 390 660 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MI1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=MI2
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 1 {name=MN
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 2 1 {name=MP
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MND
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 200 2 0 {name=MPD
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 900 110 0 0 {name=CH
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {devices/capa.sym} 0 600 0 0 {name=CW_IN
m=1
value=2f
}
C {devices/capa.sym} 130 600 0 0 {name=CW_SMP
m=1
value=4f
}
C {devices/capa.sym} 260 600 0 0 {name=CW_HOLD
m=1
value=7f
}
C {devices/capa.sym} 390 600 0 0 {name=CW_SMPB
m=1
value=4f
}
C {devices/iopin.sym} -160 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 340 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -120 0 0 0 {name=p4 lab=SMP}
C {devices/lab_wire.sym} 110 0 0 0 {name=l1 sig_type=std_logic lab=SMPB}
C {devices/ipin.sym} 240 -80 0 0 {name=p3 lab=IN}
C {devices/lab_pin.sym} 430 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 630 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 1 {name=l4 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 430 200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 200 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 200 0 1 {name=l7 sig_type=std_logic lab=SMP}
C {devices/opin.sym} 1000 80 0 0 {name=p5 lab=HOLD}
C {devices/lab_pin.sym} 0 550 0 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 130 550 0 0 {name=l9 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 260 550 0 0 {name=l10 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 390 550 0 0 {name=l11 sig_type=std_logic lab=SMPB}
C {devices/lab_pin.sym} -40 660 0 0 {name=l12 sig_type=std_logic lab=VSS}
