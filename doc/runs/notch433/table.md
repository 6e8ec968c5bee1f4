| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| half-circuit synthesised inductance at 1 MHz, after trim | at least 3.6, at most 4.4 | 4.2151 | uH | tt | 3.9107 | 4.2151 | met |
| half-circuit synthesised inductance at 1 MHz, each mismatch sample trimmed on its own | at least 3.6, at most 4.4 | 4.2294 | uH | tt sample 2 | 3.8157 | 4.2294 | met |
| half-circuit real part of the synthesised inductor's impedance at 100 kHz, at the trimmed code | at most 30 | 0.66668 | ohm | ff_125 | 0.26467 | 0.66668 | met |
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 |  | dB |  |  |  | not measured |
| blocker attenuation under mismatch | at least 12 |  | dB |  |  |  | not measured |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 |  | dB |  |  |  | not measured |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 |  | dB |  |  |  | not measured |
| largest over smallest inductance of the eight codes | at least 2 | 2.4493 |  | tt | 2.4493 | 2.4493 | met |
| VDDA current with the clocks static, clock drivers excluded | at most 3 | 2.6511 | mA | ff_m40 | 1.9869 | 2.6511 | met |
| blocker_attenuation_20db | at least 20 |  | dB |  |  |  | not measured (stretch) |
| blocker attenuation at the highest blocker level of the reference receiver | at least 12 |  | dB |  |  |  | not measured (stretch) |
| clock leakage at the 50 ohm port under mismatch | at most -57 |  | dBm |  |  |  | not measured (stretch) |
| noise figure added by the synthesised inductors at the desired tone | at most 2 |  | dB |  |  |  | not measured (stretch) |
| half-circuit resistance looking into a baseband node at 10 Hz, RF/A0 + 1/(A1 gm2) | at most 3.75 | 0.046623 | ohm | ff_125 | 0.0077523 | 0.046623 | met |
| the same resistance with the blocker image (pi/4)Ib at -20 dBm and 50 mV of margin driven through RF | at most 3.75 | 0.21808 | ohm | ff_125 | 0.022427 | 0.21808 | met |
| open-loop dc gain; RF/A0 alone within the 3.75 ohm at the largest trimmed RF | at least 52.7 | 105.62 | dB | ff_125 | 105.62 | 119.8 | met |
| unity-gain frequency loaded by RF and the baseband; above the 40 MHz offset of the desired tone | at least 40 | 43.798 | MHz | ss_125 | 43.798 | 71.418 | met |
| differential loop as a follower through RF into the baseband capacitance, both clocks low | at least 60 | 66.869 | deg | ff_125 | 66.869 | 73.642 | met |
| common-mode loop through RF into the baseband capacitance, both clocks low | at least 60 | 88.965 | deg | ss_125 | 88.965 | 99.087 | met |
| common-mode loop with the notch on and the port common mode grounded, at the top code's res_high_po and the MIM coupling capacitors of the corner | at least 60 | 85.118 | deg | ff_m40 | 85.118 | 101.09 | met |
| the same loop with the port common mode at the bench's termination, half the port's resistance from each coupling capacitor | at least 60 | 85.137 | deg | ff_m40 | 85.137 | 101.1 | met |
| op-amp supply current with its two reference diodes; the 3 mA row less 0.3 mA for the bias and VCM | at most 2.7 | 2.6402 | mA | ff_m40 | 1.9247 | 2.6402 | met |
| baseband common mode 9 us after a 1 us supply ramp | at least 0.35, at most 0.5 | 0.38101 | V | ff_125 | 0.38101 | 0.39969 | met |
| baseband common mode 10 us after baseband and outputs start at the supply | at least 0.35, at most 0.5 | 0.38101 | V | ff_125 | 0.38101 | 0.39969 | met |
| sigma of the dc difference of the baseband nodes, the offset that the switches chop; 40 samples, since 10 pass a true sigma of 1.5 mV one time in four | at most 1.2 | 0.58816 | mV | tt, sigma of 40 samples | 0.58816 | 0.58816 | met |
| every sample inside the 4.4 mV at which the chopped offset costs the 12 dB row | at least -4.4, at most 4.4 | -1.3777 | mV | tt sample 5 | -1.3777 | 1.1554 | met |
| wiring capacitance on BBP in the extracted notch, the wiring share of the baseband node's budget at the sum frequency | at most 0.09 | 0.37103 | pF | tt | 0.37103 | 0.37103 | missed |
| wiring capacitance on BBN in the extracted notch | at most 0.09 | 0.37096 | pF | tt | 0.37096 | 0.37096 | missed |
| area of the whole notch, at most 0.2 mm2, beside the reference receiver's 0.16 mm2 | at most 200000 | 5.2936e+05 | um2 | the bounding box of lusna_notch433 | 5.2936e+05 | 5.2936e+05 | missed |
| offset servo loop, broken at its sense resistors, with the differential loop closed | at least 60 | 95.301 | deg | ff_m40 | 95.301 | 96.858 | met |
| crossover of the offset servo loop, a decade below the 100 kHz at which the series loss is read | at least 0.2, at most 10 | 1.3661 | kHz | ss_125 | 1.3661 | 6.1215 | met |
| difference of the baseband nodes 2 ms after the servo's integrator is released from VSS | at least -0.5, at most 0.5 | -4.2325e-07 | mV | ff_m40 | -4.2325e-07 | 3.913e-07 | met |
| difference of the baseband nodes 2 ms after the servo's integrator is released from VDDA | at least -0.5, at most 0.5 | -4.2152e-06 | mV | ss_125 | -4.2152e-06 | 2.1556e-06 | met |
| ITAIL after a 1 us VDDA ramp; the law (T/300.15)/r spans 14 to 29 uA over the full set, with 10 % beside it | at least 12.5, at most 32 | 29.041 | uA | ff_125 | 19.807 | 29.041 | met |
| IBIAS after a 1 us VDDA ramp; the law 1/r spans 16.6 to 23.9 uA over the full set | at least 15, at most 26 | 16.778 | uA | ss_125 | 16.778 | 23.73 | met |
| VCM after a 1 us VDDA ramp, 2/9 of VDDA | at least 0.39, at most 0.41 | 0.4 | V | tt | 0.4 | 0.4 | met |
| ITAIL after a 1 ms VDDA ramp; the law (T/300.15)/r spans 14 to 29 uA over the full set, with 10 % beside it | at least 12.5, at most 32 | 29.041 | uA | ff_125 | 19.807 | 29.041 | met |
| IBIAS after a 1 ms VDDA ramp; the law 1/r spans 16.6 to 23.9 uA over the full set | at least 15, at most 26 | 16.778 | uA | ss_125 | 16.778 | 23.641 | met |
| VCM after a 1 ms VDDA ramp, 2/9 of VDDA | at least 0.39, at most 0.41 | 0.4 | V | tt | 0.4 | 0.4 | met |
| the code the inductor testbench picks, nearest 4 uH of the eight | at least 0, at most 7 | 0 |  | ss_125 | 0 | 7 | met |
| the code whose measured bank resistance lies nearest the feedback resistance that bisection finds for 4 uH | at least 0, at most 7 | 0 |  | ss_125 | 0 | 7 | met |
| admittance of each baseband node's half circuit at the clock plus the desired tone (908 MHz), as \|Y\|/(2 pi f) at the trimmed code with the op-amp running. It is the inductor's share of the node budget, everything on the node but the switch quad and the notch's own wiring | at most 0.25 | 0.7631 | pF | tt | 0.6664 | 0.7631 | missed |
