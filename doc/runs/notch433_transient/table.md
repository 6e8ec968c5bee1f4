| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 16.355 | dB | tt pblk_dbm=-20.0 | 16.355 | 16.355 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.7301 | dB | tt pblk_dbm=-20.0 | 3.7301 | 3.7301 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.264 | dB | tt pblk_dbm=-20.0 | 5.264 | 5.264 | missed |
| blocker_attenuation_20db | at least 20 | 16.355 | dB | tt pblk_dbm=-20.0 | 16.355 | 16.355 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 4 |  | tt pblk_dbm=-20.0 | 4 | 4 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.39874 | V | tt pblk_dbm=-20.0 | 0.39874 | 0.39874 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 1.1331 | V | tt pblk_dbm=-20.0 | 1.1331 | 1.1331 | met |
| the middle of CLKP's high phase from the port's blocker peak, positive late, within 1 degree of the 20 degree lead | at least -21, at most -19 | -20.001 | deg | tt pblk_dbm=-20.0 | -20.001 | -20.001 | met |
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 15.589 | dB | ss_125 pblk_dbm=-20.0 | 15.589 | 15.589 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.5942 | dB | ss_125 pblk_dbm=-20.0 | 3.5942 | 3.5942 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.1822 | dB | ss_125 pblk_dbm=-20.0 | 5.1822 | 5.1822 | missed |
| blocker_attenuation_20db | at least 20 | 15.589 | dB | ss_125 pblk_dbm=-20.0 | 15.589 | 15.589 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 0 |  | ss_125 pblk_dbm=-20.0 | 0 | 0 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.3634 | V | ss_125 pblk_dbm=-20.0 | 0.3634 | 0.3634 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 0.8539 | V | ss_125 pblk_dbm=-20.0 | 0.8539 | 0.8539 | met |
| the middle of CLKP's high phase from the port's blocker peak, positive late, within 1 degree of the 20 degree lead | at least -21, at most -19 | -20.001 | deg | ss_125 pblk_dbm=-20.0 | -20.001 | -20.001 | met |
