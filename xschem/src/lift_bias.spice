.subckt lift_bias VDD VSS IREF VBN VCN VCP
XMN1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ reference diode, 2 uA
XRF IREF VBN VSS rppd w=0.5u l=20u b=0 $ 10 kOhm, keeps tail-gate kicks off the reference pin
XMN2 VCP IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ 1 uA into the vcp diode
XMP3 VCP VCP VDD VDD sg13_lv_pmos w=0.5u l=1.6u ng=1 $ vcp diode, gives m3a about 0.3 V for the class-ab peak
XMP4 VCN VCP VDD VDD sg13_lv_pmos w=0.5u l=1.6u ng=1 $ copy of mp3, 1 uA into the vcn diode
XMN3 VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ vcn diode, m7 and m8 keep about 0.2 V
.ends
