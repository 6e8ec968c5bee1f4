| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| half-circuit synthesised inductance at 1 MHz, after trim | at least 3.6, at most 4.4 | 3.7521 | uH | ff_m40 | 3.7521 | 3.9805 | met |
| half-circuit synthesised inductance at 1 MHz, each mismatch sample trimmed on its own | at least 3.6, at most 4.4 | 4.2241 | uH | tt sample 8 | 3.7777 | 4.2241 | met |
| half-circuit real part of the synthesised inductor's impedance at 100 kHz, at the trimmed code | at most 30 | 0.20644 | ohm | ff_125 | 0.072529 | 0.20644 | met |
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 13.648 | dB | ff_125 pblk_dbm=-20 | 13.648 | 14.355 | met |
| blocker attenuation under mismatch | at least 12 |  | dB |  |  |  | not measured |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 7.6542 | dB | ff_m40 pblk_dbm=-20 | 7.1491 | 7.6542 | missed |
| largest over smallest inductance of the eight codes | at least 2 | 2.4008 |  | tt | 2.4008 | 2.4008 | met |
| VDDA current with the clocks static, clock drivers excluded | at most 3 | 2.6431 | mA | ff_m40 | 1.9869 | 2.6431 | met |
| blocker_attenuation_20db | at least 20 | 13.648 | dB | ff_125 pblk_dbm=-20 | 13.648 | 14.355 | missed (stretch) |
| blocker attenuation at the highest blocker level of the reference receiver | at least 12 |  | dB |  |  |  | not measured (stretch) |
| clock leakage at the 50 ohm port under mismatch | at most -57 |  | dBm |  |  |  | not measured (stretch) |
| noise figure added by the synthesised inductors at the desired tone | at most 2 |  | dB |  |  |  | not measured (stretch) |
| desired tone at the port with the notch on against the same port and mixer with no notch at all, so the loss from the port's own capacitance counts | at most 3 | 8.7191 | dB | ff_m40 pblk_dbm=-20 | 8.2535 | 8.7191 | missed |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 0 |  | ss_125 pblk_dbm=-20 | 0 | 6 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.39158 | V | ss_125 pblk_dbm=-20 | 0.39158 | 0.49902 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 1.2079 | V | ff_m40 pblk_dbm=-20 | 0.82421 | 1.2079 | met |
