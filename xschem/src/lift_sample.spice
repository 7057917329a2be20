.subckt lift_sample VDD VSS IN SMP HOLD
XMI1 SMPB SMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ complement
XMI2 SMPB SMP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ complement
XMN IN SMP HOLD VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ gate n side
XMP IN SMPB HOLD VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ gate p side
XMND HOLD SMPB HOLD VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ half-size dummy
XMPD HOLD SMP HOLD VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ half-size dummy
XCH HOLD VSS cap_cmim w=18.2u l=18.2u $ hold 0.5 pF
.ends
