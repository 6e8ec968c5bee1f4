* ideal lusna_bias for the start-up testbench: 20 uA on ITAIL, 18 uA on IBIAS, VCM at 2/9 of VDDA and 50 uA of its own, all once VDDA is up
.subckt lusna_bias VDDA VSS ITAIL IBIAS VCM
Bt ITAIL VSS I=20u*min(1,max(0,v(VDDA)/1.8))
Bb IBIAS VSS I=18u*min(1,max(0,v(VDDA)/1.8))
Ev VCM VSS VDDA VSS 0.2222222222
Rown VDDA VSS 36k
.ends
