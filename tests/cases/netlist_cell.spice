* netlist_cell as xschem writes it, with a continuation line and comments
.subckt netlist_cell INP OUT VSS
XM1 mid INP VSS VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XR1 mid OUT VSS rppd w=0.5u
+ l=20u m=1 b=0 $ continued
XC1 INP OUT cap_cmim w=10e-6 l=10e-6 m=1
CL1 OUT VSS 5f m=1
.ends

.subckt other A B
CA A B 1f
.ends
