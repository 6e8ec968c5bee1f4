* ideal notch for the depth ceiling: switches of 0.1 ohm, an ideal 8 uH inductor across the
* baseband, and a 450 ohm resistor in place of the mixer, so every harmonic sees 225 ohm. The
* switches conduct only above 1.35 V, where the overlapping phases cross, so that the commutation
* is the square wave of the ceiling; with the threshold at mid-rail the overlap reads 1 dB deeper
.subckt lusna_notch433 RFP RFN CLKP CLKN TRIM0 TRIM1 TRIM2 VDDA VSS
S1 RFP BBP CLKP VSS sw
S2 RFN BBN CLKP VSS sw
S3 RFP BBN CLKN VSS sw
S4 RFN BBP CLKN VSS sw
L1 BBP BBN 8u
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
