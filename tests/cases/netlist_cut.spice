.subckt netlist_cell INP OUT VSS
XM1 mid INP VSS VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XR1 mid OUT VSS rppd w=0.5u l=20u m=1 b=0
