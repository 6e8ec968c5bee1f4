* ideal fully differential op-amp: A0 60 dB, fu 50 MHz, common-mode gain 40 dB with a 10 MHz unity frequency
.subckt lusna_opamp VDDA VSS INP INN OUTP OUTN VCM ITAIL IBIAS SP SN
Gin 0 x INP INN 1m
Rx x 0 1meg
Cx x 0 3.1831p
Eavg avg 0 value={(V(INP)+V(INN))/2}
Gcm 0 y VCM avg 1m
Ry y 0 100k
Cy y 0 15.915p
Eoutp OUTP 0 value={0.9 + V(y) + 0.5*V(x)}
Eoutn OUTN 0 value={0.9 + V(y) - 0.5*V(x)}
Rin1 INP VCM 1g
Rin2 INN VCM 1g
Rtail VDDA ITAIL 10k
Rbias VDDA IBIAS 10k
Rsp SP VCM 1g
Rsn SN VCM 1g
.ends
