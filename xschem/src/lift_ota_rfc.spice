.subckt lift_ota_rfc VDD VSS INP INN OUT VBN VCN VCP RST
XM0 tail VBN VSS VSS sg13_lv_nmos w=9u l=2u ng=2 $ tail 11 uA, as lift_ota
XM1a DA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ as lift_ota
XM1b FA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ as lift_ota
XM2a DB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ as lift_ota
XM2b FB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ as lift_ota
XM3B DA DA VDD VDD sg13_lv_pmos w=3.6u l=0.5u ng=2 $ plain mirror input, as lift_ota
XM4B DB DB VDD VDD sg13_lv_pmos w=3.6u l=0.5u ng=2 $ plain mirror input, as lift_ota
XM3A FB DA VDD VDD sg13_lv_pmos w=8u l=0.2u ng=6 $ as lift_ota
XM4A FA DB VDD VDD sg13_lv_pmos w=8u l=0.2u ng=6 $ as lift_ota
XMS DA RST DB VSS sg13_lv_nmos w=1u l=1u ng=1 $ as lift_ota, same load on da and db
XM5 NA VCP FA VDD sg13_lv_pmos w=12u l=0.5u ng=3 $ as lift_ota
XM6 OUT VCP FB VDD sg13_lv_pmos w=12u l=0.5u ng=3 $ as lift_ota
XM9 NA VCN SC VSS sg13_lv_nmos w=8u l=1u ng=2 $ as lift_ota
XM7 SC NA VSS VSS sg13_lv_nmos w=3u l=1.5u ng=1 $ as lift_ota
XM10 OUT VCN SD VSS sg13_lv_nmos w=8u l=1u ng=2 $ as lift_ota
XM8 SD NA VSS VSS sg13_lv_nmos w=3u l=1.5u ng=1 $ as lift_ota
.ends
