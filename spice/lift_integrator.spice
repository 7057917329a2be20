* liftslew column integrator, top level

.subckt lift_integrator_core VDD VSS IREF VREF BL INN RST SMP OUT HOLD
xbias VDD VSS IREF VBN VBP lift_bias
xcascode VDD VSS VBP VSS VCN VCP lift_cascode
xota VDD VSS VREF INN OUT VBN VCN VCP lift_ota
xfeedback BL OUT RST VDD VSS lift_feedback
xsample VDD VSS OUT SMP HOLD lift_sample

* route loads
cbl BL VSS 10f
cinn INN VSS 5f
cout OUT VSS 10f
chold HOLD VSS 5f
cvref VREF VSS 5f
cvbn VBN VSS 5f
cvbp VBP VSS 5f
cvcn VCN VSS 5f
cvcp VCP VSS 5f
crst RST VSS 5f
csmp SMP VSS 5f
.ends

* the loop bench opens INN here
.subckt lift_integrator VDD VSS IREF VREF BL RST SMP OUT HOLD
xcore VDD VSS IREF VREF BL BL RST SMP OUT HOLD lift_integrator_core
.ends
