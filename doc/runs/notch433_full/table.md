| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| half-circuit synthesised inductance at 1 MHz, after trim | at least 3.6, at most 4.4 | 4.2502 | uH | tt_m40 | 3.7974 | 4.2502 | met |
| half-circuit synthesised inductance at 1 MHz, each mismatch sample trimmed on its own | at least 3.6, at most 4.4 | 4.236 | uH | tt sample 16 | 3.7717 | 4.236 | met |
| half-circuit real part of the synthesised inductor's impedance at 100 kHz, at the trimmed code | at most 30 | 0.66182 | ohm | ff_125 | 0.15289 | 0.66182 | met |
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 15.214 | dB | fs_125 pblk_dbm=-20 | 15.214 | 17.24 | met |
| blocker attenuation under mismatch | at least 12 | 14.903 | dB | tt pblk_dbm=-20 sample 12 | 14.903 | 18.287 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.8904 | dB | sf_m40 pblk_dbm=-20 | 3.5131 | 3.8904 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.3435 | dB | tt_m40 pblk_dbm=-20 | 4.9898 | 5.3435 | missed |
| largest over smallest inductance of the eight codes | at least 2 | 2.4487 |  | tt | 2.4487 | 2.4487 | met |
| VDDA current with the clocks static, clock drivers excluded | at most 3 | 2.6511 | mA | ff_m40 | 1.9869 | 2.6511 | met |
| blocker_attenuation_20db | at least 20 | 15.214 | dB | fs_125 pblk_dbm=-20 | 15.214 | 17.24 | missed (stretch) |
| blocker attenuation at the highest blocker level of the reference receiver | at least 12 | 16.12 | dB | tt pblk_dbm=-15 | 16.12 | 16.12 | met (stretch) |
| clock leakage at the 50 ohm port under mismatch | at most -57 |  | dBm |  |  |  | not measured (stretch) |
| noise figure added by the synthesised inductors at the desired tone | at most 2 |  | dB |  |  |  | not measured (stretch) |
| the middle of CLKP's high phase from the port's blocker peak, positive late, within 1 degree of the 20 degree lead | at least -21, at most -19 | -20.005 | deg | fs_125 pblk_dbm=-20 | -20.005 | -19.999 | met |
