.subckt lift_bias VDD VSS IREF VBN VCN VCP
XMN1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ reference diode, 2 uA, tail at 4x
XRF IREF VBN VSS rppd w=0.5u l=20u b=0 $ filters the tail gate
XMN2 VCP IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ 1 uA into the vcp stack
XMP3B VCP VCP XP VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ replica of the p cascodes
XMP3T XP VCP VDD VDD sg13_lv_pmos w=0.5u l=0.65u ng=1 $ sets vsd of the p mirrors
XMP4T XQ VCP VDD VDD sg13_lv_pmos w=0.5u l=0.65u ng=1 $ copy of the vcp stack, 1 uA
XMP4B VCN VCP XQ VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ copy of the vcp stack
XMN3B VCN VCN XN VSS sg13_lv_nmos w=8u l=2u ng=2 $ replica of the n cascodes
XMN3T XN VCN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 $ sets vds of the n mirror
.ends
