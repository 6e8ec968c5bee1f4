* wiring capacitors of an extracted netlist: BBP holds 55 fF, BBN 90.1 fF (just past 0.09 pF)
.subckt lusna_notch433 RFP RFN VSS
X0 bbp__a1 g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 bbp__a1 VSS 40f
Cw1 BBP__x2 bbn__y 0.5e-14
Cw2 bbp__a1 bbp_not 10F
Cw3 xbbp__q VSS 1p
Cw4 bbn__z 0 85.1e-15
Cw5 RFP rfp__b 2.5p
R0 bbp__a1 BBP__x2 0.5
.ends
