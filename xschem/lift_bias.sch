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
T {1.1 uA into the VCP stack} 440 290 0 0 0.2 0.2 {}
T {triode replica of M3A, its VSD
tracks M3A's VSDsat and leaves
35 to 70 mV of margin} 150 -200 0 0 0.2 0.2 {}
T {M6 replica at M6's density
(2.7/0.5 at 1.1 uA), VCP sits
one VSG(M6) below MP3's drain} 150 -80 0 0 0.2 0.2 {}
T {copy of MP3 and MP5,
1.1 uA into the VCN diode} 920 -200 0 0 0.2 0.2 {}
T {VCN diode, 6 um long so that
M7 and M9 each keep 30 mV or
more of VDS over VDSAT} 920 220 0 0 0.2 0.2 {}
T {1 pF, holds the tail
gate's kick under 10 mV} 195 270 0 0 0.2 0.2 {}
T {2 pF to VDD, holds the cascode
gates' kick under 10 mV (270 ns to
settle); at power-up VCN starts at
VDD and MN3 pulls it down fast} 920 -130 0 0 0.2 0.2 {}
T {1.5 pF to VSS, holds
VCP's kick under 10 mV;
at power-up VCP starts
low and MP5 lifts it fast} 620 160 0 0 0.2 0.2 {}
T {estimated wire loads
1 fF for each device terminal on the net, at least 2 fF} -40 510 0 0 0.25 0.25 {}
N -200 -300 1160 -300 {}
N -200 360 1160 360 {}
N 20 270 20 360 {}
N 20 240 20 270 {}
N -120 160 20 160 {}
N 20 160 20 210 {}
N 20 190 100 190 {}
N 100 190 100 240 {}
N 220 230 220 240 {}
N 220 170 220 110 {}
N 220 110 340 110 {}
N 340 110 380 110 {}
N 340 110 340 140 {}
N 340 200 340 360 {}
N 420 270 420 360 {}
N 420 240 420 270 {}
N 60 240 100 240 {}
N 100 240 220 240 {}
N 220 240 380 240 {}
N 420 -210 420 -300 {}
N 420 -180 420 -210 {}
N 420 -150 420 -90 {}
N 420 -30 420 210 {}
N 420 -60 380 -60 {}
N 800 -210 800 -300 {}
N 800 -180 800 -210 {}
N 800 -150 800 -90 {}
N 800 -30 800 210 {}
N 800 -60 840 -60 {}
N 800 270 800 360 {}
N 800 240 800 270 {}
N 760 240 720 240 {}
N 720 240 720 100 {}
N 720 100 800 100 {}
N 800 20 900 20 {}
N 900 20 1000 20 {}
N 900 -40 900 -300 {}
N 460 -180 760 -180 {}
N 600 -180 600 20 {}
N 420 20 600 20 {}
N 600 -40 640 -40 {}
N 600 20 600 80 {}
N 600 140 600 360 {}
N 460 -60 600 -60 {}
N 600 -60 760 -60 {}
N 0 610 0 590 {}
N 0 670 0 700 {}
N 130 610 130 590 {}
N 130 670 130 700 {}
N 260 610 260 590 {}
N 260 670 260 700 {}
N 390 610 390 590 {}
N 390 670 390 700 {}
N -40 700 650 700 {}
N 520 610 520 590 {}
N 520 670 520 700 {}
N 650 610 650 590 {}
N 650 670 650 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 1 {name=MN1
w=2u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MN2
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -180 0 1 {name=MP3
w=0.5u
l=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -180 0 0 {name=MP4
w=0.5u
l=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 1 {name=MP5
w=2.7u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -60 0 0 {name=MP6
w=2.7u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/capa.sym} 520 640 0 0 {name=CW_REP
m=1
value=2f
}
C {devices/capa.sym} 650 640 0 0 {name=CW_COPY
m=1
value=2f
}
C {devices/lab_pin.sym} 520 590 0 0 {name=l8 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 650 590 0 0 {name=l9 sig_type=std_logic lab=COPY}
C {devices/lab_wire.sym} 420 -120 0 0 {name=l10 sig_type=std_logic lab=REP}
C {devices/lab_wire.sym} 800 -120 0 0 {name=l11 sig_type=std_logic lab=COPY}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=MN3
w=0.5u
l=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/capa.sym} 0 640 0 0 {name=CW_IREF
m=1
value=4f
}
C {devices/capa.sym} 130 640 0 0 {name=CW_VBN
m=1
value=2f
}
C {devices/capa.sym} 260 640 0 0 {name=CW_VCN
m=1
value=4f
}
C {devices/capa.sym} 390 640 0 0 {name=CW_VCP
m=1
value=7f
}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 360 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -120 160 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 380 110 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 1000 20 0 0 {name=p5 lab=VCN}
C {devices/opin.sym} 640 -40 0 0 {name=p6 lab=VCP}
C {devices/lab_pin.sym} 0 590 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 130 590 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 260 590 0 0 {name=l3 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 390 590 0 0 {name=l4 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -40 700 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 340 170 0 0 {name=CDB
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 900 -10 0 0 {name=CDN
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 110 0 0 {name=CDP
model=cap_cmim
w=31.6e-6
l=31.6e-6
m=1
spiceprefix=X
}
