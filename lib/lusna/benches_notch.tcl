namespace eval lusna::benches {
    # the notch testbench's windows, in whole periods of the tone grid: the clocks-low window,
    # the settling after the clocks start, and the two notch-on windows whose blocker drift is printed
    variable notch_counts {
        lead_ns        20
        settle_windows 1
        step_ps        10
        max_step_ps    50
    }

    # the operating point's transient, in steps of 10 us for 5 ms, long enough for the offset
    # servo, which crosses at a few kHz, to settle. ngspice runs it where Newton's method and the
    # gmin and source stepping fail, and the notch's transient always starts from it, since at
    # sf_m40 without it the extracted notch started where its blocker still drifted by 2.3 dB
    # between the last two windows. With ngspice's default 10 us the schematic notch at tt_m40
    # kept the servo's VC at 0.11 V with BBP 42 mV above BBN, and read 10.07 dB
    variable notch_fallback {
        step_us  10
        final_ms 5
    }

    # the short form moves the tones onto a coarse grid, keeping the clock's offset from the
    # desired tone, so that its windows are short. It settles for sixteen of them (400 ns): after
    # eight the blocker still drifted by 0.13 dB between the last two windows on the schematic.
    variable short_form {
        grid_mhz       40
        settle_windows 16
    }
}

# the tones of the short form: the clock on the grid at or above the specification's, the desired
# tone the specification's offset below it, and the LO one grid step below the desired tone
proc lusna::benches::short_tones {spec grid} {
    set clock [expr {[dict get $spec clock_frequency] * 1e6}]
    set offset [expr {$clock - [dict get $spec desired_frequency] * 1e6}]
    set steps [expr {round($offset / $grid)}]
    if {$steps < 1 || abs($steps * $grid - $offset) > 1.0} {
        lusna::fail [format "notch testbench: a %.6g MHz grid does not divide the %.6g MHz offset of the desired tone" \
            [expr {$grid / 1e6}] [expr {$offset / 1e6}]]
    }
    set clock [expr {ceil($clock / $grid - 1e-9) * $grid}]
    set desired [expr {$clock - $steps * $grid}]
    set lo [expr {$desired - $grid}]
    if {$lo <= 0} {
        lusna::fail [format "notch testbench: a %.6g MHz grid leaves no LO below the desired tone" [expr {$grid / 1e6}]]
    }
    return [dict create clock $clock desired $desired lo $lo]
}

# the short form of the notch testbench: the tones on the coarse grid, the same port, levels,
# mixer neighbour, windows and figures
proc lusna::benches::notch_short {spec record {rest {}} {bias {}} {whole {}}} {
    variable short_form
    set grid [expr {[dict get $short_form grid_mhz] * 1e6}]
    set tones [short_tones $spec $grid]
    set form [dict merge $tones [dict create settle_windows [dict get $short_form settle_windows]]]
    return [notch $spec $record $rest $bias $whole $form]
}

# greatest common divisor of frequencies in whole kHz
proc lusna::benches::grid_hz {frequencies} {
    set divisor 0
    foreach frequency $frequencies {
        set khz [expr {round($frequency / 1e3)}]
        if {abs($khz * 1e3 - $frequency) > 1e-3 * $frequency / 1e6 || $khz <= 0} {
            lusna::fail [format "notch testbench: %.10g Hz is not a whole number of kHz" $frequency]
        }
        while {$khz != 0} {
            lassign [list $khz [expr {$divisor % $khz}]] divisor khz
        }
    }
    return [expr {$divisor * 1e3}]
}

# a cell's instance path to the first instance of a cell, as the schematic netlist names it
proc lusna::benches::instance_path {cell target {prefix ""}} {
    if {![dict exists $cell instances]} {
        return ""
    }
    dict for {name entry} [dict get $cell instances] {
        set path [expr {$prefix eq "" ? "x[string tolower $name]" : "$prefix.x[string tolower $name]"}]
        if {[dict get $entry cell] eq $target} {
            return $path
        }
        set inner [instance_path [lusna::cell::find [dict get $entry cell]] $target $path]
        if {$inner ne ""} {
            return $inner
        }
    }
    return ""
}

# an instance line with its nets given by port name, in the order of the cell's ports
proc lusna::benches::by_ports {instance cell nets} {
    set line [list $instance]
    foreach port [dict keys [dict get $cell ports]] {
        if {![dict exists $nets $port]} {
            lusna::fail "notch testbench: [dict get $cell name] port $port has no net"
        }
        lappend line [dict get $nets $port]
    }
    return [join [concat $line [dict get $cell name]]]
}

# amplitude at one frequency over one window, from the integrals of the signal against a
# cosine and a sine; the vector names carry the label
proc lusna::benches::tone {label signal frequency from to} {
    set width [expr {$to - $from}]
    return [list \
        "let ${label}_c = ($signal)*cos(2*pi*$frequency*time)" \
        "let ${label}_s = ($signal)*sin(2*pi*$frequency*time)" \
        "meas tran ${label}_ci integ ${label}_c from=$from to=$to" \
        "meas tran ${label}_si integ ${label}_s from=$from to=$to" \
        "let $label = 2*sqrt(${label}_ci^2+${label}_si^2)/$width"]
}

# where the clock stands against the port's blocker peak, read apart from the alignment: the peak
# of CLKP's fundamental over the last window (the middle of its high phase, whose edges are equal),
# and the port's phase by an AC run of its own at the clock frequency with the port's source alone,
# the baseband's test current at zero. Also the port's peak in the clocks-low window with the LO
# running, from the AC run's. A waveform's peak lies at the angle of its cosine and sine sums.
proc lusna::benches::alignment_check {clock} {
    return [list \
        "let const.clock_peak_deg = 180/pi*ph(clk_ci+j(clk_si))" \
        "let const.low_peak_deg = 180/pi*ph(blk_off_ci+j(blk_off_si))" \
        "alter @iac\[acmag\] = 0" \
        "ac lin 1 $clock $clock" \
        "let const.port_alone_deg = 180/pi*ph(v(rfp)-v(rfn))" \
        "setplot const" \
        "let error = clock_peak_deg + port_alone_deg" \
        "let clock_from_peak_deg = error - 360*floor((error+180)/360)" \
        "let error = low_peak_deg + port_alone_deg" \
        "let peak_lo_running_deg = error - 360*floor((error+180)/360)"]
}

# every net inside a cell that is none of its ports, under the instance path that the schematic
# netlist gives it; the nets between a composed cell's instances included. A net between resistor
# ends alone is left out, since extraction merges series resistors and names that net itself.
proc lusna::benches::net_paths {cell prefix} {
    set ports [dict keys [dict get $cell ports]]
    set nets {}
    foreach {name model terminals} [dict get $cell topology] {
        foreach net $terminals role [lusna::cell::terminals $model] {
            if {[lusna::cell::kind $model] ne "resistor" || $role ni {p n}} {
                lappend nets $net
            }
        }
    }
    set inner {}
    if {[dict exists $cell instances]} {
        dict for {instance entry} [dict get $cell instances] {
            set subcell [dict get $cell subcells [dict get $entry cell]]
            foreach port [dict keys [dict get $subcell ports]] {
                lappend nets [lusna::cell::net_of $cell $instance $port]
            }
            lappend inner {*}[net_paths $subcell $prefix.x[string tolower $instance]]
        }
    }
    set paths {}
    foreach net $nets {
        set path $prefix.[string tolower $net]
        if {$net ni $ports && $path ni $paths} {
            lappend paths $path
        }
    }
    return [concat $paths $inner]
}

# the seeds of the op-amp and the bias inside the notch
proc lusna::benches::notch_seeds {spec record cell rest bias} {
    set opamp [instance_path $cell lusna_opamp xn]
    set bias_path [instance_path $cell lusna_bias xn]
    if {$opamp eq "" || $bias_path eq ""} {
        lusna::fail "notch testbench: lusna_notch433 holds no lusna_opamp or no lusna_bias"
    }
    set outputs [string range $opamp 0 [string last . $opamp]-1]
    return [seeds $spec $record $rest $opamp [list $outputs.outp $outputs.outn] $bias $bias_path]
}

# every net of the notch at rest at each trim code, from operating points of its schematic netlist
# at typical with the clocks low, started from the op-amp's and the bias's own rest
proc lusna::benches::notch_rest {spec record netlist folder {rest {}} {bias {}}} {
    check_rest $netlist
    set cell [lusna::cell::find lusna_notch433]
    set source [expr {[dict get $spec port_resistance] * pow([dict get $spec port_turns_ratio], 2)}]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [header "lusna_notch433 operating point at rest" $spec $record]
    lappend lines ".lib $library tt" ".param vdd=1.8" ".include [file normalize $netlist]" \
        "Vdd vdda 0 {vdd}" \
        {*}[trim_inputs] \
        "Rsp rfp 0 [expr {$source / 2}]" \
        "Rsn rfn 0 [expr {$source / 2}]" \
        [by_ports Xn $cell [dict create RFP rfp RFN rfn CLKP 0 CLKN 0 TRIM0 trim0 TRIM1 trim1 TRIM2 trim2 VDDA vdda VSS 0]] \
        {*}[notch_seeds $spec $record $cell $rest $bias] \
        {*}[solver]
    set paths [lmap path [net_paths $cell ""] {string range $path 1 end}]
    return [operating_point $folder $lines xn $paths {0 1 2 3 4 5 6 7}]
}

# .nodeset lines for every net of the notch at rest, a net that moves with the trim code as an
# expression of the parameter seed_code, which the code search sets before each analysis
proc lusna::benches::code_seeds {whole} {
    set fixed {}
    set moving {}
    dict for {net value} [dict get $whole 0] {
        set values [lmap code [dict keys $whole] {dict get $whole $code $net}]
        if {[llength [lsort -unique $values]] == 1} {
            lappend fixed "v(xn.$net)=$value"
            continue
        }
        set choice [lindex $values end]
        foreach code [lreverse [lrange [dict keys $whole] 0 end-1]] {
            set choice "seed_code==$code ? [dict get $whole $code $net] : $choice"
        }
        lappend moving ".nodeset v(xn.$net)={$choice}"
    }
    set lines [list ".param seed_code=0"]
    for {set first 0} {$first < [llength $fixed]} {incr first 8} {
        lappend lines ".nodeset [join [lrange $fixed $first [expr {$first + 7}]]]"
    }
    return [concat $lines $moving]
}

# the notch at the port of the receiver: the 50 ohm port behind the ideal 1:3 step-up as its
# 450 ohm Thevenin source, the mixer neighbour in parallel and a second port and mixer without the
# notch. The code is searched first, as the inductor testbench does; then one transient holds a
# clocks-low window, the clocks' start and settling, and two notch-on windows. A form may set
# the tones (clock, desired, lo) and settle_windows in place of the specification's.
proc lusna::benches::notch {spec record {rest {}} {bias {}} {whole {}} {form {}}} {
    variable notch_counts
    dict with notch_counts {}
    set notch_cell [lusna::cell::find lusna_notch433]
    set mixer_cell [lusna::cell::find lusna_mixer433]
    set clock [expr {[dict get $spec clock_frequency] * 1e6}]
    set desired [expr {[dict get $spec desired_frequency] * 1e6}]
    set lo [expr {[dict get $spec mixer_lo_frequency] * 1e6}]
    dict with form {}
    set intermediate [expr {abs($desired - $lo)}]
    set grid [grid_hz [list $clock $desired $lo]]
    set window [expr {1.0 / $grid}]
    set edge [expr {[dict get $spec clock_edge] * 1e-12}]
    set overlap [expr {[dict get $spec clock_overlap] * 1e-12}]
    set source [expr {[dict get $spec port_resistance] * pow([dict get $spec port_turns_ratio], 2)}]
    set turns [dict get $spec port_turns_ratio]
    set ftarget [expr {[dict get $spec inductance_frequency] * 1e6}]
    set ltarget [expr {[dict get $spec inductance] * 1e-6}]
    if {$edge * 2 >= 0.5 / $clock} {
        lusna::fail "notch testbench: clock edges of [dict get $spec clock_edge] ps fill the half period"
    }

    # the named wiring capacitor on each baseband node stays at 0 on the extracted notch, which
    # carries its own wiring; a run on the schematic sets cwire to the specification's share

    # clocks: each phase high for half a period plus the overlap at mid-rail, the middle of CLKP's
    # high phase the specification's clock lead before the blocker's positive peak at the port,
    # starting a period or more after the clocks-low window so that no alignment, up to half a
    # period and the lead early, starts them inside it. shift_deg takes the port's phase that the
    # AC run reads, and align_deg moves the clocks from the lead, positive late, for the window
    set lead [expr {$lead_ns * 1e-9}]
    set period [expr {1.0 / $clock}]
    set width [expr {$period / 2 + $overlap - $edge}]
    set phase [expr {0.75 * $period - $edge / 2 - $overlap / 2}]
    set start [expr {(ceil(($lead + $window - $phase) / $period) + 1) * $period + $phase}]
    set clock_lead [dict get $spec clock_lead]
    set on_first [expr {$start + $settle_windows * $window}]
    set on_last [expr {$on_first + $window}]
    set stop [expr {$on_last + $window}]
    set lo_period [expr {1.0 / $lo}]
    set lo_width [expr {$lo_period / 2 + $overlap - $edge}]

    set lines [header [format "lusna_notch433 blocker attenuation and desired loss at the port, with the mixer neighbour, tones on a %.6g MHz grid" [expr {$grid / 1e6}]] $spec $record]
    lappend lines \
        ".param pblk_dbm=[dict get $spec blocker_power]" \
        ".param pdes_dbm=[dict get $spec desired_power]" \
        ".param align_deg=0" \
        ".param shift_deg=0" \
        ".param cwire=0" \
        ".param vblk={$turns*sqrt(8*[dict get $spec port_resistance]*1e-3*pwr(10,pblk_dbm/10))}" \
        ".param vdes={$turns*sqrt(8*[dict get $spec port_resistance]*1e-3*pwr(10,pdes_dbm/10))}" \
        {*}[trim_inputs] \
        "Vdd vdda 0 {vdd}" \
        "Bsp spb 0 V=0.5*(vdes*cos(2*pi*$desired*time)+vblk*cos(2*pi*$clock*time))" \
        "Bsn snb 0 V=-0.5*(vdes*cos(2*pi*$desired*time)+vblk*cos(2*pi*$clock*time))" \
        "Vap sp spb dc 0 ac 0.5" \
        "Van sn snb dc 0 ac -0.5" \
        "Rsp sp rfp [expr {$source / 2}]" \
        "Rsn sn rfn [expr {$source / 2}]" \
        "Rsq sp rfq [expr {$source / 2}]" \
        "Rsr sn rfr [expr {$source / 2}]" \
        [format "Vclkp clkp 0 pulse(0 {vdd} {%.9g+(align_deg+shift_deg-%.6g)/360*%.9g} %.9g %.9g %.9g %.9g)" $start $clock_lead $period $edge $edge $width $period] \
        [format "Vclkn clkn 0 pulse(0 {vdd} {%.9g+(align_deg+shift_deg-%.6g)/360*%.9g} %.9g %.9g %.9g %.9g)" [expr {$start + $period / 2}] $clock_lead $period $edge $edge $width $period] \
        [format "Vlop lop 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" 0 $edge $edge $lo_width $lo_period] \
        [format "Vlon lon 0 pulse({vdd} 0 %.6g %.6g %.6g %.6g %.6g)" $overlap $edge $edge [expr {$lo_period / 2 - $overlap - $edge}] $lo_period] \
        [by_ports Xn $notch_cell [dict create RFP rfp RFN rfn CLKP clkp CLKN clkn TRIM0 trim0 TRIM1 trim1 TRIM2 trim2 VDDA vdda VSS 0]] \
        [by_ports Xm $mixer_cell [dict create RFP rfp RFN rfn LOP lop LON lon IFP ifp IFN ifn VSS 0]] \
        [by_ports Xq $mixer_cell [dict create RFP rfq RFN rfr LOP lop LON lon IFP ifq IFN ifr VSS 0]] \
        "Iac xn.bbn xn.bbp dc 0 ac 1" \
        "Cwirep xn.bbp 0 {cwire}" \
        "Cwiren xn.bbn 0 {cwire}" \
        {*}[solver]

    # the mixer is no signed-off cell, so the deck carries its netlist
    if {![dict exists $record mixer sizes]} {
        lusna::fail "notch testbench: the sizing record has no mixer"
    }
    lappend lines {*}[split [string trimright [lusna::cell::spice $mixer_cell \
        [lusna::cell::devices $mixer_cell [dict get $record mixer sizes]]]] \n]
    set seeds [notch_seeds $spec $record $notch_cell $rest $bias]
    set opamp [instance_path $notch_cell lusna_opamp xn]
    set outputs [string range $opamp 0 [string last . $opamp]-1]
    set outp $outputs.outp
    set outn $outputs.outn

    # every net of the notch starts at the schematic's rest at the code of each analysis. Seeded
    # on the op-amp and the bias alone, the notch extracted with wire resistance failed Newton's
    # method and took some 540 iterations of gmin stepping at tt, as code 4 did from code 0's
    # seeds; seeded at its own code, it converged in 12. A reset takes the new seeds.
    set reseed ""
    if {[dict size $whole] > 0} {
        lappend lines {*}[code_seeds $whole]
        set reseed seed_code
    } else {
        lappend lines {*}$seeds
    }

    # code search, clocks low
    # vectors the runs fill in the const plot must exist there first
    set filled {port_deg blocker_atten_db desired_loss_db desired_loss_bare_db if_drop_db if_drop_bare_db
        blocker_drift_db blocker_on_mv blocker_off_mv out_low_v out_high_v clock_peak_deg
        low_peak_deg port_alone_deg clock_from_peak_deg peak_lo_running_deg}
    variable notch_fallback
    set settle [format "%gu %gm 0" [dict get $notch_fallback step_us] [dict get $notch_fallback final_ms]]
    lappend lines "" ".control" \
        "optran 1 1 1 $settle" \
        "setplot const" "let lval = vector(8)" \
        {*}[lmap name $filled {string cat "let $name = 0"}] \
        {*}[code_search xn.bbp xn.bbn $ftarget $ltarget $reseed]

    # the blocker's phase at the port with the clocks low, the LO static and the port's source
    # alone, so that the middle of CLKP's high phase falls on its positive peak there. The code
    # search's test current is set to zero first: its ampere into the baseband reaches the port
    # through the extracted notch's unequal coupling and would outweigh the port's own volt.
    # alterparam needs a reset, which drops the alters, so the code is set again
    lappend lines \
        "alter @iac\[acmag\] = 0" \
        "ac lin 1 $clock $clock" \
        "let const.port_deg = 180/pi*ph(v(rfp)-v(rfn))" \
        "setplot const" \
        "let shift = -port_deg - 360*floor((-port_deg+180)/360)" \
        "alterparam shift_deg = \$&shift" \
        "reset" \
        [set_code]

    # one transient; figures from whole windows
    set off_from $lead
    set off_to [expr {$lead + $window}]
    set step [expr {$step_ps * 1e-12}]
    set max_step [expr {$max_step_ps * 1e-12}]
    lappend lines \
        "save v(rfp) v(rfn) v(rfq) v(rfr) v(ifp) v(ifn) v(ifq) v(ifr) v($outp) v($outn) v(clkp)" \
        "optran 0 0 0 $settle" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $max_step] \
        "optran 1 1 1 $settle" \
        "let port = v(rfp)-v(rfn)" \
        "let bare = v(rfq)-v(rfr)" \
        "let ifout = v(ifp)-v(ifn)" \
        "let ifbare = v(ifq)-v(ifr)"
    foreach {label signal frequency from to} [list \
        blk_off port $clock $off_from $off_to \
        blk_on1 port $clock $on_first $on_last \
        blk_on port $clock $on_last $stop \
        des_off port $desired $off_from $off_to \
        des_on port $desired $on_last $stop \
        des_bare bare $desired $on_last $stop \
        if_off ifout $intermediate $off_from $off_to \
        if_on ifout $intermediate $on_last $stop \
        if_bare ifbare $intermediate $on_last $stop \
        clk v(clkp) $clock $on_last $stop] {
        lappend lines {*}[tone $label $signal $frequency [format %.6g $from] [format %.6g $to]]
    }
    lappend lines \
        "let const.blocker_atten_db = 20*log10(blk_off/blk_on)" \
        "let const.desired_loss_db = 20*log10(des_off/des_on)" \
        "let const.desired_loss_bare_db = 20*log10(des_bare/des_on)" \
        "let const.if_drop_db = 20*log10(if_off/if_on)" \
        "let const.if_drop_bare_db = 20*log10(if_bare/if_on)" \
        "let const.blocker_drift_db = abs(20*log10(blk_on/blk_on1))" \
        "let const.blocker_on_mv = blk_on*1e3" \
        "let const.blocker_off_mv = blk_off*1e3" \
        "meas tran outp_low min v($outp) from=[format %.6g $on_first] to=[format %.6g $stop]" \
        "meas tran outn_low min v($outn) from=[format %.6g $on_first] to=[format %.6g $stop]" \
        "meas tran outp_high max v($outp) from=[format %.6g $on_first] to=[format %.6g $stop]" \
        "meas tran outn_high max v($outn) from=[format %.6g $on_first] to=[format %.6g $stop]" \
        "let const.out_low_v = (outp_low+outn_low-abs(outp_low-outn_low))/2" \
        "let const.out_high_v = (outp_high+outn_high+abs(outp_high-outn_high))/2" \
        {*}[alignment_check $clock] \
        "let l_trimmed_uh = lval\[code\]*1e6"
    foreach figure [linsert $filled 0 code l_trimmed_uh] {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}
