** cells as the model bench reads them, with a cell whose name begins with lift_ota
.subckt lift_bias VDD VSS IREF VBN VBP
*.PININFO VDD:B VSS:B IREF:I VBN:O VBP:O
XMN1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XRF IREF VBN VSS rppd w=0.5u l=20u m=1 b=0
.ends

.subckt lift_cascode VDD VSS VBP PD VCN VCP
*.PININFO VDD:B VSS:B VBP:I VCN:O VCP:O PD:I
XMPM VCN VBP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XMN3 VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=6u ng=1 m=1
.ends

.subckt lift_ota_rfc VDD VSS INP INN OUT VBN VCN VCP
*.PININFO VDD:B VSS:B OUT:O VBN:I INP:I INN:I VCP:I VCN:I
XM0 tail VBN VSS VSS sg13_lv_nmos w=10.4u l=2u ng=2 m=1
XM1a DA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 m=1
.ends

.subckt lift_ota VDD VSS INP INN OUT VBN VCN VCP
*.PININFO VDD:B VSS:B OUT:O VBN:I INP:I INN:I VCP:I VCN:I
XM0 tail VBN VSS VSS sg13_lv_nmos w=10.4u l=2u ng=2 m=1
XM1a DA INP tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 m=1
XM2a DB INN tail VSS sg13_lv_nmos w=3u l=1.35u ng=1 m=1
XC1 OUT VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends

.subckt lift_sample VDD VSS IN SMP HOLD
XMS IN SMP HOLD VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCH HOLD VSS cap_cmim w=12e-6 l=12e-6 m=1
.ends
