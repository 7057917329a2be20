* DA pole: lift_ota with its own bias, a differential input and OUT held at
* VREF, so that V(DA) - V(DB) falls with R1 and R2 and the capacitance on DA
iref_pole vdd iref_pole 2u
riref_pole vdd iref_pole 10meg
xbias_pole vdd 0 iref_pole vbn_pole vbp_pole lift_bias
xcascode_pole vdd 0 vbp_pole 0 vcn_pole vcp_pole lift_cascode
vinp_pole inp_pole 0 dc {0.6 + 0} ac 0.5
vinn_pole inn_pole 0 dc {0.6 + 0} ac 0.5 180
vout_pole out_pole 0 {0.6 + 0}
xpole vdd 0 inp_pole inn_pole out_pole vbn_pole vcn_pole vcp_pole lift_ota
.nodeset v(vcn_pole)=0.48 v(vcp_pole)={vdd - 0.64}
