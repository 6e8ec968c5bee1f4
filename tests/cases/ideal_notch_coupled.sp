* the ideal notch case with a 0.1 pF capacitor from BBP to RFP alone, so that a differential
* current into the baseband reaches the port, as unequal wiring lets it in a layout
.subckt lusna_notch433 RFP RFN CLKP CLKN TRIM0 TRIM1 TRIM2 VDDA VSS
S1 RFP BBP CLKP VSS sw
S2 RFN BBN CLKP VSS sw
S3 RFP BBN CLKN VSS sw
S4 RFN BBP CLKN VSS sw
L1 BBP BBN 8u
C1 BBP RFP 0.1p
R1 BBP VSS 1e6
R2 BBN VSS 1e6
XI VSS ideal_outputs
.model sw sw vt=1.35 vh=0 ron=0.1 roff=1e9
.ends

* the op-amp's output nets that the testbench probes
.subckt ideal_outputs A
R1 OUTP A 1k
R2 OUTN A 1k
.ends

.subckt lusna_mixer433 RFP RFN LOP LON IFP IFN VSS
R1 RFP RFN 450
R2 IFP VSS 1k
R3 IFN VSS 1k
.ends
