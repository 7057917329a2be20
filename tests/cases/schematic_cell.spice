* small cell with one device of each kind
.subckt schematic_cell VDD VSS INP OUT VBN
XM1 mid INP VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ input device, 4 uA at VDSAT near 0.12 V
XM2 OUT VBN VDD VDD sg13_lv_pmos w=6u l=1u ng=1 $ load, sized to match XM1
XR1 mid OUT VSS rppd w=0.5u l=20u b=0 $ degeneration, about 10 kOhm
XC1 INP OUT cap_cmim w=10u l=10u $ feedback 0.15 pF
CL1 OUT VSS 5f $ output routing estimate
.ends
