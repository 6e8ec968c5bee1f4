| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 16.351 | dB | tt pblk_dbm=-20.0 | 16.351 | 16.351 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.7198 | dB | tt pblk_dbm=-20.0 | 3.7198 | 3.7198 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.2408 | dB | tt pblk_dbm=-20.0 | 5.2408 | 5.2408 | missed |
| blocker_attenuation_20db | at least 20 | 16.351 | dB | tt pblk_dbm=-20.0 | 16.351 | 16.351 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 4 |  | tt pblk_dbm=-20.0 | 4 | 4 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.3988 | V | tt pblk_dbm=-20.0 | 0.3988 | 0.3988 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 1.1322 | V | tt pblk_dbm=-20.0 | 1.1322 | 1.1322 | met |
| the middle of CLKP's high phase from the port's blocker peak, positive late, within 1 degree of the 20 degree lead | at least -21, at most -19 | -20 | deg | tt pblk_dbm=-20.0 | -20 | -20 | met |
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 15.593 | dB | ss_125 pblk_dbm=-20.0 | 15.593 | 15.593 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.5895 | dB | ss_125 pblk_dbm=-20.0 | 3.5895 | 3.5895 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.1926 | dB | ss_125 pblk_dbm=-20.0 | 5.1926 | 5.1926 | missed |
| blocker_attenuation_20db | at least 20 | 15.593 | dB | ss_125 pblk_dbm=-20.0 | 15.593 | 15.593 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 0 |  | ss_125 pblk_dbm=-20.0 | 0 | 0 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.36337 | V | ss_125 pblk_dbm=-20.0 | 0.36337 | 0.36337 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 0.85394 | V | ss_125 pblk_dbm=-20.0 | 0.85394 | 0.85394 | met |
| the middle of CLKP's high phase from the port's blocker peak, positive late, within 1 degree of the 20 degree lead | at least -21, at most -19 | -20.001 | deg | ss_125 pblk_dbm=-20.0 | -20.001 | -20.001 | met |
