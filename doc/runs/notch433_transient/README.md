# notch433_transient run

`table.md` and `values.csv` are signoff's own output. This copy is of two runs on the sources of
96c5855 (the layout of ee007a8, which a12e204 still draws), the notch extracted with capacitance
only and the clock at the specification's 20 degree lead before the port's blocker peak:

    signoff sim signoff/notch433_transient.toml notch --corner tt --samples 0 --at pblk_dbm=-20 --out /tmp/r25/full2_tt
    signoff sim signoff/notch433_transient.toml notch --corner ss_125 --samples 0 --at pblk_dbm=-20 --out /tmp/r25/full2_ss_125

Both files are the two runs' `spec/values.csv` and `spec/table.md` joined, with the lines of
`blocker_attenuation_m15dbm` left out: `--at` ran that row at -20 dBm, not at its own -15 dBm.
The full form was not run at ff_m40 or ff_125, with mismatch samples, at -15 dBm or with the
half_switch fault; the notch's design note gives those figures from the short form. `make compare`
reads the notch's lines of `values.csv`.
