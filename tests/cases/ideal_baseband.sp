* ideal stand-ins for the sum-frequency testbench, the bias as in ideal_inductor.sp and an inductor
* with one 0.25 pF capacitor from each baseband node to ground
* the outputs are tied to VCM only so that the bench's starting points find their nets
.subckt lusna_bias VDDA VSS ITAIL IBIAS VCM
Vcm VCM VSS 0.4
Rt ITAIL VSS 1meg
Rb IBIAS VSS 1meg
.ends

.subckt lusna_inductor VDDA VSS BBP BBN VCM ITAIL IBIAS TRIM0 TRIM1 TRIM2
Cp BBP VSS 0.25p
Cn BBN VSS 0.25p
Rop OUTP VCM 1k
Ron OUTN VCM 1k
.ends
