v {xschem version=3.4.7 file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=in sim_pinnumber=1}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT dir=out sim_pinnumber=2}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout sim_pinnumber=3}
T {@symname} -80 -60 0 0 0.25 0.25 {}
T {@name} -80 35 0 0 0.25 0.25 {}
