.subckt lift_ota VDD VSS INP INN OUT VBN VCN VCP RST
XM0 tail VBN VSS VSS sg13_lv_nmos w=9u l=2u ng=2 $ tail 11 uA, 4.5x the bias diode
XM1a DA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ 2.8 uA half, 4 um2 for offset
XM1b FA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ 2.8 uA half, 4 um2 for offset
XM2a DB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ 2.8 uA half, 4 um2 for offset
XM2b FB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 $ 2.8 uA half, 4 um2 for offset
XM3B DA CM VDD VDD sg13_lv_pmos w=3.6u l=0.5u ng=2 $ follower input 2.8 uA, l 0.5 for offset, w sets k = 3
XM4B DB CM VDD VDD sg13_lv_pmos w=3.6u l=0.5u ng=2 $ follower input 2.8 uA, matched to m3b
XR1 DA CM VSS rppd w=0.5u l=130u b=0 $ 66 kOhm, gm3a r near 6.5
XR2 DB CM VSS rppd w=0.5u l=130u b=0 $ 66 kOhm, matched to r1
XM3A FB DA VDD VDD sg13_lv_pmos w=8u l=0.2u ng=6 $ 8.5 uA, short l keeps the da pole above the light-load crossover
XM4A FA DB VDD VDD sg13_lv_pmos w=8u l=0.2u ng=6 $ 8.5 uA, matched to m3a
XMS DA RST DB VSS sg13_lv_nmos w=1u l=1u ng=1 $ shorts r1 and r2 in reset, halves gm there
XM5 NA VCP FA VDD sg13_lv_pmos w=12u l=0.5u ng=3 $ cascode 5.5 uA, small gate keeps the fa pole high
XM6 OUT VCP FB VDD sg13_lv_pmos w=12u l=0.5u ng=3 $ cascode 5.5 uA, small gate keeps the fb pole high
XM9 NA VCN SC VSS sg13_lv_nmos w=8u l=1u ng=2 $ mirror cascode 5.5 uA
XM7 SC NA VSS VSS sg13_lv_nmos w=3u l=1.5u ng=1 $ mirror input 5.5 uA, 4.5 um2 for offset
XM10 OUT VCN SD VSS sg13_lv_nmos w=8u l=1u ng=2 $ mirror cascode 5.5 uA
XM8 SD NA VSS VSS sg13_lv_nmos w=3u l=1.5u ng=1 $ mirror output, matched to m7
.ends
