v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 2.1 uA,
the tail mirrors it 6.2x} -190 290 0 0 0.2 0.2 {}
T {10 kOhm, keeps tail-gate
kicks off the reference pin} 250 50 0 0 0.2 0.2 {}
T {1 pF, holds the tail
gate's kick under 10 mV} 195 270 0 0 0.2 0.2 {}
T {a quarter of MN1,
0.5 uA into the VBP diode} 440 270 0 0 0.2 0.2 {}
T {VBP diode, each column's
MPM mirrors it twice} 440 -230 0 0 0.2 0.2 {}
T {estimated wire loads
1 fF for each device terminal on the net, at least 2 fF} -40 560 0 0 0.25 0.25 {}
N -200 -300 640 -300 {}
N -200 360 640 360 {}
N -120 160 20 160 {}
N 20 160 20 210 {}
N 20 190 100 190 {}
N 100 190 100 240 {}
N 60 240 100 240 {}
N 100 240 220 240 {}
N 220 240 380 240 {}
N 20 240 20 270 {}
N 20 270 20 360 {}
N 220 230 220 240 {}
N 220 170 220 110 {}
N 220 110 340 110 {}
N 340 110 380 110 {}
N 340 110 340 140 {}
N 340 200 340 360 {}
N 420 240 420 270 {}
N 420 270 420 360 {}
N 420 -230 420 -300 {}
N 420 -200 420 -230 {}
N 420 -170 420 210 {}
N 380 -200 340 -200 {}
N 340 -200 340 -120 {}
N 340 -120 420 -120 {}
N 420 -60 560 -60 {}
N 0 610 0 590 {}
N 0 670 0 700 {}
N 130 610 130 590 {}
N 130 670 130 700 {}
N 260 610 260 590 {}
N 260 670 260 700 {}
N -40 700 260 700 {}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 360 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 1 {name=MN1
w=2u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -120 160 0 0 {name=p3 lab=IREF}
C {sg13g2_pr/rppd.sym} 220 200 2 1 {name=RF
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=10.4k
}
C {devices/opin.sym} 380 110 0 0 {name=p4 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 340 170 0 0 {name=CDB
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MN2
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB
w=0.5u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/opin.sym} 560 -60 0 0 {name=p5 lab=VBP}
C {devices/capa.sym} 0 640 0 0 {name=CW_IREF
m=1
value=4f
}
C {devices/lab_pin.sym} 0 590 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/capa.sym} 130 640 0 0 {name=CW_VBN
m=1
value=2f
}
C {devices/lab_pin.sym} 130 590 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/capa.sym} 260 640 0 0 {name=CW_VBP
m=1
value=3f
}
C {devices/lab_pin.sym} 260 590 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -40 700 0 0 {name=l4 sig_type=std_logic lab=VSS}
