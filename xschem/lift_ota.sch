v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {8.6 uA, matched to M3A} -1270 -650 0 0 0.2 0.2 {}
T {cascode 5.2 uA, small gate
keeps the FA pole high} -1270 -490 0 0 0.2 0.2 {}
T {mirror cascode 5.2 uA, wide
for a low VDSAT at rest and
room at the falling peak} -1270 -330 0 0 0.2 0.2 {}
T {mirror input 5.0 uA, 4 um2
for offset, W/L 2.2 between
the hold-open phase margin
and the offset at fast_hot} -1270 130 0 0 0.2 0.2 {}
T {8.6 uA, nine fingers of M3B's
unit, so K stays near 2.8
over corners, and the short
L keeps the DA pole high} 1110 -650 0 0 0.2 0.2 {}
T {cascode 5.2 uA, small gate
keeps the FB pole high} 1110 -490 0 0 0.2 0.2 {}
T {mirror cascode 5.2 uA, wide
for a low VDSAT at rest and
room at the falling peak} 1110 -330 0 0 0.2 0.2 {}
T {mirror output 5.0 uA,
matched to M7} 1110 130 0 0 0.2 0.2 {}
T {follower input 3.1 uA,
matched to M3B} -510 -650 0 0 0.2 0.2 {}
T {follower input 3.1 uA, three
fingers of the unit 1.5/0.3,
L as M3A's so K holds} 370 -650 0 0 0.2 0.2 {}
T {46 kOhm,
matched to R1} -240 -340 0 0 0.2 0.2 {}
T {46 kOhm, sets gm3A R and
the DA pole against the
hold-open crossover} 95 -340 0 0 0.2 0.2 {}
T {input half, 6 um2
for offset, 3.4 uA} -640 0 0 0 0.2 0.2 {}
T {input half, 6 um2
for offset, 3.1 uA} -260 0 0 0 0.2 0.2 {}
T {input half, 6 um2
for offset, 3.1 uA} 150 0 0 0 0.2 0.2 {}
T {input half, 6 um2
for offset, 3.4 uA} 500 0 0 0 0.2 0.2 {}
T {tail 13.0 uA,
6.2x the reference} 20 90 0 0 0.2 0.2 {}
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
N -260 -500 -80 -500 {}
N -80 -500 -80 -450 {}
N -80 -390 -80 -350 {}
N -80 -350 0 -350 {}
N 260 -500 80 -500 {}
N 80 -500 80 -450 {}
N 80 -390 80 -350 {}
N 80 -350 0 -350 {}
N 0 -350 0 -620 {}
N -220 -620 220 -620 {}
N -920 -380 -800 -380 {}
N -800 -380 -800 160 {}
N -800 160 800 160 {}
N 920 -380 1160 -380 {}
N -640 -20 640 -20 {}
N 0 10 0 -20 {}
N 0 40 0 70 {}
N 0 70 0 110 {}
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
C {sg13g2_pr/rppd.sym} 80 -420 0 0 {name=R1
w=0.5u
l=90u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=46.3k
}
C {sg13g2_pr/rppd.sym} -80 -420 0 1 {name=R2
w=0.5u
l=90u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=46.3k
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
C {devices/lab_wire.sym} 0 -560 0 0 {name=l15 sig_type=std_logic lab=CM}
C {devices/lab_wire.sym} -860 -380 0 0 {name=l17 sig_type=std_logic lab=NA}
C {devices/opin.sym} 1160 -380 0 0 {name=p5 lab=OUT}
C {devices/lab_wire.sym} 120 -20 0 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 110 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -40 40 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -680 -100 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -100 0 0 {name=p4 lab=INN}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l20 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -880 -460 0 1 {name=l22 sig_type=std_logic lab=VCP}
C {devices/ipin.sym} 880 -460 0 0 {name=p8 lab=VCP}
C {devices/lab_pin.sym} -880 -300 0 1 {name=l23 sig_type=std_logic lab=VCN}
C {devices/ipin.sym} 880 -300 0 0 {name=p7 lab=VCN}
