.subckt lift_feedback INN OUT RST VSS
XCF INN OUT cap_cmim w=23.05u l=23.05u $ cf 0.8 pF, top plate on inn
XMR INN RST OUT VSS sg13_lv_nmos w=5u l=1u ng=1 $ reset, long channel, 4.9 kOhm at slow_cold
CBP OUT VSS 5f $ bottom plate estimate
.ends
