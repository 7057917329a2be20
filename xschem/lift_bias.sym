v {xschem version=3.4.7 file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IREF dir=in sim_pinnumber=3}
T {IREF} -75 -16 0 0 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VBN dir=out sim_pinnumber=4}
T {VBN} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VBP dir=out sim_pinnumber=5}
T {VBP} 75 -16 0 1 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 75 0 0 0.25 0.25 {}
