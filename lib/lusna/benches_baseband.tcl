# admittance of each baseband node's half circuit at the sum of the clock and the desired tone,
# from a differential current into BBP and BBN at the code that the inductor testbench's search
# picks. The figures are |Y|/(2 pi f) in pF and the same of its real and imaginary parts.
proc lusna::benches::baseband {spec record {rest {}} {bias {}}} {
    set ftarget [expr {[dict get $spec inductance_frequency] * 1e6}]
    set ltarget [expr {[dict get $spec inductance] * 1e-6}]
    set fsum [expr {([dict get $spec clock_frequency] + [dict get $spec desired_frequency]) * 1e6}]
    set lines [header "lusna_inductor admittance of the baseband nodes at the sum frequency" $spec $record]
    lappend lines {*}[trim_inputs] {*}[inductor_pair] \
        "Iac bbn bbp dc 0 ac 1" \
        {*}[seeds $spec $record $rest xi.xa {xi.outp xi.outn} $bias]

    # code search
    lappend lines "" ".control" "setplot const" "let lval = vector(8)" \
        {*}[code_search bbp bbn $ftarget $ltarget]

    # a run that fails leaves the search's last plot current, and a garbled analysis line runs at
    # ngspice's default frequency, so the figures are formed only in a plot at the sum frequency
    lappend lines \
        "ac lin 1 $fsum $fsum" \
        "if abs(frequency-$fsum) < 1" \
        "  let y = 2/(v(bbp)-v(bbn))" \
        "  let c_bb_pf = abs(y)/(2*pi*$fsum)*1e12" \
        "  let c_bb_real_pf = real(y)/(2*pi*$fsum)*1e12" \
        "  let c_bb_imag_pf = imag(y)/(2*pi*$fsum)*1e12" \
        "end"
    foreach figure {code c_bb_pf c_bb_real_pf c_bb_imag_pf} {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}
