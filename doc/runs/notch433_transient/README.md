# notch433_transient run

`table.md` and `values.csv` are signoff's own output, copied here by `make transient` from
`build/signoff/notch433_transient/spec/`. This copy is of the run at a5e2df3 on the notch
extracted with capacitance only. Mismatch samples 3 and 4 at tt, the −15 dBm stretch run and
the half_switch fault were stopped unfinished to end the session, so signoff reports them as
not measured. `make compare` reads the notch's lines of `values.csv`.
