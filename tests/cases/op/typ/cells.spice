* cells of a small op case
.subckt lift_bias VDD VSS IREF VBN VBP
XMN1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XRF IREF VBN VSS rppd w=0.5u l=20u m=1 b=0
CW_IREF IREF VSS 4f m=1
.ends lift_bias

.subckt lift_cascode VDD VSS VBP PD VCN VCP
XMN3 VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=6u ng=1 m=1
XMP3 REP VCP VDD VDD sg13_lv_pmos w=0.5u l=1.8u ng=1 m=1
XMPMA DA GA VDD VDD sg13_lv_pmos w=11u l=1u ng=11 m=1
XCDN VCN VSS cap_cmim w=34e-6 l=34e-6 m=1
.ends lift_cascode

.subckt lift_ota VDD VSS INP INN OUT VBN VCN VCP
XM0 tail VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2 m=1
XM3A FB DA VDD VDD sg13_lv_pmos w=6u l=0.35u ng=6 m=1
XM9 NA VCN SC VSS sg13_lv_nmos w=32u l=2u ng=8 m=1
XR1 DA CM VSS rppd w=0.5u l=130u m=1 b=0
.ends lift_ota

.subckt lift_sample VDD VSS IN SMP HOLD
XMN IN SMP HOLD VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends lift_sample
