.subckt lift_ota VDD VSS INP INN OUT VBN VCN VCP
XM0 tail VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ tail 8 uA, 4x the bias diode
XM1a DA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ 2 uA half, 4 um2 for offset
XM1b FA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ 2 uA half, 4 um2 for offset
XM2a DB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ 2 uA half, 4 um2 for offset
XM2b FB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ 2 uA half, 4 um2 for offset
XM3B SA CM VDD VDD sg13_lv_pmos w=2u l=0.35u ng=2 $ follower input 2 uA, l as m3a
XM3C DA VCP SA VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ follower cascode
XM4B SB CM VDD VDD sg13_lv_pmos w=2u l=0.35u ng=2 $ follower input 2 uA, l as m4a
XM4C DB VCP SB VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ follower cascode
XR1 DA CM VSS rppd w=0.5u l=130u b=0 $ 66 kOhm, gm3a r near 6.7
XR2 DB CM VSS rppd w=0.5u l=130u b=0 $ 66 kOhm, matched to r1
XM3A FB DA VDD VDD sg13_lv_pmos w=6u l=0.35u ng=6 $ k = 3, small gate keeps da pole high
XM4A FA DB VDD VDD sg13_lv_pmos w=6u l=0.35u ng=6 $ k = 3, small gate keeps db pole high
XM5 NA VCP FA VDD sg13_lv_pmos w=32u l=0.5u ng=8 $ folded cascode, 50 uA peak
XM6 OUT VCP FB VDD sg13_lv_pmos w=32u l=0.5u ng=8 $ folded cascode, 50 uA peak
XM9 NA VCN SC VSS sg13_lv_nmos w=32u l=2u ng=8 $ mirror cascode, 50 uA peak
XM7 SC NA VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ mirror input, 4 uA at rest
XM10 OUT VCN SD VSS sg13_lv_nmos w=32u l=2u ng=8 $ mirror cascode, 50 uA peak
XM8 SD NA VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ mirror output
.ends
