v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {as in lift_ota,
8.6 uA} -1270 -650 0 0 0.2 0.2 {}
T {as in lift_ota,
5.2 uA} -1270 -490 0 0 0.2 0.2 {}
T {as in lift_ota,
5.2 uA} -1270 -330 0 0 0.2 0.2 {}
T {as in lift_ota,
5.2 uA} -1270 130 0 0 0.2 0.2 {}
T {as in lift_ota,
8.6 uA} 1110 -650 0 0 0.2 0.2 {}
T {as in lift_ota,
5.2 uA} 1110 -490 0 0 0.2 0.2 {}
T {as in lift_ota,
5.2 uA} 1110 -330 0 0 0.2 0.2 {}
T {as in lift_ota,
5.2 uA} 1110 130 0 0 0.2 0.2 {}
T {plain mirror input,
as in lift_ota, 3.1 uA} -510 -650 0 0 0.2 0.2 {}
T {plain mirror input,
as in lift_ota, 3.1 uA} 370 -650 0 0 0.2 0.2 {}
T {as in lift_ota,
3.4 uA} -640 0 0 0 0.2 0.2 {}
T {as in lift_ota,
3.1 uA} -260 0 0 0 0.2 0.2 {}
T {as in lift_ota,
3.1 uA} 150 0 0 0 0.2 0.2 {}
T {as in lift_ota,
3.4 uA} 500 0 0 0 0.2 0.2 {}
T {as in lift_ota,
10.8 uA} 20 90 0 0 0.2 0.2 {}
T {Slew baseline: lift_ota without R1 and R2, each mirror gate on its own DA or DB} -1280 -780 0 0 0.3 0.3 {}
T {estimated wire loads
1 fF for each device terminal on the net, at least 2 fF} -1240 430 0 0 0.25 0.25 {}
N -1280 -720 1280 -720 {}
N -1280 260 1280 260 {}
N -920 -650 -920 -720 {}
N -920 -620 -920 -650 {}
N -920 -590 -920 -490 {}
N -920 -460 -1030 -460 {}
N -920 -430 -920 -330 {}
N -920 -300 -1030 -300 {}
N -920 -270 -920 130 {}
N -920 190 -920 260 {}
N -920 160 -920 190 {}
N -880 160 -800 160 {}
N -260 -650 -260 -720 {}
N -260 -620 -260 -650 {}
N -260 -590 -260 -500 {}
N -260 -500 -520 -500 {}
N -520 -500 -520 -620 {}
N -520 -620 -880 -620 {}
N -260 -130 -260 -500 {}
N -640 -130 -640 -540 {}
N -640 -540 -920 -540 {}
N -260 -100 -150 -100 {}
N -640 -100 -530 -100 {}
N -260 -70 -260 -20 {}
N -640 -70 -640 -20 {}
N 920 -650 920 -720 {}
N 920 -620 920 -650 {}
N 920 -590 920 -490 {}
N 920 -460 1030 -460 {}
N 920 -430 920 -330 {}
N 920 -300 1030 -300 {}
N 920 -270 920 130 {}
N 920 190 920 260 {}
N 920 160 920 190 {}
N 880 160 800 160 {}
N 260 -650 260 -720 {}
N 260 -620 260 -650 {}
N 260 -590 260 -500 {}
N 260 -500 520 -500 {}
N 520 -500 520 -620 {}
N 520 -620 880 -620 {}
N 260 -130 260 -500 {}
N 640 -130 640 -540 {}
N 640 -540 920 -540 {}
N 260 -100 150 -100 {}
N 640 -100 530 -100 {}
N 260 -70 260 -20 {}
N 640 -70 640 -20 {}
N -220 -620 -180 -620 {}
N -180 -620 -180 -500 {}
N -180 -500 -260 -500 {}
N 220 -620 180 -620 {}
N 180 -620 180 -500 {}
N 180 -500 260 -500 {}
N -920 -380 -800 -380 {}
N -800 -380 -800 160 {}
N -800 160 800 160 {}
N 920 -380 1160 -380 {}
N -640 -20 640 -20 {}
N 0 10 0 -20 {}
N 0 40 0 70 {}
N 0 70 0 110 {}
N -1200 530 -1200 510 {}
N -1200 590 -1200 620 {}
N -1070 530 -1070 510 {}
N -1070 590 -1070 620 {}
N -940 530 -940 510 {}
N -940 590 -940 620 {}
N -810 530 -810 510 {}
N -810 590 -810 620 {}
N -680 530 -680 510 {}
N -680 590 -680 620 {}
N -550 530 -550 510 {}
N -550 590 -550 620 {}
N -290 530 -290 510 {}
N -290 590 -290 620 {}
N -160 530 -160 510 {}
N -160 590 -160 620 {}
N -30 530 -30 510 {}
N -30 590 -30 620 {}
N 100 530 100 510 {}
N 100 590 100 620 {}
N 230 530 230 510 {}
N 230 590 230 620 {}
N 360 530 360 510 {}
N 360 590 360 620 {}
N 490 530 490 510 {}
N 490 590 490 620 {}
N 620 530 620 510 {}
N 620 590 620 620 {}
N -1240 620 620 620 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=M0
w=10.4u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 1 {name=M1a
w=4.5u
l=1.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -100 0 0 {name=M1b
w=4.5u
l=1.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -100 0 0 {name=M2a
w=4.5u
l=1.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -100 0 1 {name=M2b
w=4.5u
l=1.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -620 0 0 {name=M3B
w=4.5u
l=0.3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -620 0 1 {name=M4B
w=4.5u
l=0.3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -620 0 0 {name=M3A
w=13.5u
l=0.3u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -620 0 1 {name=M4A
w=13.5u
l=0.3u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -460 0 1 {name=M5
w=12u
l=0.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=M6
w=12u
l=0.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -300 0 1 {name=M9
w=24u
l=1u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 160 0 1 {name=M7
w=3u
l=1.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M10
w=24u
l=1u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=M8
w=3u
l=1.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/capa.sym} -1200 560 0 0 {name=CW_INP
m=1
value=2f
}
C {devices/capa.sym} -1070 560 0 0 {name=CW_INN
m=1
value=2f
}
C {devices/capa.sym} -940 560 0 0 {name=CW_OUT
m=1
value=2f
}
C {devices/capa.sym} -810 560 0 0 {name=CW_VBN
m=1
value=2f
}
C {devices/capa.sym} -680 560 0 0 {name=CW_VCN
m=1
value=2f
}
C {devices/capa.sym} -550 560 0 0 {name=CW_VCP
m=1
value=2f
}
C {devices/capa.sym} -290 560 0 0 {name=CW_tail
m=1
value=5f
}
C {devices/capa.sym} -160 560 0 0 {name=CW_DA
m=1
value=4f
}
C {devices/capa.sym} -30 560 0 0 {name=CW_FA
m=1
value=3f
}
C {devices/capa.sym} 100 560 0 0 {name=CW_DB
m=1
value=4f
}
C {devices/capa.sym} 230 560 0 0 {name=CW_FB
m=1
value=3f
}
C {devices/capa.sym} 360 560 0 0 {name=CW_NA
m=1
value=4f
}
C {devices/capa.sym} 490 560 0 0 {name=CW_SC
m=1
value=2f
}
C {devices/capa.sym} 620 560 0 0 {name=CW_SD
m=1
value=2f
}
C {devices/iopin.sym} -1280 -720 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1280 260 0 1 {name=p2 lab=VSS}
C {devices/lab_wire.sym} -920 -565 0 0 {name=l1 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} -1030 -460 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1030 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -920 -70 0 0 {name=l4 sig_type=std_logic lab=SC}
C {devices/lab_wire.sym} -400 -500 0 0 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -150 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -530 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 920 -565 0 0 {name=l8 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1030 -460 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 920 -70 0 0 {name=l11 sig_type=std_logic lab=SD}
C {devices/lab_wire.sym} 400 -500 0 0 {name=l12 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 150 -100 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -860 -380 0 0 {name=l16 sig_type=std_logic lab=NA}
C {devices/opin.sym} 1160 -380 0 0 {name=p5 lab=OUT}
C {devices/lab_wire.sym} 120 -20 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 110 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -40 40 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -680 -100 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -100 0 0 {name=p4 lab=INN}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l19 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l20 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -880 -460 0 1 {name=l21 sig_type=std_logic lab=VCP}
C {devices/ipin.sym} 880 -460 0 0 {name=p8 lab=VCP}
C {devices/lab_pin.sym} -880 -300 0 1 {name=l22 sig_type=std_logic lab=VCN}
C {devices/ipin.sym} 880 -300 0 0 {name=p7 lab=VCN}
C {devices/lab_pin.sym} -1200 510 0 0 {name=l23 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -1070 510 0 0 {name=l24 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -940 510 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -810 510 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -680 510 0 0 {name=l27 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -550 510 0 0 {name=l28 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -290 510 0 0 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -160 510 0 0 {name=l31 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -30 510 0 0 {name=l32 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 100 510 0 0 {name=l33 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 230 510 0 0 {name=l34 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 360 510 0 0 {name=l35 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 490 510 0 0 {name=l36 sig_type=std_logic lab=SC}
C {devices/lab_pin.sym} 620 510 0 0 {name=l37 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} -1240 620 0 0 {name=l38 sig_type=std_logic lab=VSS}
