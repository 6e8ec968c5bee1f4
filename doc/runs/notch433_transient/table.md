| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 16.349 | dB | tt pblk_dbm=-20.0 | 16.349 | 16.349 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.7335 | dB | tt pblk_dbm=-20.0 | 3.7335 | 3.7335 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.334 | dB | tt pblk_dbm=-20.0 | 5.334 | 5.334 | missed |
| blocker_attenuation_20db | at least 20 | 16.349 | dB | tt pblk_dbm=-20.0 | 16.349 | 16.349 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 4 |  | tt pblk_dbm=-20.0 | 4 | 4 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.399 | V | tt pblk_dbm=-20.0 | 0.399 | 0.399 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 1.1329 | V | tt pblk_dbm=-20.0 | 1.1329 | 1.1329 | met |

| blocker at the clock frequency, notch on against both clocks low, coherent tones | at least 12 | 15.756 | dB | ss_125 pblk_dbm=-20.0 | 15.756 | 15.756 | met |
| desired tone 40 MHz from the clock, notch on against both clocks low | at least -3, at most 3 | 3.6121 | dB | ss_125 pblk_dbm=-20.0 | 3.6121 | 3.6121 | missed |
| desired tone 40 MHz from the clock, notch on against the same port and receiver with no notch, the share of the desired tone that the notch takes | at least -3, at most 3 | 5.282 | dB | ss_125 pblk_dbm=-20.0 | 5.282 | 5.282 | missed |
| blocker_attenuation_20db | at least 20 | 15.756 | dB | ss_125 pblk_dbm=-20.0 | 15.756 | 15.756 | missed (stretch) |
| the code the notch testbench's own search picks, nearest 4 uH of the eight as the inductor testbench does | at least 0, at most 7 | 0 |  | ss_125 pblk_dbm=-20.0 | 0 | 0 | met |
| lowest op-amp output with the notch on and the blocker at -20 dBm | at least 0.333 | 0.3638 | V | ss_125 pblk_dbm=-20.0 | 0.3638 | 0.3638 | met |
| highest op-amp output with the notch on and the blocker at -20 dBm | at most 1.4 | 0.85324 | V | ss_125 pblk_dbm=-20.0 | 0.85324 | 0.85324 | met |
