namespace eval lusna::size {
    # the notch's design figures: switch widths searched in um, harmonics of the commutator model.
    # The blocker's sum of harmonics converges slowly, and the 21st leaves it 0.4 dB deep. The
    # mixer's stop at the 9th (3.9 GHz), where its 60 ps edges no longer commutate; with the 21st
    # its input reads 13 % under ngspice, with the 9th 3 % over it. Each switch carries 1 ohm of
    # wire as its own share, and the baseband with the real Zin takes 1.5 dB of the desired loss.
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
        wire_ohm       1.0
        baseband_nodes {BBP BBN}
        baseband_share_db 1.5
        baseband_top_pf 20.0
        baseband_steps 20
    }

    # switch and bottom-plate capacitance the model adds at the port, in fF/um and fF/um2: an off
    # switch's drain and an on switch's half channel, from ngspice AC runs of a 100 um nfet_01v8 at
    # l 0.15 and 0.4 V on the tt models, and metal3's area capacitance to the substrate from the
    # kit's Magic technology file. The end of a res_high_po on a node holds half its body over w by
    # l + 2.08 um, as the kit's model places it, from an AC run of w 0.35 l 100 at 908 MHz on tt.
    variable parasitic {
        switch_off_ff_um  0.80
        switch_on_ff_um   1.37
        mim_bottom_ff_um2 0.0124
        res_end_ff_um2    0.0494
        res_end_l         2.08
    }

    # nfet_01v8 on a baseband node held at 0.4 V, in fF: per um of gate width at each edge on the
    # node, per um of diffusion stripe, per um2 of an on channel, and per um of a saturated drain
    # over an off one. From ngspice AC runs at 908 MHz with the schematic's diffusion areas: off
    # switches at l 0.15 of 100 um in 10 fingers and 110 um in 11 (edge from their difference),
    # 34.76 um in 4 fingers on with both sides on the node, and a 4.01 um unit at l 2 mirrored
    # from 10 uA. The figures give 10 um in one finger and 34.76 um in four within 0.6 %.
    variable diffusion {
        tt {-40 {edge 0.390 stripe 0.386 channel 7.65 saturated 0.056}
            27  {edge 0.390 stripe 0.398 channel 7.64 saturated 0.089}
            125 {edge 0.389 stripe 0.413 channel 7.63 saturated 0.176}}
        ss {-40 {edge 0.402 stripe 0.443 channel 7.74 saturated 0.058}
            27  {edge 0.402 stripe 0.457 channel 7.72 saturated 0.092}
            125 {edge 0.401 stripe 0.474 channel 7.72 saturated 0.181}}
        ff {-40 {edge 0.375 stripe 0.323 channel 7.54 saturated 0.054}
            27  {edge 0.375 stripe 0.333 channel 7.52 saturated 0.086}
            125 {edge 0.375 stripe 0.346 channel 7.51 saturated 0.171}}
        sf {-40 {edge 0.357 stripe 0.297 channel 7.66 saturated 0.056}
            27  {edge 0.357 stripe 0.307 channel 7.65 saturated 0.089}
            125 {edge 0.356 stripe 0.318 channel 7.65 saturated 0.175}}
        fs {-40 {edge 0.421 stripe 0.469 channel 7.64 saturated 0.056}
            27  {edge 0.421 stripe 0.484 channel 7.62 saturated 0.089}
            125 {edge 0.420 stripe 0.502 channel 7.61 saturated 0.177}}
    }
    variable diffusion_model nfet_01v8
    variable saturated_length 2
}

# switch quad, coupling capacitors and the mixer neighbour; the switch is the narrowest whose
# predicted depth meets the attenuation row with its margin at the binding corner
proc lusna::size::notch {spec tables record cells} {
    variable notch
    set coupling_f [expr {[dict get $spec coupling_capacitance] * 1e-12}]
    set units [mim_units $coupling_f]
    set coupling [dict create sizes [by_kind [dict get $cells coupling] [dict create capacitor [dict remove $units value]]]]
    set capacitors [dict create value [dict get $units value] bottom [bottom_plate $units]]

    set design [baseband_design $record $cells]
    set search [switch_search $spec $tables $design $capacitors]
    set width [dict get $search width]
    set switch [switch_fingers $width]
    dict set switch l [dict get $notch switch_length]
    set quad [dict create sizes [by_kind [dict get $cells quad] [dict create nfet $switch]] switch $switch \
        why [dict create width [dict get $search why]]]
    dict set coupling why value [format "%.2f pF a side, the specification's value; its series reactance at the desired tone is %.1f ohm differential and its bottom plate puts %.0f fF on each port node" \
        [expr {[dict get $units value] * 1e12}] [expr {2.0 / (2 * 3.14159265358979 * [dict get $spec desired_frequency] * 1e6 * [dict get $units value])}] \
        [expr {[bottom_plate $units] * 1e15}]]

    set baseband [baseband_budget $spec $tables $design $capacitors $width]
    set notch_entry [dict create sizes {} predicted [dict get $search predicted] \
        half_width [dict get $search half_width] binding [dict get $search binding] baseband $baseband]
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
proc lusna::size::z_synthesised {opamp rf f} {
    return [zin_feedback [expr {max($f, 1.0)}] $opamp [list $rf 0.0]]
}

proc lusna::size::z_coil {inductance f} {
    variable pi
    return [list 0.0 [expr {2 * $pi * max($f, 1.0) * $inductance}]]
}

# the baseband loop: both switches with their wire, and each node's own impedance with the
# admittance of every part on it
proc lusna::size::z_baseband {node admittances ron f} {
    set total [cdiv {1.0 0.0} [{*}$node $f]]
    foreach admittance $admittances {
        set total [cadd $total [{*}$admittance $f]]
    }
    return [cadd [list [expr {2 * $ron}] 0.0] [cmul {2.0 0.0} [cdiv {1.0 0.0} $total]]]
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

# figures of one corner at one switch width that the depth and the desired loss share
proc lusna::size::corner_setup {spec tables design width corner_name} {
    variable notch
    set corner [dict get $spec corners $corner_name]
    set record [dict get $design record]
    set supply [dict get $spec supply]
    set length [dict get $notch switch_length]

    # switches of notch and mixer; the mixer's sit at the port's 0 V
    set ron [expr {[switch_ohm_um $tables $corner_name $length [expr {$supply - [dict get $spec common_mode]}]] / $width}]
    set mixer_ron [expr {[switch_ohm_um $tables $corner_name $length $supply] / $width}]
    set setup [dict create \
        clock [expr {[dict get $spec clock_frequency] * 1e6}] \
        desired [expr {[dict get $spec desired_frequency] * 1e6}] \
        source [expr {[dict get $spec port_resistance] * pow([dict get $spec port_turns_ratio], 2)}] \
        cap [cap_factor [dict get $corner cap]] \
        ron $ron loop_ohm [expr {$ron + [dict get $notch wire_ohm]}] mixer_ron $mixer_ron \
        switch_f [switch_pair_f $width] \
        model [opamp_model [dict get $record opamp] $corner_name] \
        rf [dict get $record inductor predicted $corner_name rf_ohm]]
    dict set setup inductor [list z_synthesised [dict get $setup model] [dict get $setup rf]]
    return $setup
}

# the port as the desired tone sees it at one corner: its image and harmonics see the port, the
# mixer and the coupling capacitors at every frequency
proc lusna::size::port_setup {spec tables coupling width setup} {
    variable memo
    variable parasitic
    set memo [dict create]
    set lo [expr {[dict get $spec mixer_lo_frequency] * 1e6}]
    set cap [dict get $setup cap]
    set switch_f [dict get $setup switch_f]
    set source [dict get $setup source]
    set mixer_load [mixer_load $spec $tables $width]
    set load [list z_load [dict get $mixer_load resistance] [expr {[dict get $mixer_load capacitance] + $switch_f}] [dict get $setup mixer_ron]]
    set port_f [expr {[dict get $coupling bottom] * $cap}]
    set environment [list z_environment $source $port_f]
    return [dict create port [list z_port $source [list z_mixer_port $lo $load $environment $switch_f] $port_f] \
        coupling_f [expr {[dict get $coupling value] * $cap}] \
        off_f [expr {[dict get $parasitic switch_off_ff_um] * 2 * $width * 1e-15}]]
}

# desired loss, clocks low over notch on, in dB, for a baseband loop and a port; node_f is the
# switches' capacitance at their RF node and off_f that of the off switches with the clocks low
proc lusna::size::desired_loss {clock desired baseband port coupling_f node_f off_f} {
    set termination [list z_termination $port $coupling_f $node_f]
    set open_node [node_open $port $desired {1.0 0.0} $node_f $coupling_f]
    set currents [commutator $clock [expr {$desired - $clock}] $baseband $termination [dict create 1 $open_node]]
    set on [port_voltage $port $desired [dict get $currents 1] {1.0 0.0} $node_f $coupling_f]
    set off [off_voltage $port $desired {1.0 0.0} $off_f $coupling_f]
    return [expr {20 * log10([cabs $off] / [cabs $on])}]
}

# depth and desired loss of one corner at one switch width, in dB
proc lusna::size::depth {spec tables design coupling width corner_name {desired_too 1}} {
    variable notch
    set setup [corner_setup $spec $tables $design $width $corner_name]
    dict with setup {}

    # blocker at the clock, aligned: both sidebands fold onto the baseband's dc, which alone the
    # inductor shorts, and every odd harmonic of the commutated current sees the port's resistance,
    # the source beside the mixer's input
    set resistance [expr {$source * [dict get $spec mixer_input] / ($source + [dict get $spec mixer_input])}]
    set currents [commutator $clock 0.0 [list z_baseband $inductor {} $loop_ohm] [list z_resistor $resistance] \
        {1 {0.5 0.0} -1 {0.5 0.0}} 0 [dict get $notch blocker_harmonics]]
    set blocker_on [csub {0.5 0.0} [cmul [list $resistance 0.0] [dict get $currents 1]]]
    set blocker_off {0.5 0.0}
    set result [dict create blocker_atten_db [expr {20 * log10([cabs $blocker_off] / [cabs $blocker_on])}] \
        ron_ohm $ron mixer_ron_ohm $mixer_ron]
    if {!$desired_too} {
        return $result
    }

    # desired tone below the clock, with every part on the baseband node that carries the most
    set carried [carried_node $spec $tables $design $width $corner_name $setup]
    set baseband [list z_baseband $inductor [dict get $carried admittances] $loop_ohm]
    set terminal [port_setup $spec $tables $coupling $width $setup]
    dict with terminal {}
    dict set result desired_loss_db [desired_loss $clock $desired $baseband $port $coupling_f $switch_f $off_f]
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
proc lusna::size::corners_at {spec tables design coupling width {desired_too 1}} {
    set result [dict create]
    dict for {name corner} [dict get $spec corners] {
        dict set result $name [depth $spec $tables $design $coupling $width $name $desired_too]
    }
    return $result
}

# narrowest width on the step grid whose depth at a corner reaches a floor, found on a
# geometric scan and then by bisection; empty when no width reaches it
proc lusna::size::narrowest {spec tables design coupling corner floor} {
    variable notch
    dict with notch {}
    set below $width_least
    set reached ""
    for {set width $width_least} {$width <= $width_most} {set width [expr {$width * 1.25}]} {
        set depth [dict get [depth $spec $tables $design $coupling $width $corner 0] blocker_atten_db]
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
        set depth [dict get [depth $spec $tables $design $coupling $middle $corner 0] blocker_atten_db]
        if {$depth >= $floor} {
            set reached $middle
        } else {
            set below $middle
        }
    }
    # the first point of the step grid past the last width that fell short
    for {set width [expr {ceil($below / $width_step) * $width_step}]} {$width < $reached} {set width [expr {$width + $width_step}]} {
        if {[dict get [depth $spec $tables $design $coupling $width $corner 0] blocker_atten_db] >= $floor} {
            return $width
        }
    }
    return [expr {ceil($reached / $width_step) * $width_step}]
}

# the switch width: the narrowest that holds the attenuation row with its margin at the corner
# that binds there, with the desired loss judged at that width
proc lusna::size::switch_search {spec tables design coupling} {
    variable notch
    set floor [expr {[dict get $spec attenuation_min] + [dict get $spec attenuation_margin]}]
    set loss_max [dict get $spec desired_loss_max]

    # start from the corner with the least depth at the first width, then follow the binding one
    set width [dict get $notch width_first]
    set tried {}
    set why ""
    for {set pass 0} {$pass < 4} {incr pass} {
        set predicted [corners_at $spec $tables $design $coupling $width 0]
        lassign [worst $predicted blocker_atten_db min] corner least
        if {$pass > 0 && $least >= $floor - 1e-9} {
            break
        }
        if {$corner in $tried} {
            break
        }
        lappend tried $corner
        set found [narrowest $spec $tables $design $coupling $corner $floor]
        if {$found eq ""} {
            set why [format "depth: no width from %g to %g um reaches %.1f dB at %s" \
                [dict get $notch width_least] [dict get $notch width_most] $floor $corner]
            break
        }
        set width $found
    }
    set predicted [corners_at $spec $tables $design $coupling $width]
    lassign [worst $predicted blocker_atten_db min] corner least
    lassign [worst $predicted desired_loss_db max] loss_corner loss
    if {$why eq ""} {
        set why [format "depth: %.0f um is the narrowest giving %.1f dB (%.1f dB with %.1f dB of margin) at %s, the binding corner of the attenuation row, with %.1f ohm of wire in series with each switch" \
            $width $least [dict get $spec attenuation_min] [dict get $spec attenuation_margin] $corner [dict get $notch wire_ohm]]
    }
    if {$loss > $loss_max} {
        append why [format "; the desired loss is predicted to miss, %.2f dB at %s against %.1f dB, and no width mends it, since it comes from the baseband's admittance at the sum frequency" \
            $loss $loss_corner $loss_max]
    }
    set half [corners_at $spec $tables $design $coupling [expr {$width / 2.0}]]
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

# the record and cells the baseband's parts are read from, with the devices on each node
proc lusna::size::baseband_design {record cells} {
    variable notch
    set cell [dict get $cells notch]
    set devices [dict create]
    foreach node [dict get $notch baseband_nodes] {
        dict set devices $node [lusna::cell::on_net $cell $node]
        if {[llength [dict get $devices $node]] == 0} {
            lusna::fail "baseband: no device of [dict get $cell name] has a terminal on $node"
        }
    }
    return [dict create record $record cell $cell quad [dict get $cells quad] devices $devices]
}

# diffusion figures of a corner's process, linear in temperature between the measured ones
proc lusna::size::diffusion_at {corner} {
    variable diffusion
    set process [dict get $corner process]
    if {![dict exists $corner temp] || ![string is double -strict [dict get $corner temp]]} {
        lusna::fail "baseband: corner '$corner' has no temperature in C"
    }
    set temp [dict get $corner temp]
    if {![dict exists $diffusion $process]} {
        lusna::fail "baseband: no diffusion figures for process $process"
    }
    set measured [dict get $diffusion $process]
    set temps [lsort -real [dict keys $measured]]
    if {$temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
        lusna::fail [format "baseband: %s C is outside the %s to %s C that the diffusion figures of %s were measured at" \
            $temp [lindex $temps 0] [lindex $temps end] $process]
    }
    set below [lindex $temps 0]
    foreach point $temps {
        if {$point <= $temp} {
            set below $point
        }
    }
    set above [lindex $temps end]
    foreach point [lreverse $temps] {
        if {$point >= $temp} {
            set above $point
        }
    }
    set fraction [expr {$above == $below ? 0.0 : ($temp - $below) / double($above - $below)}]
    return [dict map {name low} [dict get $measured $below] {
        expr {$low + $fraction * ([dict get $measured $above $name] - $low)}
    }]
}

# the size of a device on a node from the record's block that its cell names, each field a number
proc lusna::size::part_size {record device fields} {
    set source [dict get $device source]
    set key [lrange $source 0 end-1]
    set local [lindex $source end]
    if {![dict exists $record {*}$key $local]} {
        lusna::fail "baseband: the sizing record has no size for [dict get $device name] at '[join $source]'"
    }
    set size [dict get $record {*}$key $local]
    foreach field $fields {
        if {[catch {dict exists $size $field} present] || !$present} {
            lusna::fail "baseband: the sizing record has no '[join $source] $field' for [dict get $device name]"
        }
        set value [dict get $size $field]
        if {![string is double -strict $value] || $value < 0} {
            lusna::fail "baseband: '[join $source] $field' of [dict get $device name] is '$value', not a size"
        }
    }
    return $size
}

# admittances of the parts, each a command prefix taking the frequency last, in {re im}
proc lusna::size::y_capacitor {capacitance f} {
    variable pi
    return [list 0.0 [expr {2 * $pi * $f * $capacitance}]]
}

proc lusna::size::y_resistor {resistance capacitance f} {
    variable pi
    return [list [expr {1.0 / $resistance}] [expr {2 * $pi * $f * $capacitance}]]
}

# a chain of capacitors and resistors in series, as {capacitor F} and {resistor ohm}
proc lusna::size::z_chain {chain f} {
    set total {0.0 0.0}
    foreach {kind value} [concat {*}$chain] {
        if {$kind eq "capacitor"} {
            set total [cadd $total [zcap $value $f]]
        } else {
            set total [cadd $total [list $value 0.0]]
        }
    }
    return $total
}

proc lusna::size::y_grounded {chain f} {
    return [cdiv {1.0 0.0} [z_chain $chain $f]]
}

# a chain across RF to the op-amp's output: what it adds to the node's admittance through the
# op-amp's feedback, which above the loop is near the chain's own to ground
proc lusna::size::y_across {opamp rf chain f} {
    set f [expr {max($f, 1.0)}]
    set feedback [cpar [list $rf 0.0] [z_chain $chain $f]]
    return [csub [cdiv {1.0 0.0} [zin_feedback $f $opamp $feedback]] [cdiv {1.0 0.0} [zin_feedback $f $opamp [list $rf 0.0]]]]
}

# resistance of a res_high_po at a corner, its copies in parallel
proc lusna::size::res_ohm {size corner} {
    return [expr {[unit_ohm [dict get $size l] [dict get $size w]] * [res_factor $corner] / [dict get $size m]}]
}

proc lusna::size::mim_f {size cap} {
    variable kit
    lassign [lmap key {w l m} {dict get $size $key}] w l m
    return [expr {$m * ($w * $l * [dict get $kit mim_area_ff_um2] + 2 * ($w + $l) * [dict get $kit mim_perimeter_ff_um]) * 1e-15 * $cap}]
}

# the nets that hold a mosfet's body, the well and the substrate
proc lusna::size::supplies {cell} {
    set nets {}
    foreach {name model terminals} [lusna::cell::flat_topology $cell] {
        if {[lusna::cell::kind $model] eq "mos" && [lindex $terminals 3] ni $nets} {
            lappend nets [lindex $terminals 3]
        }
    }
    return $nets
}

# the series chain from a capacitor or resistor on the node through inner nets that hold only it
# and one more capacitor or resistor, and the net it ends on
proc lusna::size::chain_from {record cell device corner cap node} {
    if {[lusna::cell::kind [dict get $device model]] eq "capacitor"} {
        set chain [list [list capacitor [mim_f [part_size $record $device {w l m}] $cap]]]
    } else {
        set chain [list [list resistor [res_ohm [part_size $record $device {w l m}] $corner]]]
    }
    set seen [list [dict get $device name]]
    set net [lindex [dict get $device terminals] [expr {[dict get $device pins] in {c1 p} ? 1 : 0}]]
    while {![dict exists $cell ports $net]} {
        set others {}
        foreach other [lusna::cell::on_net $cell $net] {
            if {[dict get $other name] ni $seen} {
                lappend others $other
            }
        }
        if {[llength $others] != 1 || [llength [lusna::cell::drivers $cell $net]] > 0} {
            break
        }
        set next [lindex $others 0]
        set kind [lusna::cell::kind [dict get $next model]]
        set pin [dict get $next pins]
        if {$kind eq "capacitor" && $pin in {c1 c2}} {
            lappend chain [list capacitor [mim_f [part_size $record $next {w l m}] $cap]]
            set far [lindex [dict get $next terminals] [expr {$pin eq "c1" ? 1 : 0}]]
        } elseif {$kind eq "resistor" && $pin in {p n}} {
            lappend chain [list resistor [res_ohm [part_size $record $next {w l m}] $corner]]
            set far [lindex [dict get $next terminals] [expr {$pin eq "p" ? 1 : 0}]]
        } else {
            break
        }
        lappend seen [dict get $next name]
        set net $far
        if {$net eq $node} {
            lusna::fail "baseband: the chain from [dict get $device name] returns to $node"
        }
    }
    return [list $chain $net]
}

# one device on a baseband node as a part: the kind of device and the terminal on the node give
# its admittance. Switches count as off, the state C_bb is judged in, except the tap switch that
# the corner's trim code turns on (gate Gk for code k, as the bank's taps are read).
proc lusna::size::device_part {spec tables record cell device node corner_name context} {
    variable diffusion_model
    variable saturated_length
    variable parasitic
    set corner [dict get $spec corners $corner_name]
    set name [dict get $device name]
    set model [dict get $device model]
    set pins [dict get $device pins]
    set kind [lusna::cell::kind $model]
    set cap [dict get $context cap]
    switch -- $kind/$pins {
        mos/g {
            set size [part_size $record $device {w nf m l}]
            set owner [lrange [dict get $device source] 0 end-2]
            set local [lindex [dict get $device source] end]
            set key [concat $owner predicted $corner_name gates $local]
            if {![dict exists $record {*}$key]} {
                lusna::fail "baseband: the sizing record has no operating point '[join $key]' for the gate of $name"
            }
            set point [dict get $record {*}$key]
            foreach field {vds vgs} {
                if {[catch {dict get $point $field} value] || ![string is double -strict $value]} {
                    lusna::fail "baseband: '[join $key] $field' for the gate of $name is not a voltage"
                }
            }
            if {![dict exists $tables $corner_name $model]} {
                lusna::fail "baseband: no device table of $model at $corner_name for the gate of $name"
            }
            set row [lusna::devices::at [dict get $tables $corner_name $model] [dict get $size l] [dict get $point vds] vgs [dict get $point vgs]]
            set capacitance [expr {[dict get $row cgg_per_w] * [dict get $size w] * [dict get $size nf] * [dict get $size m]}]
            return [dict create name $name rule gate admittances [list [list y_capacitor $capacitance]]]
        }
        mos/s - mos/d {
            if {$model ne $diffusion_model} {
                lusna::fail "baseband: $name is a $model, and diffusion figures are measured for $diffusion_model only"
            }
            lassign [lmap key {w nf m l} {dict get [part_size $record $device {w nf m l}] $key}] w nf m l
            set figures [diffusion_at $corner]
            set gate_width [expr {$w * $nf * $m}]
            set drain_stripes [expr {int(($nf + 1) / 2) * $w * $m}]
            set gate [lindex [dict get $device local] 1]
            if {$pins eq "d"} {
                # a shorter drain takes the figure of l 2 as its bound: at l 0.5 the saturated term read
                # 0.016 fF/um at tt in an ngspice AC run, against 0.15 at l 2 with the same width
                if {$l > $saturated_length + 1e-9} {
                    lusna::fail "baseband: $name has its drain on $node at l $l, and the saturated drain is measured up to l $saturated_length only"
                }
                set rule drain
                set ff [expr {([dict get $figures edge] + [dict get $figures saturated]) * $gate_width + [dict get $figures stripe] * $drain_stripes}]
            } elseif {[regexp {^G([0-9]+)$} $gate -> line] && $line == [dict get $context code]} {
                set rule {switch, on}
                set ff [switch_junction_ff $figures [dict create w $w nf $nf m $m] $l on]
            } else {
                set rule {switch, off}
                set ff [switch_junction_ff $figures [dict create w $w nf $nf m $m] $l off]
            }
            return [dict create name $name rule $rule admittances [list [list y_capacitor [expr {$ff * 1e-15}]]]]
        }
        capacitor/c1 - capacitor/c2 {
            lassign [chain_from $record $cell $device $corner $cap $node] chain end
            set admittances {}
            if {$pins eq "c2"} {
                set size [part_size $record $device {w l m}]
                lappend admittances [list y_capacitor [expr {[dict get $size w] * [dict get $size l] * [dict get $size m] \
                    * [dict get $parasitic mim_bottom_ff_um2] * 1e-15}]]
            }
            if {$end in [supplies $cell]} {
                set rule {branch to ground}
                lappend admittances [list y_grounded $chain]
            } elseif {[llength [lusna::cell::drivers $cell $end]] > 0} {
                set rule {branch across RF}
                lappend admittances [list y_across [dict get $context model] [dict get $context rf] $chain]
            } else {
                lusna::fail "baseband: the branch from $name ends on $end, neither a supply nor an op-amp output"
            }
            return [dict create name $name rule $rule admittances $admittances]
        }
        resistor/p - resistor/n {
            # a resistor that leads a branch to an op-amp output enters through the feedback, as a
            # capacitor's branch does; one that ends anywhere else is taken to ground there
            set size [part_size $record $device {w l m}]
            set end [expr {[dict get $parasitic res_end_ff_um2] * [dict get $size w] * ([dict get $size l] + [dict get $parasitic res_end_l]) \
                * [dict get $size m] * 1e-15}]
            lassign [chain_from $record $cell $device $corner $cap $node] chain far
            if {[llength $chain] > 1 && [llength [lusna::cell::drivers $cell $far]] > 0} {
                return [dict create name $name rule {branch across RF} \
                    admittances [list [list y_across [dict get $context model] [dict get $context rf] $chain] [list y_capacitor $end]]]
            }
            return [dict create name $name rule resistor admittances [list [list y_resistor [res_ohm $size $corner] $end]]]
        }
        default {
            lusna::fail "baseband: $name ($model) has [join $pins {, }] on $node, and no rule gives its admittance"
        }
    }
}

# junction and overlap of a switch whose source is on the node, in fF: off, its source stripes
# and gate edge; on, both sides and the channel
proc lusna::size::switch_junction_ff {figures size l state} {
    lassign [lmap key {w nf m} {dict get $size $key}] w nf m
    set gate_width [expr {$w * $nf * $m}]
    set source_stripes [expr {int(($nf + 2) / 2) * $w * $m}]
    set drain_stripes [expr {int(($nf + 1) / 2) * $w * $m}]
    if {$state eq "on"} {
        return [expr {2 * [dict get $figures edge] * $gate_width + [dict get $figures stripe] * ($source_stripes + $drain_stripes) \
            + [dict get $figures channel] * $gate_width * $l}]
    }
    return [expr {[dict get $figures edge] * $gate_width + [dict get $figures stripe] * $source_stripes}]
}

# every part on a node of a cell, the wiring last
proc lusna::size::parts_on {spec tables record cell devices node corner_name context} {
    set parts {}
    foreach device $devices {
        lappend parts [device_part $spec $tables $record $cell $device $node $corner_name $context]
    }
    lappend parts [dict create name wiring rule wiring admittances [list [list y_capacitor [expr {[dict get $spec baseband_wiring] * 1e-12}]]]]
    return $parts
}

# every part on each baseband node of the notch at a corner and switch width
proc lusna::size::node_parts {spec tables design width corner_name setup} {
    variable notch
    set record [dict get $design record]
    set switch [switch_fingers $width]
    dict set switch l [dict get $notch switch_length]
    dict set record quad sizes [by_kind [dict get $design quad] [dict create nfet $switch]]
    set context [dict create cap [dict get $setup cap] model [dict get $setup model] rf [dict get $setup rf] \
        code [dict get $record inductor predicted $corner_name code]]
    set result [dict create]
    dict for {node devices} [dict get $design devices] {
        dict set result $node [parts_on $spec $tables $record [dict get $design cell] $devices $node $corner_name $context]
    }
    return $result
}

# C_bb of admittances at a frequency: the magnitude of their sum as a capacitance, in F
proc lusna::size::c_bb {admittances f} {
    variable pi
    set total {0.0 0.0}
    foreach admittance $admittances {
        set total [cadd $total [{*}$admittance $f]]
    }
    return [expr {[cabs $total] / (2 * $pi * $f)}]
}

# the node that the model carries, the one with the greater C_bb at the sum frequency
proc lusna::size::carried_node {spec tables design width corner_name setup} {
    set sum [expr {[dict get $setup clock] + [dict get $setup desired]}]
    return [greatest_node [node_parts $spec $tables $design $width $corner_name $setup] $sum]
}

proc lusna::size::greatest_node {nodes f} {
    set chosen ""
    dict for {node parts} $nodes {
        set admittances [concat {*}[lmap part $parts {dict get $part admittances}]]
        set total [c_bb $admittances $f]
        if {$chosen eq "" || $total > [dict get $chosen c_bb]} {
            set chosen [dict create node $node parts $parts admittances $admittances c_bb $total]
        }
    }
    return $chosen
}

# desired loss with a plain capacitance on each node in place of the parts, the real Zin kept
proc lusna::size::plain_loss {setup terminal capacitance} {
    dict with setup {}
    dict with terminal {}
    set baseband [list z_baseband $inductor [list [list y_capacitor $capacitance]] $loop_ohm]
    return [desired_loss $clock $desired $baseband $port $coupling_f $switch_f $off_f]
}

# the largest plain capacitance on each node that holds the desired loss within a share, by
# bisection; the top of the search when even that holds it, and zero when nothing does
proc lusna::size::largest_capacitance {setup terminal share} {
    variable notch
    set low 0.0
    set high [expr {[dict get $notch baseband_top_pf] * 1e-12}]
    set bare [plain_loss $setup $terminal $low]
    if {$bare > $share} {
        return [dict create capacitance 0.0 bare_db $bare]
    }
    if {[plain_loss $setup $terminal $high] <= $share} {
        return [dict create capacitance $high bare_db $bare]
    }
    for {set step 0} {$step < [dict get $notch baseband_steps]} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[plain_loss $setup $terminal $middle] <= $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create capacitance $low bare_db $bare]
}

# the sum-frequency budget of the baseband nodes at one switch width: per corner every part's C_bb
# on the node the model carries, the node's C_bb and the largest that holds the desired loss
# within its share, then the corner that binds
proc lusna::size::baseband_budget {spec tables design coupling width} {
    variable notch
    set share [dict get $notch baseband_share_db]
    set corners [dict create]
    dict for {corner_name corner} [dict get $spec corners] {
        set setup [corner_setup $spec $tables $design $width $corner_name]
        set sum [expr {[dict get $setup clock] + [dict get $setup desired]}]
        set carried [carried_node $spec $tables $design $width $corner_name $setup]
        set terminal [port_setup $spec $tables $coupling $width $setup]
        # where the real Zin alone passes the share the largest C_bb is zero, and the budget's
        # check reports it with the parts as any other miss
        set largest [largest_capacitance $setup $terminal $share]
        set parts [dict create]
        set rules [dict create]
        foreach part [dict get $carried parts] {
            dict set parts [dict get $part name] [format %.4f [expr {[c_bb [dict get $part admittances] $sum] * 1e12}]]
            dict set rules [dict get $part name] [dict get $part rule]
        }
        dict set corners $corner_name [dict create node [dict get $carried node] parts $parts rules $rules \
            total_pf [format %.4f [expr {[dict get $carried c_bb] * 1e12}]] \
            limit_pf [format %.4f [expr {[dict get $largest capacitance] * 1e12}]] \
            bare_db [format %.2f [dict get $largest bare_db]]]
    }
    set entry [dict create frequency_mhz [format %.0f [expr {$sum / 1e6}]] share_db $share corners $corners]
    dict set entry worst [baseband_worst $entry "lusna size"]
    return $entry
}

# the corner of the least room under the largest C_bb, with its largest part; every figure read
# is checked, and where names the record in a failure
proc lusna::size::baseband_worst {entry where} {
    if {![dict exists $entry corners] || [catch {dict size [dict get $entry corners]} count] || $count == 0} {
        lusna::fail "$where: key 'notch baseband corners' is missing or empty"
    }
    if {![dict exists $entry share_db] || ![string is double -strict [dict get $entry share_db]]} {
        lusna::fail "$where: key 'notch baseband share_db' is missing or not a number"
    }
    set chosen ""
    dict for {corner figures} [dict get $entry corners] {
        set values [dict create]
        foreach figure {total_pf limit_pf} {
            set key "notch baseband corners $corner $figure"
            if {[catch {dict exists $figures $figure} present] || !$present} {
                lusna::fail "$where: key '$key' is missing"
            }
            set value [dict get $figures $figure]
            if {![string is double -strict $value] || $value < 0} {
                lusna::fail "$where: key '$key': '$value' is not a capacitance"
            }
            dict set values $figure $value
        }
        set key "notch baseband corners $corner parts"
        if {![dict exists $figures parts] || [catch {dict size [dict get $figures parts]} count] || $count == 0} {
            lusna::fail "$where: key '$key' is missing or empty"
        }
        set largest ""
        dict for {part value} [dict get $figures parts] {
            if {![string is double -strict $value] || $value < 0} {
                lusna::fail "$where: key '$key $part': '$value' is not a capacitance"
            }
            if {$largest eq "" || $value > [lindex $largest 1]} {
                set largest [list $part $value]
            }
        }
        set room [expr {[dict get $values limit_pf] - [dict get $values total_pf]}]
        if {$chosen eq "" || $room < $least} {
            set least $room
            set chosen [dict create corner $corner total_pf [dict get $values total_pf] limit_pf [dict get $values limit_pf] \
                room_pf [format %.4f $room] largest [lindex $largest 0] largest_pf [lindex $largest 1]]
        }
    }
    return $chosen
}

# fails when the parts on a baseband node exceed the largest C_bb at the corner that binds
proc lusna::size::baseband_check {entry where} {
    set worst [baseband_worst $entry $where]
    dict with worst {}
    if {$total_pf <= $limit_pf} {
        return $worst
    }
    set node [expr {[dict exists $entry corners $corner node] ? [dict get $entry corners $corner node] : "the baseband node"}]
    set lines [list [format "baseband: the parts on %s come to %.4f pF of C_bb at %s, past the %.4f pF that holds the desired loss within its %s dB share; the largest is %s at %.4f pF" \
        $node $total_pf $corner $limit_pf [dict get $entry share_db] $largest $largest_pf]]
    dict for {part value} [dict get $entry corners $corner parts] {
        set rule [expr {[dict exists $entry corners $corner rules $part] ? " ([dict get $entry corners $corner rules $part])" : ""}]
        lappend lines [format "    %-8s %8.4f pF%s" $part $value $rule]
    }
    lusna::fail [join $lines \n]
}
