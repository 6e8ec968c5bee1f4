| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 16.421 | dB | tt pblk_dbm=-20.0 | 16.421 | 16.421 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.7287 | dB | tt pblk_dbm=-20.0 | 3.7287 | 3.7287 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.2528 | dB | tt pblk_dbm=-20.0 | 5.2528 | 5.2528 | missed |
| blocker_attenuation_20db | at least 20 | 16.421 | dB | tt pblk_dbm=-20.0 | 16.421 | 16.421 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 4 |  | tt pblk_dbm=-20.0 | 4 | 4 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.39851 | V | tt pblk_dbm=-20.0 | 0.39851 | 0.39851 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 1.1332 | V | tt pblk_dbm=-20.0 | 1.1332 | 1.1332 | met |

| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 15.843 | dB | ss_125 pblk_dbm=-20.0 | 15.843 | 15.843 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.6 | dB | ss_125 pblk_dbm=-20.0 | 3.6 | 3.6 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.1961 | dB | ss_125 pblk_dbm=-20.0 | 5.1961 | 5.1961 | missed |
| blocker_attenuation_20db | at least 20 | 15.843 | dB | ss_125 pblk_dbm=-20.0 | 15.843 | 15.843 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 0 |  | ss_125 pblk_dbm=-20.0 | 0 | 0 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.36341 | V | ss_125 pblk_dbm=-20.0 | 0.36341 | 0.36341 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 0.85378 | V | ss_125 pblk_dbm=-20.0 | 0.85378 | 0.85378 | met |
