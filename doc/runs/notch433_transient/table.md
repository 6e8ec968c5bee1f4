| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 15.204 | dB | tt pblk_dbm=-20 | 15.204 | 15.204 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 5.4009 | dB | tt pblk_dbm=-20 | 5.4009 | 5.4009 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 6.771 | dB | tt pblk_dbm=-20 | 6.771 | 6.771 | missed |
| blocker_attenuation_20db | at least 20 | 15.204 | dB | tt pblk_dbm=-20 | 15.204 | 15.204 | missed (stretch) |
| blocker attenuation at the highest blocker level of the reference receiver | at least 12 | 15.178 | dB | tt pblk_dbm=-15 | 15.178 | 15.178 | met (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 4 |  | tt pblk_dbm=-20 | 4 | 4 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.43577 | V | tt pblk_dbm=-20 | 0.43577 | 0.43577 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 1.0875 | V | tt pblk_dbm=-20 | 1.0875 | 1.0875 | met |

| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 14.868 | dB | ss_125 pblk_dbm=-20 | 14.868 | 14.868 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 5.2654 | dB | ss_125 pblk_dbm=-20 | 5.2654 | 5.2654 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 6.7005 | dB | ss_125 pblk_dbm=-20 | 6.7005 | 6.7005 | missed |
| blocker_attenuation_20db | at least 20 | 14.868 | dB | ss_125 pblk_dbm=-20 | 14.868 | 14.868 | missed (stretch) |
| blocker attenuation at the highest blocker level of the reference receiver | at least 12 | 14.726 | dB | ss_125 pblk_dbm=-15 | 14.726 | 14.726 | met (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 0 |  | ss_125 pblk_dbm=-20 | 0 | 0 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.38758 | V | ss_125 pblk_dbm=-20 | 0.38758 | 0.38758 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 0.8262 | V | ss_125 pblk_dbm=-20 | 0.8262 | 0.8262 | met |
