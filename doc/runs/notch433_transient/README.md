# notch433_transient run

`table.md` and `values.csv` are signoff's own output. This copy is of two runs on the layout of
9d94869, the notch extracted with capacitance only:

    signoff sim signoff/notch433_transient.toml notch --corner tt --samples 0 --at pblk_dbm=-20 --out /tmp/x/xnotch_tt
    signoff sim signoff/notch433_transient.toml notch --corner ss_125 --samples 0 --at pblk_dbm=-20 --out /tmp/x/xnotch_ss_125

Both files are the two runs' `spec/values.csv` and `spec/table.md` joined, with the lines of
`blocker_attenuation_m15dbm` left out: `--at` ran that row at -20 dBm, not at its own -15 dBm,
so the −15 dBm stretch level was not measured. ff_m40, ff_125, the mismatch samples and the
half_switch fault were not run. `make compare` reads the notch's lines of `values.csv`.
