.subckt lift_feedback INN OUT RST VDD VSS
XCF INN OUT cap_cmim w=23.05u l=23.05u $ cf 0.8 pF, top plate on inn
XMR INN RST OUT VSS sg13_lv_nmos w=5u l=1u ng=1 $ reset, long channel, 4.9 kOhm at slow_cold
XMD INN RSTB INN VSS sg13_lv_nmos w=2.5u l=1u ng=1 $ half-size dummy, takes back the reset charge
XMI1 RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ rst complement, turns on after xmr opens
XMI2 RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ rst complement
XCL OUT VSS cap_cmim w=13u l=13u $ 0.26 pF load, holds the hold-open margin at fast
CBP OUT VSS 5f $ bottom plate estimate
.ends
