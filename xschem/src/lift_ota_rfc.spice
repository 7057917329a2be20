.subckt lift_ota_rfc VDD VSS INP INN OUT VBN VCN VCP
XM0 tail VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ tail 8 uA, as lift_ota
XM1a DA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ as lift_ota
XM1b FA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ as lift_ota
XM2a DB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ as lift_ota
XM2b FB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ as lift_ota
XM3B SA DA VDD VDD sg13_lv_pmos w=2u l=0.35u ng=2 $ plain mirror input, as lift_ota
XM3C DA VCP SA VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ as lift_ota
XM4B SB DB VDD VDD sg13_lv_pmos w=2u l=0.35u ng=2 $ plain mirror input, as lift_ota
XM4C DB VCP SB VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ as lift_ota
XM3A FB DA VDD VDD sg13_lv_pmos w=6u l=0.35u ng=6 $ sized as lift_ota
XM4A FA DB VDD VDD sg13_lv_pmos w=6u l=0.35u ng=6 $ sized as lift_ota
XM5 NA VCP FA VDD sg13_lv_pmos w=32u l=0.5u ng=8 $ as lift_ota
XM6 OUT VCP FB VDD sg13_lv_pmos w=32u l=0.5u ng=8 $ as lift_ota
XM9 NA VCN SC VSS sg13_lv_nmos w=32u l=2u ng=8 $ as lift_ota
XM7 SC NA VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ as lift_ota
XM10 OUT VCN SD VSS sg13_lv_nmos w=32u l=2u ng=8 $ as lift_ota
XM8 SD NA VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ as lift_ota
.ends
