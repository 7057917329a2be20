v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VCN and VCP for one column, fed from the shared VBP} -180 -690 0 0 0.3 0.3 {}
T {VCN feed, 1.1 uA,
twice the VBP diode} 110 -560 0 0 0.2 0.2 {}
T {VCN diode, 6 um long so that
M7 and M9 keep 30 mV over VDSAT} 110 520 0 0 0.2 0.2 {}
T {CDN 1.7 pF to VSS,
kick under 10 mV
at the MIM's low corner} 230 380 0 0 0.2 0.2 {}
T {triode replica of M3A,
matched to lift_ota} 410 -560 0 0 0.2 0.2 {}
T {M6 replica at M6's
density, 1.1 uA} 410 -400 0 0 0.2 0.2 {}
T {sink sized like MN3,
pulls the stack's 1.1 uA} 410 520 0 0 0.2 0.2 {}
T {CDP 1.1 pF to VDD,
VCP follows VDD steps} 530 -220 0 0 0.2 0.2 {}
T {start-up aid: an 11-times copy of both branches,
joined to the lines while P is high} 520 -680 0 0 0.25 0.25 {}
T {VBP sampled onto GA while P is high,
so the copy's gate charge stays off VBP} 580 -300 0 0 0.2 0.2 {}
T {weak pull-up,
cuts the copy} 850 -590 0 0 0.2 0.2 {}
T {11 units of MPM} 1010 -560 0 0 0.2 0.2 {}
T {weak pull-down
after release} 1100 520 0 0 0.2 0.2 {}
T {11 units of MP3
and MP5} 1210 -560 0 0 0.2 0.2 {}
T {11 units of MN4} 1210 520 0 0 0.2 0.2 {}
T {line switches: at release only the
residual of two equal diodes flows} 1340 360 0 0 0.2 0.2 {}
T {supply ramp detector: CR's current
holds R up and X low while VDD rises} 1960 -680 0 0 0.25 0.25 {}
T {timer: a third of one copy unit
(0.36 uA) charges CX} 2500 -560 0 0 0.2 0.2 {}
T {latch: X stays at VDD
after release} 2800 -560 0 0 0.2 0.2 {}
T {PD clears X} 2850 520 0 0 0.2 0.2 {}
T {CX 110 fF, releases 150 to
470 ns after VDD is full} 2990 240 0 0 0.2 0.2 {}
T {P = NOR(X, PD), sharpened, and PB} 3100 -680 0 0 0.25 0.25 {}
T {No device of the aid carries current once P is low.} 3100 660 0 0 0.25 0.25 {}
T {estimated wire loads
1 fF for each device terminal on the net, at least 2 fF} -40 720 0 0 0.25 0.25 {}
N -200 -600 3700 -600 {}
N -200 600 3700 600 {}
N 20 -530 20 -600 {}
N 20 -500 20 -530 {}
N -60 -440 -60 -500 {}
N -60 -500 -20 -500 {}
N 20 -470 20 470 {}
N 20 530 20 600 {}
N 20 500 20 530 {}
N -20 500 -60 500 {}
N -60 500 -60 440 {}
N -60 440 20 440 {}
N 140 430 140 600 {}
N 140 370 140 300 {}
N 320 -530 320 -600 {}
N 320 -500 320 -530 {}
N 320 -470 320 -410 {}
N 320 -380 360 -380 {}
N 320 -350 320 470 {}
N 320 530 320 600 {}
N 320 500 320 530 {}
N 280 -500 240 -500 {}
N 240 -500 240 -380 {}
N 240 -380 280 -380 {}
N 240 -380 240 -300 {}
N 240 -300 320 -300 {}
N 280 500 240 500 {}
N 240 500 240 300 {}
N 440 -230 440 -600 {}
N 440 -170 440 200 {}
N 20 300 1900 300 {}
N 320 200 1900 200 {}
N -60 -440 740 -440 {}
N 620 -430 620 -440 {}
N 740 -430 740 -440 {}
N 620 -370 620 -340 {}
N 620 -340 840 -340 {}
N 840 -340 840 -500 {}
N 840 -500 880 -500 {}
N 740 -370 740 -340 {}
N 620 -400 660 -400 {}
N 740 -400 700 -400 {}
N 580 -400 560 -400 {}
N 780 -400 800 -400 {}
N 780 -570 780 -600 {}
N 780 -540 780 -570 {}
N 780 -510 780 -500 {}
N 780 -500 840 -500 {}
N 740 -540 720 -540 {}
N 920 -530 920 -600 {}
N 920 -500 920 -530 {}
N 920 -470 920 470 {}
N 920 530 920 600 {}
N 920 500 920 530 {}
N 880 500 860 500 {}
N 860 500 860 440 {}
N 860 440 920 440 {}
N 1020 530 1020 600 {}
N 1020 500 1020 530 {}
N 1020 470 1020 440 {}
N 1020 440 920 440 {}
N 980 500 960 500 {}
N 920 100 1440 100 {}
N 1120 -530 1120 -600 {}
N 1120 -500 1120 -530 {}
N 1120 -470 1120 -410 {}
N 1120 -380 1160 -380 {}
N 1120 -350 1120 470 {}
N 1120 530 1120 600 {}
N 1120 500 1120 530 {}
N 1080 -500 1040 -500 {}
N 1040 -500 1040 -380 {}
N 1040 -380 1080 -380 {}
N 1040 -380 1040 -300 {}
N 1040 -300 1120 -300 {}
N 1080 500 1060 500 {}
N 1060 500 1060 100 {}
N 1120 0 1740 0 {}
N 1320 280 1320 300 {}
N 1320 220 1320 100 {}
N 1440 220 1440 100 {}
N 1440 280 1440 300 {}
N 1320 250 1360 250 {}
N 1440 250 1400 250 {}
N 1280 250 1260 250 {}
N 1480 250 1500 250 {}
N 1620 130 1620 200 {}
N 1620 70 1620 0 {}
N 1740 70 1740 0 {}
N 1740 130 1740 200 {}
N 1620 100 1660 100 {}
N 1740 100 1700 100 {}
N 1580 100 1560 100 {}
N 1780 100 1800 100 {}
N 2100 -330 2100 -600 {}
N 2100 -270 2100 470 {}
N 2100 530 2100 600 {}
N 2100 500 2100 530 {}
N 2060 500 2040 500 {}
N 2040 500 2040 440 {}
N 2040 440 2100 440 {}
N 2220 530 2220 600 {}
N 2220 500 2220 530 {}
N 2220 470 2220 440 {}
N 2220 440 2100 440 {}
N 2180 500 2160 500 {}
N 2420 -530 2420 -600 {}
N 2420 -500 2420 -530 {}
N 2420 -470 2420 470 {}
N 2380 -500 2360 -500 {}
N 2360 -500 2360 -440 {}
N 2360 -440 2420 -440 {}
N 2420 530 2420 600 {}
N 2420 500 2420 530 {}
N 2380 500 2360 500 {}
N 2570 -530 2570 -600 {}
N 2570 -500 2570 -530 {}
N 2530 -500 2500 -500 {}
N 2500 -500 2500 -440 {}
N 2500 -440 2420 -440 {}
N 2570 -470 2570 470 {}
N 2570 530 2570 600 {}
N 2570 500 2570 530 {}
N 2530 500 2510 500 {}
N 2510 500 2510 380 {}
N 2510 380 2100 380 {}
N 2720 -530 2720 -600 {}
N 2720 -500 2720 -530 {}
N 2720 -470 2720 -410 {}
N 2720 -380 2760 -380 {}
N 2720 -350 2720 -300 {}
N 2720 -300 2570 -300 {}
N 2680 -500 2660 -500 {}
N 2680 -380 2660 -380 {}
N 2770 530 2770 600 {}
N 2770 500 2770 530 {}
N 2770 470 2770 440 {}
N 2770 440 2570 440 {}
N 2730 500 2710 500 {}
N 2900 270 2900 250 {}
N 2900 250 2570 250 {}
N 2900 330 2900 600 {}
N 3120 -530 3120 -600 {}
N 3120 -500 3120 -530 {}
N 3120 -470 3120 -410 {}
N 3120 -380 3160 -380 {}
N 3120 -350 3120 470 {}
N 3120 530 3120 600 {}
N 3120 500 3120 530 {}
N 3220 530 3220 600 {}
N 3220 500 3220 530 {}
N 3220 470 3220 440 {}
N 3220 440 3120 440 {}
N 3080 -500 3040 -500 {}
N 3040 -500 3040 500 {}
N 3040 500 3080 500 {}
N 2570 0 3040 0 {}
N 3080 -380 3060 -380 {}
N 3180 500 3160 500 {}
N 3320 -530 3320 -600 {}
N 3320 -500 3320 -530 {}
N 3320 530 3320 600 {}
N 3320 500 3320 530 {}
N 3320 -470 3320 470 {}
N 3280 -500 3260 -500 {}
N 3260 -500 3260 500 {}
N 3260 500 3280 500 {}
N 3120 0 3260 0 {}
N 3500 -530 3500 -600 {}
N 3500 -500 3500 -530 {}
N 3500 530 3500 600 {}
N 3500 500 3500 530 {}
N 3500 -470 3500 470 {}
N 3460 -500 3440 -500 {}
N 3440 -500 3440 500 {}
N 3440 500 3460 500 {}
N 3320 0 3440 0 {}
N 3680 -530 3680 -600 {}
N 3680 -500 3680 -530 {}
N 3680 530 3680 600 {}
N 3680 500 3680 530 {}
N 3680 -470 3680 470 {}
N 3640 -500 3620 -500 {}
N 3620 -500 3620 500 {}
N 3620 500 3640 500 {}
N 3500 0 3620 0 {}
N 3500 -100 3550 -100 {}
N 3680 -100 3730 -100 {}
N 3120 -100 3170 -100 {}
N 2570 -100 2520 -100 {}
N 2100 -100 2150 -100 {}
N 0 810 0 790 {}
N 0 870 0 900 {}
N 130 810 130 790 {}
N 130 870 130 900 {}
N 260 810 260 790 {}
N 260 870 260 900 {}
N 390 810 390 790 {}
N 390 870 390 900 {}
N 520 810 520 790 {}
N 520 870 520 900 {}
N 650 810 650 790 {}
N 650 870 650 900 {}
N 780 810 780 790 {}
N 780 870 780 900 {}
N 910 810 910 790 {}
N 910 870 910 900 {}
N 1040 810 1040 790 {}
N 1040 870 1040 900 {}
N 1170 810 1170 790 {}
N 1170 870 1170 900 {}
N 1300 810 1300 790 {}
N 1300 870 1300 900 {}
N 1430 810 1430 790 {}
N 1430 870 1430 900 {}
N 1560 810 1560 790 {}
N 1560 870 1560 900 {}
N 1690 810 1690 790 {}
N 1690 870 1690 900 {}
N 1820 810 1820 790 {}
N 1820 870 1820 900 {}
N 1950 810 1950 790 {}
N 1950 870 1950 900 {}
N 2080 810 2080 790 {}
N 2080 870 2080 900 {}
N 2210 810 2210 790 {}
N 2210 870 2210 900 {}
N -40 900 2210 900 {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -440 0 0 {name=p3 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPM
w=1u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN3
w=0.5u
l=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 140 400 0 0 {name=CDN
model=cap_cmim
w=34e-6
l=34e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MP3
w=0.5u
l=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=MP5
w=2.7u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -380 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN4
w=0.5u
l=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 440 -200 0 0 {name=CDP
model=cap_cmim
w=27e-6
l=27e-6
m=1
spiceprefix=X
}
C {devices/opin.sym} 1900 300 0 0 {name=p4 lab=VCN}
C {devices/opin.sym} 1900 200 0 0 {name=p5 lab=VCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=SGN
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -400 0 1 {name=SGP
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l4 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l5 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -540 0 0 {name=MGU
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -540 0 0 {name=l6 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MPMA
w=11u
l=1u
ng=11
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN3A
w=5.5u
l=6u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MDD
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 500 0 0 {name=l7 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MP3A
w=5.5u
l=1.8u
ng=11
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -380 0 0 {name=MP5A
w=29.7u
l=0.5u
ng=11
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -380 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MN4A
w=5.5u
l=6u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=SNN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 250 0 1 {name=SNP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 250 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l11 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l12 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=SPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 100 0 1 {name=SPP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l15 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l16 sig_type=std_logic lab=PB}
C {sg13g2_pr/cap_cmim.sym} 2100 -300 0 0 {name=CR
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 500 0 0 {name=MND
w=0.3u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MRR
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 500 0 0 {name=l17 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MPT
w=3u
l=1u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MNT
w=0.5u
l=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 500 0 0 {name=l18 sig_type=std_logic lab=VCNA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -500 0 0 {name=MPX
w=1u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 500 0 0 {name=MNH
w=1.8u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=MXL2
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -380 0 0 {name=MXL1
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2760 -380 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 -500 0 0 {name=l20 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2660 -380 0 0 {name=l21 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 500 0 0 {name=MNR
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2710 500 0 0 {name=l22 sig_type=std_logic lab=PD}
C {sg13g2_pr/cap_cmim.sym} 2900 300 0 0 {name=CX
model=cap_cmim
w=8.5e-6
l=8.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -500 0 0 {name=MPO1
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -380 0 0 {name=MPO2
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 -380 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=MNO1
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 500 0 0 {name=MNO2
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 -380 0 0 {name=l24 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3160 500 0 0 {name=l25 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=MPI2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=MNI2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -500 0 0 {name=MPI3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 500 0 0 {name=MNI3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 -500 0 0 {name=MPI4
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 500 0 0 {name=MNI4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3550 -100 0 1 {name=l26 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 3730 -100 0 1 {name=l27 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3170 -100 0 1 {name=l28 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2520 -100 0 0 {name=l29 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2150 -100 0 1 {name=l30 sig_type=std_logic lab=R}
C {devices/ipin.sym} 2950 -200 0 0 {name=p6 lab=PD}
C {devices/capa.sym} 0 840 0 0 {name=CW_VCN
m=1
value=7f
}
C {devices/lab_pin.sym} 0 790 0 0 {name=l31 sig_type=std_logic lab=VCN}
C {devices/capa.sym} 130 840 0 0 {name=CW_VCP
m=1
value=7f
}
C {devices/lab_pin.sym} 130 790 0 0 {name=l32 sig_type=std_logic lab=VCP}
C {devices/capa.sym} 260 840 0 0 {name=CW_VBP
m=1
value=3f
}
C {devices/lab_pin.sym} 260 790 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {devices/capa.sym} 390 840 0 0 {name=CW_PD
m=1
value=4f
}
C {devices/lab_pin.sym} 390 790 0 0 {name=l34 sig_type=std_logic lab=PD}
C {devices/capa.sym} 520 840 0 0 {name=CW_GA
m=1
value=4f
}
C {devices/lab_pin.sym} 520 790 0 0 {name=l35 sig_type=std_logic lab=GA}
C {devices/capa.sym} 650 840 0 0 {name=CW_DA
m=1
value=8f
}
C {devices/lab_pin.sym} 650 790 0 0 {name=l36 sig_type=std_logic lab=VCNA}
C {devices/capa.sym} 780 840 0 0 {name=CW_DB
m=1
value=6f
}
C {devices/lab_pin.sym} 780 790 0 0 {name=l37 sig_type=std_logic lab=VCPA}
C {devices/capa.sym} 910 840 0 0 {name=CW_REP
m=1
value=2f
}
C {devices/lab_pin.sym} 910 790 0 0 {name=l38 sig_type=std_logic lab=REP}
C {devices/capa.sym} 1040 840 0 0 {name=CW_REPA
m=1
value=2f
}
C {devices/lab_pin.sym} 1040 790 0 0 {name=l39 sig_type=std_logic lab=REPA}
C {devices/capa.sym} 1170 840 0 0 {name=CW_X
m=1
value=7f
}
C {devices/lab_pin.sym} 1170 790 0 0 {name=l40 sig_type=std_logic lab=X}
C {devices/capa.sym} 1300 840 0 0 {name=CW_R
m=1
value=5f
}
C {devices/lab_pin.sym} 1300 790 0 0 {name=l41 sig_type=std_logic lab=R}
C {devices/capa.sym} 1430 840 0 0 {name=CW_TD
m=1
value=4f
}
C {devices/lab_pin.sym} 1430 790 0 0 {name=l42 sig_type=std_logic lab=TD}
C {devices/capa.sym} 1560 840 0 0 {name=CW_P
m=1
value=9f
}
C {devices/lab_pin.sym} 1560 790 0 0 {name=l43 sig_type=std_logic lab=P}
C {devices/capa.sym} 1690 840 0 0 {name=CW_PB
m=1
value=7f
}
C {devices/lab_pin.sym} 1690 790 0 0 {name=l44 sig_type=std_logic lab=PB}
C {devices/capa.sym} 1820 840 0 0 {name=CW_A
m=1
value=5f
}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l45 sig_type=std_logic lab=A}
C {devices/capa.sym} 1950 840 0 0 {name=CW_AB
m=1
value=4f
}
C {devices/lab_pin.sym} 1950 790 0 0 {name=l46 sig_type=std_logic lab=AB}
C {devices/capa.sym} 2080 840 0 0 {name=CW_O1
m=1
value=2f
}
C {devices/lab_pin.sym} 2080 790 0 0 {name=l47 sig_type=std_logic lab=O1}
C {devices/capa.sym} 2210 840 0 0 {name=CW_XL
m=1
value=2f
}
C {devices/lab_pin.sym} 2210 790 0 0 {name=l48 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} -40 900 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 -420 0 0 {name=l50 sig_type=std_logic lab=REP}
C {devices/lab_wire.sym} 1120 -440 0 0 {name=l51 sig_type=std_logic lab=REPA}
C {devices/lab_wire.sym} 2720 -440 0 0 {name=l52 sig_type=std_logic lab=XL}
C {devices/lab_wire.sym} 3120 -440 0 0 {name=l53 sig_type=std_logic lab=O1}
C {devices/lab_wire.sym} 3320 100 0 0 {name=l54 sig_type=std_logic lab=AB}
C {devices/lab_wire.sym} 2420 0 0 0 {name=l55 sig_type=std_logic lab=TD}
C {devices/lab_wire.sym} 700 -340 0 0 {name=l56 sig_type=std_logic lab=GA}
C {devices/lab_wire.sym} 1500 0 0 0 {name=l57 sig_type=std_logic lab=VCPA}
C {devices/lab_wire.sym} 1200 100 0 0 {name=l58 sig_type=std_logic lab=VCNA}
C {devices/lab_wire.sym} 400 -440 0 0 {name=l59 sig_type=std_logic lab=VBP}
