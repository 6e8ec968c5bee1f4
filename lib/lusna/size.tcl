namespace eval lusna::size {
    variable pi 3.14159265358979

    # kit figures the closed forms need
    variable kit {
        mim_area_ff_um2     2.0
        mim_perimeter_ff_um 0.19
        mim_spread          0.115
        lvt_avt_mv_um       14
        mim_side_max        25
        finger_width_max    10
        grid                0.01
    }

    # the op-amp's share of the supply budget, in A
    variable budget {
        tail         200e-6
        cmfb_tail    40e-6
        stage_margin 1.6
        stage_gmid   15
        mirror_gmid  10
        cmfb_gmid    4
        latch_ratio  1.5
        headroom     0.15
        lead_ratio   1.0
        loop_budget  18.5
        switch_share 11
        bias_share   0.3e-3
    }

    variable lengths {
        pair     1
        cmfb     2
        stage    0.5
        pmirror  1
        nmirror  2
    }
}

proc lusna::command::size {args} {
    set options [dict create --out build/size --devices build/devices]
    set positional {}
    for {set index 0} {$index < [llength $args]} {incr index} {
        set word [lindex $args $index]
        if {[string match --* $word]} {
            if {![dict exists $options $word] || $index + 1 >= [llength $args]} {
                lusna::fail "unknown or incomplete option '$word'"
            }
            dict set options $word [lindex $args [incr index]]
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 1} {
        lusna::fail "usage: lusna size SPEC ?--out DIR? ?--devices DIR?"
    }
    set spec [lusna::spec::load [lindex $positional 0]]
    set record [lusna::size::opamp $spec [dict get $options --devices]]
    set path [file join [dict get $options --out] [dict get $spec design].record]
    lusna::record::save $path $record
    puts "lusna size: wrote $path"
    dict for {row entry} [dict get $record opamp margins] {
        if {[dict get $entry margin] < 0} {
            puts "lusna size: $row is predicted to miss: [dict get $entry predicted] at [dict get $entry corner], limit [dict get $entry sense] [dict get $entry limit]"
        }
    }
}

# tables of every corner, loaded once
proc lusna::size::tables {spec directory} {
    set tables [dict create]
    dict for {name corner} [dict get $spec corners] {
        foreach model {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
            dict set tables $name $model [lusna::devices::load $directory $name sky130_fd_pr__$model]
        }
    }
    return $tables
}

# operating point of a device kind at a current density, by bisection on vgs
proc lusna::size::at_density {table length vds density} {
    set low 0.05
    set high 1.75
    set point_low [lusna::devices::at $table $length $vds vgs $low]
    set point_high [lusna::devices::at $table $length $vds vgs $high]
    if {$density <= [dict get $point_low id_per_w] || $density >= [dict get $point_high id_per_w]} {
        lusna::fail "current density $density A/um is outside the table at L=$length"
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set point [lusna::devices::at $table $length $vds vgs $middle]
        if {[dict get $point id_per_w] < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $point
}

proc lusna::size::snap {value} {
    variable kit
    set grid [dict get $kit grid]
    return [expr {max(2, round($value / $grid)) * $grid}]
}

# split a total width into fingers of at most the largest finger width
proc lusna::size::fingers {total copies} {
    variable kit
    set per_copy [expr {double($total) / $copies}]
    set count [expr {max(1, int(ceil($per_copy / [dict get $kit finger_width_max])))}]
    set width [snap [expr {$per_copy / $count}]]
    return [dict create w [format %.2f $width] nf $count m $copies]
}

# width of one device at a gm/Id, from the typical table
proc lusna::size::width_for {table length vds current gmid} {
    set point [lusna::devices::at $table $length $vds gm_id $gmid]
    return [expr {$current / [dict get $point id_per_w]}]
}

proc lusna::size::mim_units {capacitance} {
    variable kit
    dict with kit {}
    set side_max $mim_side_max
    set unit_max [expr {($mim_area_ff_um2 * $side_max * $side_max + $mim_perimeter_ff_um * 4 * $side_max) * 1e-15}]
    set count [expr {int(ceil($capacitance / $unit_max))}]
    if {$count % 2} {
        incr count
    }
    set unit [expr {$capacitance / $count / 1e-15}]

    # side of a square unit from area and perimeter
    set a $mim_area_ff_um2
    set b [expr {4 * $mim_perimeter_ff_um}]
    set side [expr {(-$b + sqrt($b * $b + 4 * $a * $unit)) / (2 * $a)}]
    set side [expr {round($side / 0.1) * 0.1}]
    set drawn [expr {$count * ($a * $side * $side + $b * $side) * 1e-15}]
    return [dict create w [format %.1f $side] l [format %.1f $side] m $count value $drawn]
}

proc lusna::size::blocker_current {spec power_key} {
    variable pi
    set source [expr {[dict get $spec port_resistance] * pow([dict get $spec port_turns_ratio], 2)}]
    set power [expr {1e-3 * pow(10, [dict get $spec $power_key] / 10.0)}]
    set open_circuit [expr {sqrt(8 * $source * $power)}]
    set short_circuit [expr {$open_circuit / $source}]
    return [dict create source_ohm $source open_v $open_circuit \
        short_a $short_circuit image_a [expr {$pi / 4 * $short_circuit}]]
}

proc lusna::size::opamp {spec directory} {
    variable kit
    variable budget
    variable lengths
    variable pi

    set tables [tables $spec $directory]
    set typical [dict get $tables tt]
    set supply [dict get $spec supply]
    set vcm [dict get $spec common_mode]
    set inductance [expr {[dict get $spec inductance] * 1e-6}]
    set reference [expr {[dict get $spec bias_current] * 1e-6}]
    set why [dict create]

    # blocker image on each output
    set blocker [blocker_current $spec blocker_power]
    set image [dict get $blocker image_a]
    set blocker_max [blocker_current $spec blocker_power_max]

    # output range from the saturation voltages of the second stage
    set margin [expr {[dict get $spec swing_margin] * 1e-3}]
    set vdsat_n [expr {2.0 / [dict get $budget stage_gmid]}]
    set vdsat_p [expr {2.0 / [dict get $budget mirror_gmid]}]
    set headroom [dict get $budget headroom]
    set out_low [expr {$vdsat_n + $headroom + $margin}]
    set out_high [expr {$supply - $vdsat_p - $headroom - $margin}]
    set rf_max [expr {($out_high - $out_low) / (2 * $image)}]
    set lift [expr {(($out_low + $out_high) / 2 - $vcm) / $rf_max}]
    dict set why rf_max [format "swing: (pi/4)*Ib*RF inside %.3f to %.3f V at the largest trimmed RF" $out_low $out_high]

    # second stage carries the lift and the blocker image with margin
    set stage [expr {[dict get $budget stage_margin] * ($lift + $image)}]
    set stage_units [expr {int(ceil($stage / $reference))}]
    set lift_units [expr {int(ceil($lift / $reference))}]
    set stage [expr {$stage_units * $reference}]
    set lift [expr {$lift_units * $reference}]
    dict set why stage "second stage: [dict get $budget stage_margin] x (lift + (pi/4)*Ib) at [dict get $spec blocker_power] dBm"

    # input pair from the offset budget
    set sigma [expr {[dict get $spec offset_sigma_max]}]
    set area [expr {pow([dict get $kit lvt_avt_mv_um] / (0.8 * $sigma), 2)}]
    set tail [dict get $budget tail]
    set pair_length [dict get $lengths pair]
    set pair_width [expr {$area / $pair_length}]
    set pair [fingers $pair_width 2]
    set pair_width [expr {[dict get $pair w] * [dict get $pair nf] * 2}]
    dict set why pair "offset: Avt/sqrt(WL) at 0.8 of sigma(dVos) <= $sigma mV, Avt [dict get $kit lvt_avt_mv_um] mV.um"

    # mirror units
    set pmirror_length [dict get $lengths pmirror]
    set nmirror_length [dict get $lengths nmirror]
    set punit [fingers [width_for [dict get $typical pfet_01v8] $pmirror_length 0.9 $reference [dict get $budget mirror_gmid]] 1]
    set nunit [fingers [width_for [dict get $typical nfet_01v8] $nmirror_length 0.9 [expr {$reference / 2}] [dict get $budget mirror_gmid]] 1]

    # loads: the fixed part stays below what the cmfb can inject, so a latched state is left
    set cmfb_tail [dict get $budget cmfb_tail]
    set fixed_units 2
    set fixed [expr {$fixed_units * $reference / 2}]
    if {$cmfb_tail < [dict get $budget latch_ratio] * $fixed} {
        lusna::fail "cmfb tail [expr {$cmfb_tail * 1e6}] uA cannot release the fixed load [expr {$fixed * 1e6}] uA"
    }
    set controlled [expr {$tail / 2 + $cmfb_tail / 2 - $fixed}]
    set diode [expr {$cmfb_tail}]
    set diode_units [expr {int(round($diode / ($reference / 2)))}]
    set controlled_units [expr {int(round($controlled / ($reference / 2)))}]

    # cmfb pairs
    set cmfb [fingers [width_for [dict get $typical pfet_01v8_lvt] [dict get $lengths cmfb] 0.9 [expr {$cmfb_tail / 2}] [dict get $budget cmfb_gmid]] 1]

    # second-stage nmos
    set stage_width [width_for [dict get $typical nfet_01v8_lvt] [dict get $lengths stage] 0.9 [expr {$stage - $lift}] [dict get $budget stage_gmid]]
    set second [fingers $stage_width 4]

    # compensation from the inductance at the corner that needs the largest RF
    set corners {}
    dict for {name corner} [dict get $spec corners] {
        set cap_factor [cap_factor [dict get $corner cap]]
        set point [at_density [dict get $tables $name pfet_01v8_lvt] $pair_length 0.3 [expr {$tail / 2 / $pair_width}]]
        set gm1 [expr {[dict get $point gm_id] * $tail / 2}]
        dict set corners $name [dict create cap_factor $cap_factor gm1 $gm1 pair $point]
    }
    set ratios [dict map {name entry} $corners {
        dict create ratio [expr {[dict get $entry gm1] / [dict get $entry cap_factor]}]
    }]
    lassign [worst $ratios ratio max] rf_corner worst_ratio
    set capacitance [expr {$inductance * $worst_ratio / $rf_max}]
    set mim [mim_units $capacitance]
    set capacitance [dict get $mim value]
    dict set why compensation "inductance: L = (RF + 1/gm2) Cc/gm1 reaches [format %.0f $rf_max] ohm of RF at $rf_corner"

    set sizes [dict create \
        MPB  $punit \
        MPT  [dict replace $punit m [expr {int(round($tail / $reference))}]] \
        M1   $pair \
        M2   $pair \
        MD   [dict create w [dict get $pair w] l $pair_length nf 1 m 2] \
        MPN  $punit \
        MNB  [dict replace $nunit m 2] \
        M3F  [dict replace $nunit m $fixed_units] \
        M4F  [dict replace $nunit m $fixed_units] \
        M3   [dict replace $nunit m $controlled_units] \
        M4   [dict replace $nunit m $controlled_units] \
        MND  [dict replace $nunit m $diode_units] \
        MCT1 [dict replace $punit m [expr {int(round($cmfb_tail / $reference))}]] \
        MCT2 [dict replace $punit m [expr {int(round($cmfb_tail / $reference))}]] \
        MC1  $cmfb MC2 $cmfb MC3 $cmfb MC4 $cmfb \
        M5   $second \
        M6   $second \
        M7   [dict replace $punit m $stage_units] \
        M8   [dict replace $punit m $stage_units] \
        M9   [dict replace $nunit m [expr {2 * $lift_units}]] \
        M10  [dict replace $nunit m [expr {2 * $lift_units}]] \
        CC1  [dict remove $mim value] \
        CC2  [dict remove $mim value]]
    foreach {name length} {
        MPB pmirror MPT pmirror MPN pmirror MCT1 pmirror MCT2 pmirror M7 pmirror M8 pmirror
        MNB nmirror M3F nmirror M4F nmirror M3 nmirror M4 nmirror MND nmirror M9 nmirror M10 nmirror
        MC1 cmfb MC2 cmfb MC3 cmfb MC4 cmfb M5 stage M6 stage M1 pair M2 pair
    } {
        dict set sizes $name l [dict get $lengths $length]
    }

    set currents [dict create reference $reference tail $tail cmfb_tail $cmfb_tail \
        fixed_load $fixed controlled_load $controlled stage $stage lift $lift]
    set quiescent [expr {2 * $reference + $tail + 2 * $cmfb_tail + 2 * $stage}]

    set opamp [dict create sizes $sizes currents $currents \
        rf_max_ohm [format %.0f $rf_max] rf_corner $rf_corner cc_f $capacitance \
        output_low_v $out_low output_high_v $out_high \
        image_current_a $image image_current_max_a [dict get $blocker_max image_a] \
        quiescent_a $quiescent why $why]
    # lead capacitor across each RF, equal to the baseband capacitance it drives
    set input [input_capacitance [dict get $tables tt] $sizes $currents]
    set lead [expr {[dict get $budget lead_ratio] * ([dict get $spec baseband_capacitance] * 1e-12 + $input)}]
    dict set opamp lead_f [format %.3g $lead]
    dict set why lead "follower margin: Cf across RF cancels the pole of RF and the baseband capacitance"
    dict set opamp why $why
    dict set opamp predicted [predict $spec $tables $opamp]
    dict set opamp margins [margins $spec $opamp]
    return [dict create generator "written by lusna size" specification [dict get $spec path] \
        spec [dict get $spec design] opamp $opamp]
}

# closed-form figures per corner, for the sizing record and the comparison with ngspice
proc lusna::size::predict {spec tables opamp} {
    variable pi
    variable lengths
    set sizes [dict get $opamp sizes]
    set currents [dict get $opamp currents]
    dict with currents {}
    set rf [dict get $opamp rf_max_ohm]
    set external [expr {[dict get $spec baseband_capacitance] * 1e-12}]
    set vcm [dict get $spec common_mode]
    set image [dict get $opamp image_current_a]
    set predicted [dict create]

    dict for {name corner} [dict get $spec corners] {
        set nfet [dict get $tables $name nfet_01v8]
        set pfet [dict get $tables $name pfet_01v8]
        set lvt [dict get $tables $name pfet_01v8_lvt]
        set cap_factor [cap_factor [dict get $corner cap]]
        set cc [expr {[dict get $opamp cc_f] * $cap_factor}]

        # first stage
        set pair_width [width $sizes M1]
        set half [expr {$tail / 2}]
        set pair [at_density $lvt [dict get $lengths pair] 0.3 [expr {$half / $pair_width}]]
        set gm1 [expr {[dict get $pair gm_id] * $half}]
        set load_width [expr {[width $sizes M3] + [width $sizes M3F]}]
        set load [at_density $nfet [dict get $lengths nmirror] 0.9 [expr {($controlled_load + $fixed_load) / $load_width}]]
        set cmfb_width [width $sizes MC1]
        set cmfb [at_density $lvt [dict get $lengths cmfb] 0.9 [expr {$cmfb_tail / 2 / $cmfb_width}]]
        set gds_x [expr {[dict get $pair gds_id] * $half + [dict get $load gds_id] * ($controlled_load + $fixed_load) \
            + [dict get $cmfb gds_id] * $cmfb_tail / 2}]
        set a1 [expr {$gm1 / $gds_x}]

        # second stage
        set stage_width [width $sizes M5]
        set driver [at_density [dict get $tables $name nfet_01v8_lvt] [dict get $lengths stage] 0.9 [expr {($stage - $lift) / $stage_width}]]
        set source [at_density $pfet [dict get $lengths pmirror] 0.9 [expr {$stage / [width $sizes M7]}]]
        set gm2 [expr {[dict get $driver gm_id] * ($stage - $lift)}]
        set gds_out [expr {[dict get $driver gds_id] * ($stage - $lift) + [dict get $source gds_id] * $stage}]
        set a2 [expr {$gm2 / $gds_out}]
        set a0 [expr {$a1 * $a2}]
        set resistance [expr {$rf / $a0 + 1.0 / ($a1 * $gm2)}]

        # poles: the drain capacitance is taken as 0.4 of the gate capacitance of the same width
        set c1 [expr {[dict get $driver cgg_per_w] * $stage_width + 0.4 * [dict get $load cgg_per_w] * $load_width}]
        set c2 [expr {0.4 * ([dict get $driver cgg_per_w] * $stage_width + [dict get $source cgg_per_w] * [width $sizes M7])}]
        set fu [expr {$gm1 / (2 * $pi * $cc)}]
        set p2 [expr {$gm2 * $cc / (2 * $pi * ($c1 * $c2 + $cc * ($c1 + $c2)))}]
        set zero [expr {$gm2 / (2 * $pi * $cc)}]
        set input [input_capacitance [dict get $tables $name] $sizes $currents]
        set baseband [expr {$external + $input}]
        set lead [dict get $opamp lead_f]
        set feedback [dict create \
            pole [expr {1.0 / (2 * $pi * $rf * ($baseband + $lead))}] \
            zero [expr {$lead > 0 ? 1.0 / (2 * $pi * $rf * $lead) : 1e30}]]

        # follower and common-mode loops
        set follower [loop_margin $a0 $fu $p2 $zero $feedback]
        set k [expr {double($controlled_load) / $cmfb_tail}]
        set gm_cm [expr {[dict get $cmfb gm_id] * $cmfb_tail / 2 * (1 + 2 * $k)}]
        set common [loop_margin [expr {$gm_cm / $gds_x * $a2}] [expr {$gm_cm / (2 * $pi * $cc)}] $p2 $zero $feedback]

        # inductance seen at the input, with the second stage's output impedance
        set rf_needed [expr {[dict get $spec inductance] * 1e-6 * $gm1 / $cc - 1.0 / $gm2}]
        set level [expr {$vcm + $lift * $rf}]

        dict set predicted $name [dict create \
            a0_db [format %.1f [expr {20 * log10($a0)}]] \
            zin_dc_ohm [format %.2f $resistance] \
            fu_mhz [format %.1f [expr {$fu / 1e6}]] \
            p2_mhz [format %.1f [expr {$p2 / 1e6}]] \
            zero_mhz [format %.1f [expr {$zero / 1e6}]] \
            feedback_pole_mhz [format %.1f [expr {[dict get $feedback pole] / 1e6}]] \
            pm_follower_deg [format %.1f [dict get $follower margin]] \
            ugf_follower_mhz [format %.1f [expr {[dict get $follower crossover] / 1e6}]] \
            pm_cm_deg [format %.1f [dict get $common margin]] \
            ugf_cm_mhz [format %.1f [expr {[dict get $common crossover] / 1e6}]] \
            gm1_ms [format %.3f [expr {$gm1 * 1e3}]] \
            gm2_ms [format %.3f [expr {$gm2 * 1e3}]] \
            input_pf [format %.3f [expr {$input * 1e12}]] \
            rf_for_target_ohm [format %.0f $rf_needed] \
            out_cm_v [format %.3f $level] \
            out_low_v [format %.3f [expr {$level - $image * $rf}]] \
            out_high_v [format %.3f [expr {$level + $image * $rf}]] \
            iq_ma [format %.3f [expr {[dict get $opamp quiescent_a] * 1e3}]]]
    }
    return $predicted
}

# MIM capacitance at a capacitor corner, relative to nominal
proc lusna::size::cap_factor {corner} {
    variable kit
    set spread [dict get $kit mim_spread]
    return [dict get [dict create low [expr {1 - $spread}] nom 1.0 high [expr {1 + $spread}]] $corner]
}

proc lusna::size::width {sizes name} {
    set size [dict get $sizes $name]
    return [expr {[dict get $size w] * [dict get $size nf] * [dict get $size m]}]
}

# phase margin of a0/((1+s/p1)(1+s/p2)(1+s/pf)) (1-s/z), frequencies in Hz
proc lusna::size::loop_margin {a0 fu p2 zero feedback} {
    set lead [dict get $feedback zero]
    set feedback [dict get $feedback pole]
    set p1 [expr {$fu / $a0}]
    set low [expr {log10($p1)}]
    set high [expr {log10($fu) + 2}]
    if {[gain_at [expr {pow(10, $high)}] $a0 $p1 $p2 $zero $feedback $lead] > 1.0} {
        return [dict create margin 0 crossover 0]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[gain_at [expr {pow(10, $middle)}] $a0 $p1 $p2 $zero $feedback $lead] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f [expr {pow(10, $low)}]
    set phase [expr {atan($f / $p1) + atan($f / $p2) + atan($f / $feedback) + atan($f / $zero) - atan($f / $lead)}]
    set margin [expr {180.0 - $phase * 180 / 3.14159265358979}]
    return [dict create margin $margin crossover $f]
}

proc lusna::size::gain_at {f a0 p1 p2 zero feedback lead} {
    set denominator [expr {sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)) * (1 + pow($f / $feedback, 2)))}]
    set numerator [expr {sqrt((1 + pow($f / $zero, 2)) * (1 + pow($f / $lead, 2)))}]
    return [expr {$a0 * $numerator / $denominator}]
}

# gate capacitance on one baseband node: one side of the pair (both halves) and one cmfb device
proc lusna::size::input_capacitance {tables sizes currents} {
    variable lengths
    set lvt [dict get $tables pfet_01v8_lvt]
    set pair_width [width $sizes M1]
    set pair [at_density $lvt [dict get $lengths pair] 0.3 [expr {[dict get $currents tail] / 2 / $pair_width}]]
    set cmfb_width [width $sizes MC1]
    set cmfb [at_density $lvt [dict get $lengths cmfb] 0.9 [expr {[dict get $currents cmfb_tail] / 2 / $cmfb_width}]]
    return [expr {[dict get $pair cgg_per_w] * $pair_width + [dict get $cmfb cgg_per_w] * $cmfb_width}]
}

# the worst predicted corner of each own row against its limit; a negative margin is a predicted miss
proc lusna::size::margins {spec opamp} {
    set offset [expr {abs([dict get $spec clock_frequency] - [dict get $spec desired_frequency])}]
    variable budget
    set resistance [expr {([dict get $budget loop_budget] - [dict get $budget switch_share]) / 2.0}]
    set gain [expr {20 * log10([dict get $opamp rf_max_ohm] / $resistance)}]
    set margin_min [dict get $spec phase_margin_min]
    set current [expr {[dict get $spec quiescent_current_max] - [dict get $budget bias_share] * 1e3}]
    set rows [list \
        opamp_dc_resistance zin_dc_ohm max $resistance \
        opamp_gain a0_db min $gain \
        opamp_fu fu_mhz min $offset \
        opamp_pm_follower pm_follower_deg min $margin_min \
        opamp_pm_cm pm_cm_deg min $margin_min \
        opamp_current iq_ma max $current]
    set result [dict create]
    foreach {row figure sense limit} $rows {
        lassign [worst [dict get $opamp predicted] $figure $sense] corner value
        set margin [expr {$sense eq "min" ? $value - $limit : $limit - $value}]
        dict set result $row [dict create figure $figure corner $corner predicted $value \
            limit [format %.2f $limit] sense $sense margin [format %.2f $margin]]
    }
    return $result
}

# the corner with the least (min) or greatest (max) value of a figure
proc lusna::size::worst {predicted figure sense} {
    set chosen ""
    dict for {corner figures} $predicted {
        set value [dict get $figures $figure]
        if {$chosen eq "" || ($sense eq "min" && $value < $best) || ($sense eq "max" && $value > $best)} {
            set chosen $corner
            set best $value
        }
    }
    return [list $chosen $best]
}
