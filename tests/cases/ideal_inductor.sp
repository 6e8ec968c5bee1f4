* ideal synthesised inductor and bias: the ideal op-amp with eight feedback resistors on each side,
* each through a 1 mohm switch, chosen by the trim code, for inductances of 2.0 2.5 3.0 3.5 3.9 4.15 4.6 5.2 uH
.subckt lusna_bias VDDA VSS ITAIL IBIAS VCM
Vcm VCM VSS 0.4
Rt ITAIL VSS 1meg
Rb IBIAS VSS 1meg
.ends

.subckt lusna_bank OUT BB G0 G1 G2 G3 G4 G5 G6 G7 VSS
R0 OUT t0 628.32
Bs0 t0 BB I={v(t0,BB)*v(G0)/1.8*1000}
R1 OUT t1 785.40
Bs1 t1 BB I={v(t1,BB)*v(G1)/1.8*1000}
R2 OUT t2 942.48
Bs2 t2 BB I={v(t2,BB)*v(G2)/1.8*1000}
R3 OUT t3 1099.56
Bs3 t3 BB I={v(t3,BB)*v(G3)/1.8*1000}
R4 OUT t4 1225.22
Bs4 t4 BB I={v(t4,BB)*v(G4)/1.8*1000}
R5 OUT t5 1303.76
Bs5 t5 BB I={v(t5,BB)*v(G5)/1.8*1000}
R6 OUT t6 1445.14
Bs6 t6 BB I={v(t6,BB)*v(G6)/1.8*1000}
R7 OUT t7 1633.63
Bs7 t7 BB I={v(t7,BB)*v(G7)/1.8*1000}
.ends

.subckt lusna_inductor VDDA VSS BBP BBN VCM ITAIL IBIAS TRIM0 TRIM1 TRIM2
Xa VDDA VSS BBP BBN OUTP OUTN VCM ITAIL IBIAS SP SN lusna_opamp
Bcode code VSS V={(v(TRIM0) > 0.9) + 2*(v(TRIM1) > 0.9) + 4*(v(TRIM2) > 0.9)}
Bg0 g0 VSS V={1.8*(abs(v(code)-0) < 0.5)}
Bg1 g1 VSS V={1.8*(abs(v(code)-1) < 0.5)}
Bg2 g2 VSS V={1.8*(abs(v(code)-2) < 0.5)}
Bg3 g3 VSS V={1.8*(abs(v(code)-3) < 0.5)}
Bg4 g4 VSS V={1.8*(abs(v(code)-4) < 0.5)}
Bg5 g5 VSS V={1.8*(abs(v(code)-5) < 0.5)}
Bg6 g6 VSS V={1.8*(abs(v(code)-6) < 0.5)}
Bg7 g7 VSS V={1.8*(abs(v(code)-7) < 0.5)}
Xp OUTN BBP g0 g1 g2 g3 g4 g5 g6 g7 VSS lusna_bank
Xn OUTP BBN g0 g1 g2 g3 g4 g5 g6 g7 VSS lusna_bank
.ends
