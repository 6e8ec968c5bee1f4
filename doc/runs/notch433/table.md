| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| half-circuit synthesised inductance at 1 MHz, after trim | at least 3.6, at most 4.4 | 4.2149 | uH | tt | 3.9114 | 4.2149 | met |
| half-circuit synthesised inductance at 1 MHz, each mismatch sample trimmed on its own | at least 3.6, at most 4.4 | 4.2303 | uH | tt sample 9 | 3.7804 | 4.2303 | met |
| half-circuit real part of the synthesised inductor's impedance at 100 kHz, at the trimmed code | at most 30 | 0.66182 | ohm | ff_125 | 0.2489 | 0.66182 | met |
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 |  | dB |  |  |  | not measured |
| blocker attenuation under mismatch | at least 12 |  | dB |  |  |  | not measured |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 |  | dB |  |  |  | not measured |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 |  | dB |  |  |  | not measured |
| largest over smallest inductance of the eight codes | at least 2 | 2.4487 |  | tt | 2.4487 | 2.4487 | met |
| VDDA current with the clocks static, clock drivers excluded | at most 3 | 2.6511 | mA | ff_m40 | 1.9869 | 2.6511 | met |
| blocker_attenuation_20db | at least 20 |  | dB |  |  |  | not measured (stretch) |
| blocker attenuation at the highest blocker level of the reference receiver | at least 12 |  | dB |  |  |  | not measured (stretch) |
| clock leakage at the 50 ohm port under mismatch | at most -57 |  | dBm |  |  |  | not measured (stretch) |
| noise figure added by the synthesised inductors at the desired tone | at most 2 |  | dB |  |  |  | not measured (stretch) |
| half-circuit resistance looking into a baseband node at 10 Hz, RF/A0 + 1/(A1 gm2) | at most 3.75 | 0.046621 | ohm | ff_125 | 0.007752 | 0.046621 | met |
| the same resistance with the blocker image (pi/4)Ib at -20 dBm and 50 mV of margin driven through RF | at most 3.75 | 0.21808 | ohm | ff_125 | 0.022426 | 0.21808 | met |
| open-loop dc gain; RF/A0 alone within the 3.75 ohm at the largest trimmed RF | at least 52.7 | 105.67 | dB | ff_125 | 105.67 | 119.95 | met |
| unity-gain frequency loaded by RF and the baseband; above the 40 MHz offset of the desired tone | at least 40 | 43.732 | MHz | ss_125 | 43.732 | 71.294 | met |
| differential loop as a follower through RF into the baseband capacitance, both clocks low | at least 60 | 66.675 | deg | ff_125 | 66.675 | 73.469 | met |
| common-mode loop through RF into the baseband capacitance, both clocks low | at least 60 | 88.825 | deg | ss_125 | 88.825 | 98.946 | met |
| common-mode loop with the notch on and the port common mode grounded, at the top code's res_high_po and the MIM coupling capacitors of the corner | at least 60 | 84.967 | deg | ff_m40 | 84.967 | 100.95 | met |
| the same loop with the port common mode at the bench's termination, half the port's resistance from each coupling capacitor | at least 60 | 84.986 | deg | ff_m40 | 84.986 | 100.96 | met |
| op-amp supply current with its two reference diodes; the 3 mA row less 0.3 mA for the bias and VCM | at most 2.7 | 2.6402 | mA | ff_m40 | 1.9247 | 2.6402 | met |
| baseband common mode 9 us after a 1 us supply ramp | at least 0.35, at most 0.5 | 0.38101 | V | ff_125 | 0.38101 | 0.39969 | met |
| baseband common mode 10 us after baseband and outputs start at the supply | at least 0.35, at most 0.5 | 0.38101 | V | ff_125 | 0.38101 | 0.39969 | met |
| sigma of the dc difference of the baseband nodes, the offset that the switches chop; 40 samples, since 10 pass a true sigma of 1.5 mV one time in four | at most 1.2 | 0.6803 | mV | tt, sigma of 40 samples | 0.6803 | 0.6803 | met |
| every sample inside the 4.4 mV at which the chopped offset costs the 12 dB row | at least -4.4, at most 4.4 | 2.4403 | mV | tt sample 27 | -1.1384 | 2.4403 | met |
| wiring capacitance on BBP in the extracted notch, the wiring share of the baseband node's budget at the sum frequency | at most 0.09 | 0.33881 | pF | tt | 0.33881 | 0.33881 | missed |
| wiring capacitance on BBN in the extracted notch | at most 0.09 | 0.33735 | pF | tt | 0.33735 | 0.33735 | missed |
| area of the whole notch, at most 0.2 mm2, beside the reference receiver's 0.16 mm2 | at most 200000 | 2.8313e+05 | um2 | the bounding box of lusna_notch433 | 2.8313e+05 | 2.8313e+05 | missed |
| offset servo loop, broken at its sense resistors, with the differential loop closed | at least 60 | 95.298 | deg | ff_m40 | 95.298 | 96.855 | met |
| crossover of the offset servo loop, a decade below the 100 kHz at which the series loss is read | at least 0.2, at most 10 | 1.3665 | kHz | ss_125 | 1.3665 | 6.124 | met |
| difference of the baseband nodes 2 ms after the servo's integrator is released from VSS | at least -0.5, at most 0.5 | 4.2788e-07 | mV | ss_125 | -4.1745e-07 | 4.2788e-07 | met |
| difference of the baseband nodes 2 ms after the servo's integrator is released from VDDA | at least -0.5, at most 0.5 | -4.0739e-06 | mV | ss_125 | -4.0739e-06 | 1.754e-06 | met |
| ITAIL after a 1 us VDDA ramp; the law (T/300.15)/r spans 14 to 29 uA over the full set, with 10 % beside it | at least 12.5, at most 32 | 29.041 | uA | ff_125 | 19.807 | 29.041 | met |
| IBIAS after a 1 us VDDA ramp; the law 1/r spans 16.6 to 23.9 uA over the full set | at least 15, at most 26 | 16.778 | uA | ss_125 | 16.778 | 23.548 | met |
| VCM after a 1 us VDDA ramp, 2/9 of VDDA | at least 0.39, at most 0.41 | 0.4 | V | tt | 0.4 | 0.4 | met |
| ITAIL after a 1 ms VDDA ramp; the law (T/300.15)/r spans 14 to 29 uA over the full set, with 10 % beside it | at least 12.5, at most 32 | 29.041 | uA | ff_125 | 19.807 | 29.041 | met |
| IBIAS after a 1 ms VDDA ramp; the law 1/r spans 16.6 to 23.9 uA over the full set | at least 15, at most 26 | 16.778 | uA | ss_125 | 16.778 | 23.641 | met |
| VCM after a 1 ms VDDA ramp, 2/9 of VDDA | at least 0.39, at most 0.41 | 0.4 | V | tt | 0.4 | 0.4 | met |
| the code the inductor testbench picks, nearest 4 uH of the eight | at least 0, at most 7 | 0 |  | ss_125 | 0 | 7 | met |
| the code whose measured bank resistance lies nearest the feedback resistance that bisection finds for 4 uH | at least 0, at most 7 | 0 |  | ss_125 | 0 | 7 | met |
| admittance of each baseband node's half circuit at the clock plus the desired tone (908 MHz), as \|Y\|/(2 pi f) at the trimmed code with the op-amp running. It is the inductor's share of the node budget, everything on the node but the switch quad and the notch's own wiring | at most 0.25 | 0.75128 | pF | tt | 0.64619 | 0.75128 | missed |
