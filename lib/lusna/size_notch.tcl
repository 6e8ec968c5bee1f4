namespace eval lusna::size {
    # the notch's design figures: switch widths searched in um, harmonics of the commutator model.
    # The blocker's sum of harmonics converges slowly, and the 21st leaves it 0.4 dB deep. The
    # mixer's stop at the 9th (3.9 GHz), where its 60 ps edges no longer commutate; with the 21st
    # its input reads 13 % under ngspice, with the 9th 3 % over it
    variable notch {
        switch_length  0.15
        width_least    20
        width_first    300
        width_most     4000
        width_step     10
        baseband_harmonics 10
        rf_harmonics   21
        blocker_harmonics 401
        mixer_baseband_harmonics 4
        mixer_rf_harmonics 9
        triode_vds     0.3
    }

    # switch and bottom-plate capacitance the model adds at the port and the baseband, in fF/um and
    # fF/um2: an off switch's drain and an on switch's half channel, from ngspice AC runs of a 100 um
    # nfet_01v8 at l 0.15 and 0.4 V on the tt models, and metal3's area capacitance to the substrate
    # from the kit's Magic technology file
    variable parasitic {
        switch_off_ff_um  0.80
        switch_on_ff_um   1.37
        mim_bottom_ff_um2 0.0124
    }
}

# switch quad, coupling capacitors and the mixer neighbour; the switch is the narrowest whose
# predicted depth meets the attenuation row with its margin at the binding corner
proc lusna::size::notch {spec tables opamp inductor cells} {
    variable notch
    set coupling_f [expr {[dict get $spec coupling_capacitance] * 1e-12}]
    set units [mim_units $coupling_f]
    set coupling [dict create sizes [by_kind [dict get $cells coupling] [dict create capacitor [dict remove $units value]]]]

    set search [switch_search $spec $tables $opamp $inductor \
        [dict create value [dict get $units value] bottom [bottom_plate $units]]]
    set width [dict get $search width]
    set switch [switch_fingers $width]
    dict set switch l [dict get $notch switch_length]
    set quad [dict create sizes [by_kind [dict get $cells quad] [dict create nfet $switch]] switch $switch \
        why [dict create width [dict get $search why]]]
    dict set coupling why value [format "%.2f pF a side, the specification's value; its series reactance at the desired tone is %.1f ohm differential and its bottom plate puts %.0f fF on each port node" \
        [expr {[dict get $units value] * 1e12}] [expr {2.0 / (2 * 3.14159265358979 * [dict get $spec desired_frequency] * 1e6 * [dict get $units value])}] \
        [expr {[bottom_plate $units] * 1e15}]]

    set notch_entry [dict create sizes {} predicted [dict get $search predicted] \
        half_width [dict get $search half_width] binding [dict get $search binding]]
    return [dict create quad $quad coupling $coupling notch $notch_entry]
}

# a switch of a total width in copies of at most 16 fingers, which the layout draws a row each
proc lusna::size::switch_fingers {total} {
    variable kit
    set copies [expr {max(1, int(ceil($total / (16.0 * [dict get $kit finger_width_max]))))}]
    return [fingers $total $copies]
}

proc lusna::size::bottom_plate {units} {
    variable parasitic
    return [expr {[dict get $units m] * [dict get $units w] * [dict get $units l] * [dict get $parasitic mim_bottom_ff_um2] * 1e-15}]
}

# small-signal resistance of a switch in ohm um: the tables hold 0.3 V across, and in triode the
# current there falls short of Vov Vds by Vds/2 of the overdrive
proc lusna::size::switch_ohm_um {tables corner length gate} {
    variable notch
    set vds [dict get $notch triode_vds]
    set point [lusna::devices::at [dict get $tables $corner nfet_01v8] $length $vds vgs $gate]
    set overdrive [expr {$gate - [dict get $point vth]}]
    if {$overdrive <= $vds} {
        lusna::fail [format "switch: %.2f V of gate drive leaves %.2f V over threshold at %s, too little for triode at %.2f V" \
            $gate $overdrive $corner $vds]
    }
    return [expr {$vds / [dict get $point id_per_w] * ($overdrive - $vds / 2) / $overdrive}]
}

# Fourier coefficient of the commutating square wave sign(cos wt) at harmonic n (odd, signed)
proc lusna::size::square {n} {
    variable pi
    if {$n % 2 == 0} {
        return 0.0
    }
    set k [expr {abs($n)}]
    set sign [expr {(($k - 1) / 2) % 2 ? -1.0 : 1.0}]
    return [expr {2.0 / ($pi * $k) * $sign}]
}

proc lusna::size::conj {z} {
    return [list [lindex $z 0] [expr {-[lindex $z 1]}]]
}

proc lusna::size::cabs {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

# an impedance given for positive frequencies, at any frequency: its conjugate below zero
proc lusna::size::at_frequency {impedance f} {
    if {$f < 0} {
        return [conj [{*}$impedance [expr {-$f}]]]
    }
    return [{*}$impedance $f]
}

# complex linear solve by Gauss elimination with partial pivoting; rows of {re im}
proc lusna::size::csolve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[cabs [lindex $matrix $row $column]] > [cabs [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[cabs [lindex $matrix $pivot $column]] == 0} {
            lusna::fail "commutator model: singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [cdiv [lindex $matrix $row $column] $head]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [csub [lindex $matrix $row $k] [cmul $factor [lindex $matrix $column $k]]]
            }
            lset vector $row [csub [lindex $vector $row] [cmul $factor [lindex $vector $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [csub $sum [cmul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $result
}

proc lusna::size::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# The commutator as a periodically switched linear network: baseband currents at offset + m fc
# (m even) and RF currents at offset + k fc (k odd) are tied by the square wave's coefficients,
# so (Zb + A' Zt A) Ib = A' Vth. Zb is the baseband loop impedance (switches included) and Zt the
# termination at the commutator, both commands taking a frequency in Hz and giving {re im}; the
# sources are a dict of harmonic k and open voltage. Returns the RF currents by harmonic.
proc lusna::size::commutator {clock offset baseband termination sources {m_most ""} {k_most ""}} {
    variable notch
    if {$m_most eq ""} {
        set m_most [dict get $notch baseband_harmonics]
        set k_most [dict get $notch rf_harmonics]
    }
    set ms {}
    for {set m [expr {-$m_most}]} {$m <= $m_most} {incr m 2} {
        lappend ms $m
    }
    set ks {}
    for {set k [expr {-$k_most}]} {$k <= $k_most} {incr k 2} {
        lappend ks $k
    }
    set zt [dict create]
    foreach k $ks {
        dict set zt $k [at_frequency $termination [expr {$offset + $k * $clock}]]
    }

    set matrix {}
    set vector {}
    foreach row $ms {
        set line {}
        foreach column $ms {
            set sum {0.0 0.0}
            foreach k $ks {
                set weight [expr {[square [expr {$k - $row}]] * [square [expr {$k - $column}]]}]
                if {$weight != 0} {
                    set sum [cadd $sum [cmul [list $weight 0.0] [dict get $zt $k]]]
                }
            }
            if {$row == $column} {
                set sum [cadd $sum [at_frequency $baseband [expr {$offset + $row * $clock}]]]
            }
            lappend line $sum
        }
        lappend matrix $line
        set drive {0.0 0.0}
        dict for {k voltage} $sources {
            set drive [cadd $drive [cmul [list [square [expr {$k - $row}]] 0.0] $voltage]]
        }
        lappend vector $drive
    }
    set baseband_currents [csolve $matrix $vector]

    set currents [dict create]
    foreach k $ks {
        set sum {0.0 0.0}
        foreach m $ms current $baseband_currents {
            set sum [cadd $sum [cmul [list [square [expr {$k - $m}]] 0.0] $current]]
        }
        dict set currents $k $sum
    }
    return $currents
}

# impedance of a parallel pair and of a capacitor, in {re im}
proc lusna::size::cpar {a b} {
    return [cdiv [cmul $a $b] [cadd $a $b]]
}

proc lusna::size::zcap {capacitance f} {
    variable pi
    return [list 0.0 [expr {-1.0 / (2 * $pi * max(abs($f), 1.0) * $capacitance)}]]
}

# impedances the model evaluates, each as a command prefix taking the frequency last
proc lusna::size::z_inductor {opamp rf lead capacitance ron f} {
    set node [cpar [zin [expr {max($f, 1.0)}] $opamp $rf $lead] [zcap $capacitance $f]]
    return [cadd [list [expr {2 * $ron}] 0.0] [cmul {2.0 0.0} $node]]
}

proc lusna::size::z_resistor {resistance f} {
    return [list $resistance 0.0]
}

proc lusna::size::z_load {resistance capacitance ron f} {
    set node [cpar [list $resistance 0.0] [zcap $capacitance $f]]
    return [cadd [list [expr {2 * $ron}] 0.0] [cmul {2.0 0.0} $node]]
}

# input impedance of the mixer at the port: driven through the source and the port capacitance,
# whose impedance its image and harmonics also see; memoised a frequency within one evaluation
proc lusna::size::z_mixer {lo load environment f} {
    variable notch
    variable memo
    set key [list $lo $load $environment [format %.0f $f]]
    if {[info exists memo] && [dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set currents [commutator $lo [expr {$f - $lo}] $load $environment {1 {1.0 0.0}} \
        [dict get $notch mixer_baseband_harmonics] [dict get $notch mixer_rf_harmonics]]
    set z [csub [cdiv {1.0 0.0} [dict get $currents 1]] [at_frequency $environment $f]]
    dict set memo $key $z
    return $z
}

# the mixer at the port with its switches' capacitance on the RF side
proc lusna::size::z_mixer_port {lo load environment switch_f f} {
    return [cpar [z_mixer $lo $load $environment $f] [zcap [expr {$switch_f / 2}] $f]]
}

# capacitance of a switch pair on one node, one on and one off, in F
proc lusna::size::switch_pair_f {width} {
    variable parasitic
    return [expr {([dict get $parasitic switch_off_ff_um] + [dict get $parasitic switch_on_ff_um]) * $width * 1e-15}]
}

proc lusna::size::z_environment {source port_capacitance f} {
    if {$port_capacitance <= 0} {
        return [list $source 0.0]
    }
    return [cpar [list $source 0.0] [zcap [expr {$port_capacitance / 2}] $f]]
}

# the port as the switches see it: source, mixer and port capacitance in parallel, then the
# coupling capacitors in series, then the switches' own node capacitance across
proc lusna::size::z_port {source mixer port_capacitance f} {
    set z [cpar [list $source 0.0] [at_frequency $mixer $f]]
    return [cpar $z [zcap [expr {$port_capacitance / 2}] $f]]
}

proc lusna::size::z_termination {port coupling node_capacitance f} {
    set series [cadd [at_frequency $port $f] [zcap [expr {$coupling / 2}] $f]]
    return [cpar $series [zcap [expr {$node_capacitance / 2}] $f]]
}

# depth and desired loss of one corner at one switch width, in dB
proc lusna::size::depth {spec tables opamp inductor coupling width corner_name {desired_too 1}} {
    variable notch
    variable parasitic
    dict with parasitic {}
    set corner [dict get $spec corners $corner_name]
    set clock [expr {[dict get $spec clock_frequency] * 1e6}]
    set desired [expr {[dict get $spec desired_frequency] * 1e6}]
    set lo [expr {[dict get $spec mixer_lo_frequency] * 1e6}]
    set source [expr {[dict get $spec port_resistance] * pow([dict get $spec port_turns_ratio], 2)}]
    set vcm [dict get $spec common_mode]
    set supply [dict get $spec supply]
    set length [dict get $notch switch_length]

    # switches of notch and mixer; the mixer's sit at the port's 0 V
    set ron [expr {[switch_ohm_um $tables $corner_name $length [expr {$supply - $vcm}]] / $width}]
    set mixer_ron [expr {[switch_ohm_um $tables $corner_name $length $supply] / $width}]
    set switch_f [switch_pair_f $width]
    set cap [cap_factor [dict get $corner cap]]

    # the inductor at the corner's trimmed code, with the baseband node's capacitance across
    set model [opamp_model $opamp $corner_name]
    set lead [lead_at $opamp $corner]
    set rf [dict get $inductor predicted $corner_name rf_ohm]
    set input_f [expr {[dict get $opamp predicted $corner_name input_pf] * 1e-12}]
    set baseband_f [expr {[dict get $spec baseband_capacitance] * 1e-12 + $input_f + $switch_f}]
    set baseband [list z_inductor $model $rf $lead $baseband_f $ron]

    # blocker at the clock, aligned: both sidebands fold onto the baseband's dc, which alone the
    # inductor shorts, and every odd harmonic of the commutated current sees the port's resistance,
    # the source beside the mixer's input
    set coupling_f [expr {[dict get $coupling value] * $cap}]
    set resistance [expr {$source * [dict get $spec mixer_input] / ($source + [dict get $spec mixer_input])}]
    set currents [commutator $clock 0.0 $baseband [list z_resistor $resistance] {1 {0.5 0.0} -1 {0.5 0.0}} \
        0 [dict get $notch blocker_harmonics]]
    set blocker_on [csub {0.5 0.0} [cmul [list $resistance 0.0] [dict get $currents 1]]]
    set blocker_off {0.5 0.0}
    set result [dict create blocker_atten_db [expr {20 * log10([cabs $blocker_off] / [cabs $blocker_on])}] \
        ron_ohm $ron mixer_ron_ohm $mixer_ron]
    if {!$desired_too} {
        return $result
    }

    # desired tone below the clock: its image and harmonics see the port, the mixer and the
    # coupling capacitors at every frequency
    set mixer_load [mixer_load $spec $tables $width]
    set load [list z_load [dict get $mixer_load resistance] [expr {[dict get $mixer_load capacitance] + $switch_f}] $mixer_ron]
    set port_f [expr {[dict get $coupling bottom] * $cap}]
    variable memo
    set memo [dict create]
    set environment [list z_environment $source $port_f]
    set port [list z_port $source [list z_mixer_port $lo $load $environment $switch_f] $port_f]
    set termination [list z_termination $port $coupling_f $switch_f]
    set offset [expr {$desired - $clock}]
    set open_node [node_open $port $desired {1.0 0.0} $switch_f $coupling_f]
    set currents [commutator $clock $offset $baseband $termination [dict create 1 $open_node]]
    set desired_on [port_voltage $port $desired [dict get $currents 1] {1.0 0.0} $switch_f $coupling_f]
    set desired_off [off_voltage $port $desired {1.0 0.0} [expr {$switch_off_ff_um * 2 * $width * 1e-15}] $coupling_f]

    dict set result desired_loss_db [expr {20 * log10([cabs $desired_off] / [cabs $desired_on])}]
    return $result
}

# open voltage at the commutator's node, behind the coupling capacitor and across the node's
# own capacitance
proc lusna::size::node_open {port f open node_capacitance coupling} {
    set series [cadd [at_frequency $port $f] [zcap [expr {$coupling / 2}] $f]]
    set znode [zcap [expr {$node_capacitance / 2}] $f]
    return [cmul $open [cdiv $znode [cadd $series $znode]]]
}

# port voltage with the commutator drawing a current at its node: the current through the
# coupling capacitor is the node's open current less what the node capacitance keeps
proc lusna::size::port_voltage {port f current open node_capacitance coupling} {
    set zp [at_frequency $port $f]
    set series [cadd $zp [zcap [expr {$coupling / 2}] $f]]
    set znode [zcap [expr {$node_capacitance / 2}] $f]
    set node [csub [node_open $port $f $open $node_capacitance $coupling] [cmul [cpar $series $znode] $current]]
    set through [cdiv [csub $open $node] $series]
    return [csub $open [cmul $zp $through]]
}

# port voltage with the switches off: the coupling capacitors load the port through the off
# switches' capacitance
proc lusna::size::off_voltage {port f open node_capacitance coupling} {
    set zp [at_frequency $port $f]
    set load [cadd [zcap [expr {$coupling / 2}] $f] [zcap [expr {$node_capacitance / 2}] $f]]
    return [cmul $open [cdiv $load [cadd $zp $load]]]
}

# the mixer's load a side, resistor and capacitor, for its switches at a width: its input driven
# through the port's source is the specification's at the desired tone on the tt tables, with the
# load's pole where the specification puts it
proc lusna::size::mixer_load {spec tables width} {
    variable pi
    variable notch
    variable loads
    set key [list [dict get $spec mixer_input] [dict get $spec mixer_lo_frequency] [dict get $spec desired_frequency] \
        [dict get $spec mixer_pole] [dict get $spec supply] [dict get $spec port_resistance] \
        [dict get $spec port_turns_ratio] $width]
    if {[info exists loads] && [dict exists $loads $key]} {
        return [dict get $loads $key]
    }
    set target [dict get $spec mixer_input]
    set lo [expr {[dict get $spec mixer_lo_frequency] * 1e6}]
    set f [expr {[dict get $spec desired_frequency] * 1e6}]
    set pole [expr {[dict get $spec mixer_pole] * 1e6}]
    set ron [expr {[switch_ohm_um $tables tt [dict get $notch switch_length] [dict get $spec supply]] / $width}]
    set source [expr {[dict get $spec port_resistance] * pow([dict get $spec port_turns_ratio], 2)}]
    set environment [list z_environment $source 0.0]
    set switch_f [switch_pair_f $width]
    set low 1.0
    set high [expr {10.0 * $target}]
    if {[mixer_input $lo $f $pole $ron $high $environment $switch_f] < $target || [mixer_input $lo $f $pole $ron $low $environment $switch_f] > $target} {
        lusna::fail [format "mixer: no load a side between %.0f and %.0f ohm gives %.0f ohm at %.0f MHz" $low $high $target [expr {$f / 1e6}]]
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[mixer_input $lo $f $pole $ron $middle $environment $switch_f] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set resistance [expr {($low + $high) / 2}]
    set load [dict create resistance $resistance capacitance [expr {1.0 / (2 * $pi * $pole * $resistance)}] ron $ron \
        environment $environment switch_f $switch_f]
    dict set loads $key $load
    return $load
}

proc lusna::size::mixer_input {lo f pole ron resistance environment switch_f} {
    variable pi
    set capacitance [expr {1.0 / (2 * $pi * $pole * $resistance) + $switch_f}]
    return [cabs [z_mixer_port $lo [list z_load $resistance $capacitance $ron] $environment $switch_f $f]]
}

# mixer neighbour: the notch's switches, and the load a side that sets its input
proc lusna::size::mixer {spec tables switch cell} {
    set width [width [dict create S $switch] S]
    set load [mixer_load $spec $tables $width]
    set lo [expr {[dict get $spec mixer_lo_frequency] * 1e6}]
    set f [expr {[dict get $spec desired_frequency] * 1e6}]
    dict with load {}
    set z [z_mixer_port $lo [list z_load $resistance [expr {$capacitance + $switch_f}] $ron] $environment $switch_f $f]
    set sizes [by_kind $cell [dict create nfet $switch \
        ideal_resistor [dict create value [format %.2f $resistance]] \
        ideal_capacitor [dict create value [format %.4g $capacitance]]]]
    return [dict create sizes $sizes \
        predicted [dict create zin_ohm [format %.1f [cabs $z]] zin_re_ohm [format %.1f [lindex $z 0]] zin_im_ohm [format %.1f [lindex $z 1]]] \
        why [dict create load [format "mixer: %.1f ohm and %.3g F a side give %.0f ohm at %s MHz, driven through the port's source, with %.2f ohm switches at tt and the load's pole at %s MHz" \
            $resistance $capacitance [cabs $z] [dict get $spec desired_frequency] $ron [dict get $spec mixer_pole]]]]
}

# depth and desired loss at every corner of the specification for one width
proc lusna::size::corners_at {spec tables opamp inductor coupling width {desired_too 1}} {
    set result [dict create]
    dict for {name corner} [dict get $spec corners] {
        dict set result $name [depth $spec $tables $opamp $inductor $coupling $width $name $desired_too]
    }
    return $result
}

# narrowest width on the step grid whose depth at a corner reaches a floor, found on a
# geometric scan and then by bisection; empty when no width reaches it
proc lusna::size::narrowest {spec tables opamp inductor coupling corner floor} {
    variable notch
    dict with notch {}
    set below $width_least
    set reached ""
    for {set width $width_least} {$width <= $width_most} {set width [expr {$width * 1.25}]} {
        set depth [dict get [depth $spec $tables $opamp $inductor $coupling $width $corner 0] blocker_atten_db]
        if {$depth >= $floor} {
            set reached $width
            break
        }
        set below $width
    }
    if {$reached eq ""} {
        return ""
    }
    if {$reached == $width_least} {
        return $width_least
    }
    while {$reached - $below > $width_step} {
        set middle [expr {($below + $reached) / 2.0}]
        set depth [dict get [depth $spec $tables $opamp $inductor $coupling $middle $corner 0] blocker_atten_db]
        if {$depth >= $floor} {
            set reached $middle
        } else {
            set below $middle
        }
    }
    # the first point of the step grid past the last width that fell short
    for {set width [expr {ceil($below / $width_step) * $width_step}]} {$width < $reached} {set width [expr {$width + $width_step}]} {
        if {[dict get [depth $spec $tables $opamp $inductor $coupling $width $corner 0] blocker_atten_db] >= $floor} {
            return $width
        }
    }
    return [expr {ceil($reached / $width_step) * $width_step}]
}

# the switch width: the narrowest that holds the attenuation row with its margin at the corner
# that binds there, with the desired loss judged at that width
proc lusna::size::switch_search {spec tables opamp inductor coupling} {
    variable notch
    set floor [expr {[dict get $spec attenuation_min] + [dict get $spec attenuation_margin]}]
    set loss_max [dict get $spec desired_loss_max]

    # start from the corner with the least depth at the first width, then follow the binding one
    set width [dict get $notch width_first]
    set tried {}
    set why ""
    for {set pass 0} {$pass < 4} {incr pass} {
        set predicted [corners_at $spec $tables $opamp $inductor $coupling $width 0]
        lassign [worst $predicted blocker_atten_db min] corner least
        if {$pass > 0 && $least >= $floor - 1e-9} {
            break
        }
        if {$corner in $tried} {
            break
        }
        lappend tried $corner
        set found [narrowest $spec $tables $opamp $inductor $coupling $corner $floor]
        if {$found eq ""} {
            set why [format "depth: no width from %g to %g um reaches %.1f dB at %s" \
                [dict get $notch width_least] [dict get $notch width_most] $floor $corner]
            break
        }
        set width $found
    }
    set predicted [corners_at $spec $tables $opamp $inductor $coupling $width]
    lassign [worst $predicted blocker_atten_db min] corner least
    lassign [worst $predicted desired_loss_db max] loss_corner loss
    if {$why eq ""} {
        set why [format "depth: %.0f um is the narrowest giving %.1f dB (%.1f dB with %.1f dB of margin) at %s, the binding corner of the attenuation row" \
            $width $least [dict get $spec attenuation_min] [dict get $spec attenuation_margin] $corner]
    }
    if {$loss > $loss_max} {
        append why [format "; the desired loss is predicted to miss, %.2f dB at %s against %.1f dB, and no width mends it, since it comes from the baseband capacitance at twice the clock" \
            $loss $loss_corner $loss_max]
    }
    set half [corners_at $spec $tables $opamp $inductor $coupling [expr {$width / 2.0}]]
    return [dict create width $width why $why \
        binding [dict create corner $corner row blocker_attenuation depth_db [format %.2f $least] \
            loss_corner $loss_corner desired_loss_db [format %.2f $loss]] \
        predicted [figures $predicted] half_width [figures $half]]
}

proc lusna::size::figures {predicted} {
    return [dict map {corner entry} $predicted {
        dict create blocker_atten_db [format %.2f [dict get $entry blocker_atten_db]] \
            desired_loss_db [format %.2f [dict get $entry desired_loss_db]] \
            ron_ohm [format %.2f [dict get $entry ron_ohm]]
    }]
}
