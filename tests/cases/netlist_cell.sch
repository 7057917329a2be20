v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -100 0 -20 0 {}
N -60 -160 -60 0 {}
N -60 -160 250 -160 {}
N 20 0 20 30 {}
N 20 30 20 100 {}
N -100 100 300 100 {}
N 20 -30 20 -80 {}
N 20 -80 150 -80 {}
N 150 -20 150 0 {}
N 150 0 300 0 {}
N 250 -100 250 0 {}
N 300 60 300 100 {}
N 300 0 360 0 {}
C {devices/iopin.sym} -100 100 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -100 0 0 0 {name=p2 lab=INP}
C {devices/opin.sym} 360 0 0 0 {name=p3 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
w=4u
l=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 150 -50 0 0 {name=R1
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=10.4k
}
C {sg13g2_pr/cap_cmim.sym} 250 -130 0 0 {name=C1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/capa.sym} 300 30 0 0 {name=CL1
m=1
value=5f
}
C {devices/lab_wire.sym} 90 -80 0 0 {name=l1 sig_type=std_logic lab=mid}
