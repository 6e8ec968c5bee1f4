| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 15.433 | dB | tt pblk_dbm=-20.0 | 15.433 | 15.433 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 4.2044 | dB | tt pblk_dbm=-20.0 | 4.2044 | 4.2044 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.8101 | dB | tt pblk_dbm=-20.0 | 5.8101 | 5.8101 | missed |
| blocker_attenuation_20db | at least 20 | 15.433 | dB | tt pblk_dbm=-20.0 | 15.433 | 15.433 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 4 |  | tt pblk_dbm=-20.0 | 4 | 4 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.4133 | V | tt pblk_dbm=-20.0 | 0.4133 | 0.4133 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 1.1097 | V | tt pblk_dbm=-20.0 | 1.1097 | 1.1097 | met |

| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 15.078 | dB | ss_125 pblk_dbm=-20.0 | 15.078 | 15.078 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 4.1678 | dB | ss_125 pblk_dbm=-20.0 | 4.1678 | 4.1678 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.8487 | dB | ss_125 pblk_dbm=-20.0 | 5.8487 | 5.8487 | missed |
| blocker_attenuation_20db | at least 20 | 15.078 | dB | ss_125 pblk_dbm=-20.0 | 15.078 | 15.078 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 0 |  | ss_125 pblk_dbm=-20.0 | 0 | 0 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.37248 | V | ss_125 pblk_dbm=-20.0 | 0.37248 | 0.37248 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 0.84044 | V | ss_125 pblk_dbm=-20.0 | 0.84044 | 0.84044 | met |
