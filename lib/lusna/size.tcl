namespace eval lusna::size {
    variable pi 3.14159265358979

    # kit figures the closed forms need
    variable kit {
        mim_area_ff_um2     2.0
        mim_perimeter_ff_um 0.19
        mim_spread          0.115
        res_sheet_ohm       325
        res_corner_ohm      45
        res_tc1             0.514e-3
        res_tc2             0.122e-5
        res_tnom            30
        res_head_ohm        345.8
        res_head_dw         0.156
        res_end_l           0.247
        lvt_avt_mv_um       14
        mim_side_max        25
        finger_width_max    10
        grid                0.01
    }

    # the op-amp's share of the supply budget, in A, and its design ratios
    variable budget {
        tail           160e-6
        top            80e-6
        fixed_ratio    0.75
        inner_tail     40e-6
        inner_share    0.6
        inner_gmid     14
        outer_tail     2.5e-6
        outer_gmid     8
        stage_gmid     15
        mirror_gmid    10
        sink_gmid      10
        source_gmid    8
        outer_load_gmid 20
        sense_cap      0.5e-12
        fu_margin      1.15
        pair_share     0.65
        catch_share    0.1
        cascode_gmid   16
        pcascode_gmid  12
        cascode_room   0.3
        pcascode_room  0.4
        headroom       0.1
        lead_ratio     1.45
        loop_budget    18.5
        switch_share   11
        bias_share     0.3e-3
        opamp_share    2.7e-3
        swing_floor    1.2
        outer_fraction 0.25
        sense_units    2
        nulling_ratio  3
        pair_capacitance 0.05e-12
        lead_series_ohm 6000
        servo_tail     0.12e-6
        servo_gmid     5
        correction_units 2
        servo_sense_ohm 50e3
        servo_cap      20e-12
        fu_ratio       0.88
    }

    # the trim bank's design ratios
    variable trim {
        unit_width      5.73
        switch_length   0.15
        switch_share_pf 0.08
        step_max        1.16
        unit_copies     3
        model_tolerance 0.10
        length_min      0.51
        logic_width     1.0
        logic_length    0.15
    }

    variable lengths {
        pair     0.35
        stage    0.5
        cascode  0.5
        pmirror  1
        nmirror  2
        control  2
        source   2
        inner    2
        outer    1
        outer_load 2
        servo    4
        correction 0.5
        lift     0.5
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
    set tables [lusna::size::tables $spec [dict get $options --devices]]
    set record [lusna::size::opamp $spec $tables]
    dict set record bias [lusna::size::bias $spec $tables]
    set cells [dict create]
    foreach {part name} {bank lusna_bank decoder lusna_decoder inductor lusna_inductor} {
        dict set cells $part [lusna::cell::find $name]
    }
    set record [dict merge $record [lusna::size::inductor $spec $tables [dict get $record opamp] $cells]]
    foreach {part name} {quad lusna_quad coupling lusna_coupling} {
        dict set cells $part [lusna::cell::find $name]
    }
    dict set cells notch [lusna::cell::find lusna_notch433]
    set record [dict merge $record [lusna::size::notch $spec $tables $record $cells]]
    dict set cells mixer [lusna::cell::find lusna_mixer433]
    dict set record mixer [lusna::size::mixer $spec $tables [dict get $record quad switch] [dict get $cells mixer]]
    dict set record inductor margins quiescent_current \
        [lusna::size::supply_margin $spec [dict get $record opamp predicted] [dict get $record bias predicted]]
    set path [file join [dict get $options --out] [dict get $spec design].record]
    lusna::record::save $path $record
    puts "lusna size: wrote $path"
    puts "lusna size: corner spread S of gm1/Cc is [dict get $record opamp spread]"
    # the record is written before the budget is judged, so that a design over budget can still be
    # drawn and simulated while its parts come down; the miss is printed as the swing's is
    if {[catch {lusna::size::baseband_check [dict get $record notch baseband] "lusna size"} worst]} {
        puts "lusna size: the baseband budget is predicted to miss: $worst"
    } else {
        puts [format "lusna size: C_bb of the baseband node is %s pF at %s, under the largest %s pF, the largest part %s at %s pF" \
            [dict get $worst total_pf] [dict get $worst corner] [dict get $worst limit_pf] [dict get $worst largest] [dict get $worst largest_pf]]
    }
    if {[dict get $record opamp lift_window_short_ua] > 0} {
        puts "lusna size: the swing at the trimmed code is predicted to miss: [dict get $record opamp why lift]"
    }
    dict for {row entry} [dict merge [dict get $record opamp margins] [dict get $record inductor margins]] {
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

# operating point at a drain voltage between the swept ones: gds interpolated in its logarithm,
# the other columns linearly, and the drain voltage held inside the swept range
proc lusna::size::at_density_vds {table length vds density} {
    set drains [lsort -real -unique [lmap key [dict keys [dict get $table data]] {lindex $key 0}]]
    set vds [expr {min(max($vds, [lindex $drains 0]), [lindex $drains end])}]
    set below [lindex $drains 0]
    set above [lindex $drains end]
    foreach drain $drains {
        if {$drain <= $vds} {
            set below $drain
        }
    }
    foreach drain [lreverse $drains] {
        if {$drain >= $vds} {
            set above $drain
        }
    }
    set low [at_density $table $length $below $density]
    if {$above == $below} {
        return $low
    }
    set high [at_density $table $length $above $density]
    set fraction [expr {($vds - $below) / ($above - $below)}]
    set result [dict create]
    dict for {column value} $low {
        set other [dict get $high $column]
        if {$column eq "gds_id" && $value > 0 && $other > 0} {
            dict set result $column [expr {exp(log($value) + $fraction * (log($other) - log($value)))}]
        } else {
            dict set result $column [expr {$value + $fraction * ($other - $value)}]
        }
    }
    return $result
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

# res_high_po body resistance at a corner, relative to typical at 27 C
proc lusna::size::res_factor {corner} {
    variable kit
    dict with kit {}
    set step [dict get {low -1 nom 0 high 1} [dict get $corner res]]
    set sheet [expr {($res_sheet_ohm + $step * $res_corner_ohm) / double($res_sheet_ohm)}]
    set hot [expr {[dict get $corner temp] - $res_tnom}]
    set room [expr {27 - $res_tnom}]
    return [expr {$sheet * (1 + $res_tc1 * $hot + $res_tc2 * $hot * $hot) \
        / (1 + $res_tc1 * $room + $res_tc2 * $room * $room)}]
}

# drawn length of a res_high_po of a resistance, with the kit's head resistance at both ends taken off
proc lusna::size::res_length {resistance width} {
    variable kit
    dict with kit {}
    set body [expr {$resistance - $res_head_ohm / ($width + $res_head_dw)}]
    if {$body <= 0} {
        lusna::fail "res_high_po: $resistance ohm is below the head resistance of a $width um wide resistor"
    }
    return [format %.2f [expr {$body * $width / $res_sheet_ohm - $res_end_l}]]
}

# reference currents relative to typical. The flat one is a voltage over res_high_po. The tail's
# is kT/q over res_high_po, a constant-gm reference for a pair in weak inversion, whose gm1 then
# follows 1/R as the compensation needs.
proc lusna::size::reference_factors {corner} {
    set resistance [res_factor $corner]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    return [dict create flat [format %.4f [expr {1.0 / $resistance}]] \
        tail [format %.4f [expr {$kelvin / 300.15 / $resistance}]]]
}

# width of a diode that sits at a gate voltage with one reference current
proc lusna::size::diode_for {table length current vgs} {
    set point [lusna::devices::at $table $length 0.9 vgs $vgs]
    return [expr {$current / [dict get $point id_per_w]}]
}

proc lusna::size::opamp {spec tables} {
    variable kit
    variable budget
    variable lengths
    variable pi

    set typical [dict get $tables tt]
    set supply [dict get $spec supply]
    set vcm [dict get $spec common_mode]
    set inductance [expr {[dict get $spec inductance] * 1e-6}]
    set reference [expr {[dict get $spec bias_current] * 1e-6}]
    set why [dict create]
    dict with budget {}

    # reference currents per corner
    set factors [dict map {name corner} [dict get $spec corners] {reference_factors $corner}]
    lassign [worst $factors flat max] flat_high_corner flat_high
    lassign [worst $factors flat min] flat_low_corner flat_low

    # blocker image on each output
    set blocker [blocker_current $spec blocker_power]
    set image [dict get $blocker image_a]
    set blocker_max [blocker_current $spec blocker_power_max]

    # output range from the saturation voltages of the second stage
    set margin [expr {[dict get $spec swing_margin] * 1e-3}]
    set vdsat_n [expr {2.0 / $stage_gmid}]
    set vdsat_p [expr {2.0 / $mirror_gmid}]
    set out_low [expr {$vdsat_n + $headroom + $margin}]
    set out_high [expr {$supply - $vdsat_p - $headroom - $margin}]
    set rf_max [expr {($out_high - $out_low) / (2 * $image)}]
    dict set why rf_max [format "swing: (pi/4)*Ib*RF inside %.3f to %.3f V at the largest trimmed RF" $out_low $out_high]

    # first lift, centring the outputs at the largest RF; the swing window below sets the final one
    set nunit_current [expr {$reference / 2}]
    set lift_units [expr {int(round((($out_low + $out_high) / 2 - $vcm) / $rf_max / $nunit_current))}]
    set lift [expr {$lift_units * $nunit_current}]

    # mirror units
    set pmirror_length [dict get $lengths pmirror]
    set nmirror_length [dict get $lengths nmirror]
    set punit [fingers [width_for [dict get $typical pfet_01v8] $pmirror_length 0.9 $reference $mirror_gmid] 1]
    set nunit [fingers [width_for [dict get $typical nfet_01v8] $nmirror_length 0.9 $nunit_current $sink_gmid] 1]
    set tunit [fingers [width_for [dict get $typical pfet_01v8] [dict get $lengths source] 0.9 $reference $source_gmid] 1]
    dict set why mirrors "offset: the top sources have a diode of their own at gm/Id $source_gmid on [dict get $lengths source] um, the sinks are mirror units at gm/Id $sink_gmid"

    # input pair: the widest whose gate capacitance at typical stays inside its share of the baseband
    # node, since the offset is held by the servo and not by the pair's area
    set pair_length [dict get $lengths pair]
    set tail_half [expr {$tail / 2}]
    set pair_width [widest_gate [dict get $typical pfet_01v8_lvt] $pair_length $tail_half \
        [expr {2 * [dict get $kit finger_width_max]}] $pair_capacitance]
    set pair [fingers $pair_width 2]
    set pair_width [expr {[dict get $pair w] * [dict get $pair nf] * 2}]
    set point [at_density [dict get $typical pfet_01v8_lvt] $pair_length 0.9 [expr {$tail_half / $pair_width}]]
    dict set why pair [format "desired loss: %.0f um at l %s, %.3f pF of gate at typical within the %.2f pF share of the baseband node" \
        $pair_width $pair_length [expr {[dict get $point cgg_per_w] * $pair_width * 1e12}] [expr {$pair_capacitance * 1e12}]]

    # offset servo: a sense pair of the old pair's offset area integrates on CV, and a correction
    # pair steers its tail between the fold nodes
    set sigma [dict get $spec offset_sigma_max]
    set area [expr {pow([dict get $kit lvt_avt_mv_um] / ($pair_share * $sigma), 2)}]
    set servo_length [dict get $lengths servo]
    set servo_pair [fingers [expr {$area / $servo_length}] 1]
    set servo_load [fingers [expr {$area / $servo_length}] 1]
    set correction_length [dict get $lengths correction]
    set correction_tail [expr {$correction_units * $reference}]
    set correction [fingers [width_for [dict get $typical pfet_01v8_lvt] $correction_length 0.9 [expr {$correction_tail / 2}] $servo_gmid] 1]
    dict set why servo [format "offset: sense pair %.0f um2 a side, Avt/sqrt(WL) at %s of sigma(dVos) <= %s mV; correction range %.0f uA at gm/Id %s" \
        $area $pair_share $sigma [expr {$correction_tail * 1e6}] $servo_gmid]

    # folding branches: the fixed sink stays below the top source, so a stage whose pair is cut off is released
    set tail_units [expr {int(round($tail / $reference))}]
    set tail [expr {$tail_units * $reference}]
    set top_units [expr {int(round($top / $reference))}]
    set top [expr {$top_units * $reference}]
    set fixed_units [fixed_units $top $correction_tail $fixed_ratio $nunit_current]
    set fixed [expr {$fixed_units * $nunit_current}]
    dict set why fixed "release: fixed sink [format %.0f [expr {$fixed * 1e6}]] uA below the top source [format %.0f [expr {$top * 1e6}]] uA"

    # sinks: a copy of the tail's current takes the pair's half, so the inner loop's sink only trims
    # the difference between the top source and the fixed sink, and stays small and fast
    set track_units [expr {int(round($tail / 2 / $nunit_current))}]
    set control_length [dict get $lengths control]
    set cunit [fingers [width_for [dict get $typical nfet_01v8] $control_length 0.3 [expr {$top + $correction_tail / 2 - $fixed}] $sink_gmid] 1]
    set ratio 1
    set inner_units [expr {int(round($inner_tail / $reference))}]
    set share [expr {($top + $correction_tail / 2 - $fixed) / $inner_tail}]
    if {$share > $inner_share} {
        lusna::fail [format "common mode: the inner loop's sink carries %.2f of the inner tail, above %.2f" $share $inner_share]
    }
    dict set why control [format "common mode: the tail's copy takes the pair's half; the inner loop trims %.0f uA, %.2f of its tail" \
        [expr {($top + $correction_tail / 2 - $fixed) * 1e6}] $share]

    # catch devices take the tail into the fold nodes when the pair is cut off, so a latched stage is released
    set catch [fingers [expr {max($catch_share * $pair_width, 1.0)}] 1]

    # cascodes at the branch current, biased from diodes that leave room across the devices below
    set cascode_length [dict get $lengths cascode]
    set ncascode_width [width_for [dict get $typical nfet_01v8] $cascode_length 0.3 $top $cascode_gmid]
    set pcascode_width [width_for [dict get $typical pfet_01v8] $cascode_length 0.9 $top $pcascode_gmid]
    set ncascode [fingers $ncascode_width 1]
    set pcascode [fingers $pcascode_width 1]
    set vbn [expr {[dict get [lusna::devices::at [dict get $typical nfet_01v8] $cascode_length 0.3 gm_id $cascode_gmid] vgs] + $cascode_room}]
    set vsgp [expr {[dict get [lusna::devices::at [dict get $typical pfet_01v8] $cascode_length 0.9 gm_id $pcascode_gmid] vgs] + $pcascode_room}]
    set nbias_width [format %.2f [snap [diode_for [dict get $typical nfet_01v8] $nmirror_length $reference $vbn]]]
    set pbias_width [format %.2f [snap [diode_for [dict get $typical pfet_01v8] $pmirror_length $reference $vsgp]]]
    dict set why cascode [format "headroom: cascode diodes %.0f mV (n) and %.0f mV (p) beyond the cascodes' vgs, which sit at gm/Id %s and %s" \
        [expr {$cascode_room * 1e3}] [expr {$pcascode_room * 1e3}] $cascode_gmid $pcascode_gmid]

    # second stage: the rest of the op-amp's current at the corner with the highest flat reference
    set stage_max Inf
    dict for {name factor} $factors {
        set flat [dict get $factor flat]
        set others [expr {[dict get $factor tail] * (2 * $reference + $tail) + $flat * (5 * $reference + 2 * $top + $inner_tail + 2 * $outer_tail + $correction_tail + $servo_tail)}]
        set room [expr {($opamp_share - $others) / (2 * $flat)}]
        if {$room < $stage_max} {
            set stage_max $room
            set stage_corner $name
        }
    }
    set stage_units [expr {int(floor($stage_max / $reference))}]
    set stage [expr {$stage_units * $reference}]
    set stage_width [width_for [dict get $typical nfet_01v8] [dict get $lengths stage] 0.9 [expr {$stage - $lift}] $stage_gmid]
    set second [fingers $stage_width 4]

    # inner loop senses the output common mode, shifted down to the outer mirror's diode voltage so that
    # both halves of that mirror sit at one drain voltage
    set outer_load_length [dict get $lengths outer_load]
    set outer_load [fingers [width_for [dict get $typical nfet_01v8] $outer_load_length 0.9 $outer_tail $outer_load_gmid] 1]
    set mirror_level [dict get [lusna::devices::at [dict get $typical nfet_01v8] $outer_load_length 0.9 gm_id $outer_load_gmid] vgs]
    set sense [expr {$sense_units * $nunit_current}]
    set shift [expr {($out_low + $out_high) / 2 - $mirror_level}]
    set sense_mim [mim_units $sense_cap]
    set sense_ohm [expr {2 * $shift / $sense}]
    set sense_width 0.69
    set sense_length [res_length $sense_ohm $sense_width]
    set inner_length [dict get $lengths inner]
    set inner_pair [fingers [width_for [dict get $typical pfet_01v8_lvt] $inner_length 0.9 [expr {$inner_tail / 2}] $inner_gmid] 2]
    dict set why sense [format "common mode: %.1f kohm a side shifts the output common mode %.0f mV down to the outer mirror's %.0f mV, with %.2f pF across each for the inner loop's margin" \
        [expr {$sense_ohm / 1e3}] [expr {$shift * 1e3}] [expr {$mirror_level * 1e3}] [expr {[dict get $sense_mim value] * 1e12}]]

    # outer loop: long pairs of low gm integrate on CO, well below the pole of the top RF and the coupling capacitors
    set outer_length [dict get $lengths outer]
    set outer_pair [fingers [width_for [dict get $typical pfet_01v8_lvt] $outer_length 0.9 [expr {$outer_tail / 2}] $outer_gmid] 1]
    set outer_source [dict replace $punit w [format %.2f [snap [expr {[dict get $punit w] * $outer_tail / $reference}]]]]

    set resistances [dict map {name corner} [dict get $spec corners] {res_factor $corner}]
    lassign [worst [dict map {name value} $resistances {dict create r $value}] r min] - res_low
    lassign [worst [dict map {name value} $resistances {dict create r $value}] r max] res_high_corner res_high
    set rf_top [expr {$rf_max / $res_low * $res_high}]
    set coupling_high [expr {[dict get $spec coupling_capacitance] * 1e-12 * [cap_factor high]}]
    set port_bound [expr {0.5 / (2 * $pi * $rf_top * $coupling_high)}]
    set gm_outer 0
    dict for {name corner} [dict get $spec corners] {
        set width [expr {[dict get $outer_pair w] * [dict get $outer_pair nf]}]
        set current [expr {$outer_tail / 2 * [dict get $factors $name flat]}]
        set point [at_density [dict get $tables $name pfet_01v8_lvt] $outer_length 0.9 [expr {$current / $width}]]
        set gm_outer [expr {max($gm_outer, [dict get $point gm_id] * $current)}]
    }
    set outer_cap [mim_units [expr {4 * $gm_outer / (2 * $pi * $outer_fraction * 2 * $port_bound)}]]
    dict set why outer [format "common mode: crossover at most %.2f of 0.5/(2 pi R_top C_ac) = %.2f MHz, R_top %.0f ohm at %s" \
        [expr {$outer_fraction * 2}] [expr {$port_bound / 1e6}] $rf_top $res_high_corner]

    # compensation: the fu floor at the slowest corner and the swing at the fastest bound Cc together
    set corners {}
    dict for {name corner} [dict get $spec corners] {
        set current [expr {$tail / 2 * [dict get $factors $name tail]}]
        set point [at_density [dict get $tables $name pfet_01v8_lvt] $pair_length 0.9 [expr {$current / $pair_width}]]
        set gm1 [expr {[dict get $point gm_id] * $current}]
        set drive [expr {($stage - $lift) * [dict get $factors $name flat]}]
        set driver [at_density [dict get $tables $name nfet_01v8] [dict get $lengths stage] 0.9 [expr {$drive / ([dict get $second w] * [dict get $second nf] * [dict get $second m])}]]
        set gm2 [expr {[dict get $driver gm_id] * $drive}]
        dict set corners $name [dict create ratio [expr {$fu_ratio * $gm1 / [cap_factor [dict get $corner cap]]}] gm2 $gm2]
    }
    set fu_floor [expr {abs([dict get $spec clock_frequency] - [dict get $spec desired_frequency]) * 1e6}]
    set bounds [compensation $corners $inductance $rf_max [expr {$fu_floor * $fu_margin}]]
    dict with bounds {}
    set mim [mim_units [expr {sqrt($lowest * $highest)}]]
    set capacitance [dict get $mim value]
    dict set why compensation [format "inductance and fu: Cc between %.3g F (4 uH at RF %.0f ohm at %s) and %.3g F (fu %.0f MHz, %s times the %.0f MHz offset, at %s), spread S = %.2f, with fu taken as %s of gm1/(2 pi Cc)" \
        $lowest $rf_max $fast_corner $highest [expr {$fu_floor * $fu_margin / 1e6}] $fu_margin [expr {$fu_floor / 1e6}] $slow_corner $spread $fu_ratio]

    # lift: the output swing at every corner's trimmed RF inside the range, the lift following IBIAS
    set window [lift_window $corners $factors $inductance [dict get $mim value] $image $vcm $out_low $out_high]
    dict with window {}
    set lift_units [expr {int(round(($lift_low + $lift_high) / 2 / $nunit_current))}]
    set lift [expr {$lift_units * $nunit_current}]
    if {$lift_low <= $lift_high} {
        dict set why lift [format "swing: %.0f uA between %.0f uA (the low edge at %s) and %.0f uA (the high edge at %s)" \
            [expr {$lift * 1e6}] [expr {$lift_low * 1e6}] $low_corner [expr {$lift_high * 1e6}] $high_corner]
    } else {
        dict set why lift [format "swing: no fixed lift holds both edges; %.0f uA, the low edge at %s needs %.0f uA and the high edge at %s allows %.0f uA" \
            [expr {$lift * 1e6}] $low_corner [expr {$lift_low * 1e6}] $high_corner [expr {$lift_high * 1e6}]]
    }
    set window_short [expr {max(0.0, $lift_low - $lift_high)}]

    # the second stage must still carry lift and image with margin at the weakest flat corner
    set floor_ratio [stage_floor $stage $lift $image $flat_low $flat_low_corner $swing_floor]
    dict set why stage [format "current: the %.1f mA share at %s leaves %.2f times lift and image at %s" \
        [expr {$opamp_share * 1e3}] $stage_corner $floor_ratio $flat_low_corner]

    # nulling resistor moves the right half-plane zero of Cc into the left half-plane, near p2
    set nulling_ohm [expr {$nulling_ratio / [dict get $corners tt gm2]}]
    set nulling_width 5.73
    set nulling_length [res_length $nulling_ohm $nulling_width]
    dict set why nulling [format "follower margin: %.0f ohm, %s/gm2 at tt, in series with each Cc" $nulling_ohm $nulling_ratio]

    # the servo's tail sits on IBIAS through a long device, so its current is read off the table at
    # the diode's gate voltage rather than scaled from the unit
    set diode [at_density [dict get $typical pfet_01v8] $pmirror_length 0.9 [expr {$reference / ([dict get $punit w] * [dict get $punit nf])}]]
    set long [lusna::devices::at [dict get $typical pfet_01v8] $servo_length 0.9 vgs [dict get $diode vgs]]
    set servo_width [expr {max(0.42, $servo_tail / [dict get $long id_per_w])}]
    set servo_source [dict create w [format %.2f [snap $servo_width]] nf 1 m 1]
    set servo_mim [mim_units $servo_cap]

    # the lift sinks' drains are on the baseband nodes, so they are short and narrow, mirrored from
    # NBIAS at the diode's gate voltage rather than as units of it
    set ndiode [at_density [dict get $typical nfet_01v8] $nmirror_length 0.9 [expr {$nunit_current / ([dict get $nunit w] * [dict get $nunit nf])}]]
    set short [lusna::devices::at [dict get $typical nfet_01v8] [dict get $lengths lift] 0.45 vgs [dict get $ndiode vgs]]
    set lift_sink [fingers [expr {$lift / [dict get $short id_per_w]}] 1]

    set sizes [dict create \
        MPB  $punit \
        MPT  [dict replace $punit m $tail_units] \
        MPF  $punit \
        MPN  $punit \
        MNB  [dict replace $nunit m 2] \
        MPBN $punit \
        MBN  [dict create w $nbias_width nf 1 m 1] \
        MNBP [dict replace $nunit m 2] \
        MBP  [dict create w $pbias_width nf 1 m 1] \
        M1   $pair \
        M2   $pair \
        MD   [dict create w [dict get $pair w] nf 1 m 2] \
        MPTN $punit \
        MNBT [dict replace $nunit m 2] \
        M3F  [dict replace $nunit m $fixed_units] \
        M4F  [dict replace $nunit m $fixed_units] \
        M3T  [dict replace $nunit m $track_units] \
        M4T  [dict replace $nunit m $track_units] \
        MK1  $catch \
        MK2  $catch \
        M3   [dict replace $cunit m $ratio] \
        M4   [dict replace $cunit m $ratio] \
        M3C  $ncascode \
        M4C  $ncascode \
        MNS  [dict replace $nunit m 2] \
        MPS  $tunit \
        M11  [dict replace $tunit m $top_units] \
        M12  [dict replace $tunit m $top_units] \
        M11C $pcascode \
        M12C $pcascode \
        M5   $second \
        M6   $second \
        M7   [dict replace $punit m $stage_units] \
        M8   [dict replace $punit m $stage_units] \
        CC1  [dict remove $mim value] \
        CC2  [dict remove $mim value] \
        RZ1  [dict create w $nulling_width l $nulling_length m 1] \
        RZ2  [dict create w $nulling_width l $nulling_length m 1] \
        M9   $lift_sink \
        M10  $lift_sink \
        RS1  [dict create w $sense_width l $sense_length m 1] \
        RS2  [dict create w $sense_width l $sense_length m 1] \
        CS1  [dict remove $sense_mim value] \
        CS2  [dict remove $sense_mim value] \
        MQS  [dict replace $nunit m $sense_units] \
        MQT  [dict replace $punit m $inner_units] \
        MQ1  $inner_pair \
        MQ2  $inner_pair \
        MQD  $cunit \
        MCT1 $outer_source \
        MCT2 $outer_source \
        MC1  $outer_pair MC2 $outer_pair MC3 $outer_pair MC4 $outer_pair \
        MOD  $outer_load \
        MOM  $outer_load \
        CO   [dict remove $outer_cap value] \
        MVT  $servo_source \
        MV1  $servo_pair \
        MV2  $servo_pair \
        MVD  $servo_load \
        MVM  $servo_load \
        CV   [dict remove $servo_mim value] \
        MXT  [dict replace $punit m $correction_units] \
        MX1  $correction \
        MX2  $correction]
    foreach {name length} {
        MPB pmirror MPT pmirror MPF pmirror MPN pmirror MPBN pmirror MBP pmirror MPS source M11 source M12 source MNS nmirror
        M7 pmirror M8 pmirror MQT pmirror MCT1 pmirror MCT2 pmirror
        MPTN pmirror MNBT nmirror M3T nmirror M4T nmirror MK1 pair MK2 pair
        MNB nmirror MBN nmirror MNBP nmirror M3F nmirror M4F nmirror M9 lift M10 lift MQS nmirror
        M3 control M4 control MQD control M3C cascode M4C cascode M11C cascode M12C cascode
        M5 stage M6 stage M1 pair M2 pair MD pair MQ1 inner MQ2 inner
        MC1 outer MC2 outer MC3 outer MC4 outer MOD outer_load MOM outer_load
        MVT servo MV1 servo MV2 servo MVD servo MVM servo MXT pmirror MX1 correction MX2 correction
    } {
        dict set sizes $name l [dict get $lengths $length]
    }

    set currents [dict create reference $reference tail $tail top $top fixed_load $fixed \
        inner_tail [expr {$inner_units * $reference}] outer_tail $outer_tail sense $sense \
        stage $stage lift $lift control_ratio $ratio correction $correction_tail \
        servo [expr {[dict get $servo_source w] * [dict get $long id_per_w]}]]
    set opamp [dict create sizes $sizes currents $currents references $factors \
        rf_max_ohm [format %.0f $rf_max] rf_top_ohm [format %.0f $rf_top] rf_corner $fast_corner \
        rf_top_nominal_ohm [format %.0f [expr {$rf_max / $res_low}]] \
        spread [format %.2f $spread] cc_f $capacitance co_f [dict get $outer_cap value] \
        lift_window_short_ua [format %.1f [expr {$window_short * 1e6}]] \
        sense_ohm [format %.0f $sense_ohm] nulling_ohm [format %.0f $nulling_ohm] vbn_v [format %.3f $vbn] vsgp_v [format %.3f $vsgp] \
        lead_series_ohm [format %.0f $lead_series_ohm] servo_sense_ohm [format %.0f $servo_sense_ohm] servo_cap_f [format %.4g [dict get $servo_mim value]] \
        output_low_v [format %.3f $out_low] output_high_v [format %.3f $out_high] \
        image_current_a [format %.4g $image] image_current_max_a [format %.4g [dict get $blocker_max image_a]] \
        why $why]

    # lead branch across each RF, its capacitor equal to the baseband capacitance it drives and its
    # series resistor isolating the baseband from the low-impedance output at the sum frequency
    set input [input_capacitance $typical $sizes [dict get $factors tt] $currents]
    set lead [expr {$lead_ratio * ([dict get $spec baseband_capacitance] * 1e-12 + $input)}]
    dict set opamp lead_f [format %.3g $lead]
    dict set why lead [format "follower margin: Cf across RF cancels the pole of RF and the baseband capacitance, behind %.0f ohm that keeps the output off the baseband at the sum frequency" $lead_series_ohm]
    dict set opamp why $why
    dict set opamp predicted [predict $spec $tables $opamp]
    dict set opamp margins [margins $spec $opamp]
    return [dict create generator "written by lusna size" specification [dict get $spec path] \
        spec [dict get $spec design] opamp $opamp]
}

# widest device, in steps of a width, whose gate capacitance at its share of a current stays
# within a share of the node
proc lusna::size::widest_gate {table length current step share} {
    set width 0
    while {1} {
        set wider [expr {$width + $step}]
        set point [at_density $table $length 0.9 [expr {$current / $wider}]]
        if {[dict get $point cgg_per_w] * $wider > $share} {
            break
        }
        set width $wider
    }
    if {$width == 0} {
        lusna::fail [format "input pair: %s um at l %s already has more gate than the %.3f pF share" $step $length [expr {$share * 1e12}]]
    }
    return $width
}

# fixed sink units of each fold node: a share of the top source and the correction's half, which
# must stay below the top source and that half, so a stage whose pair is cut off is released
proc lusna::size::fixed_units {top correction ratio unit} {
    set units [expr {int(floor($ratio * $top / $unit)) + int(round($correction / 2 / $unit))}]
    if {$units * $unit >= $top + $correction / 2} {
        lusna::fail [format "release: the fixed sink of %.0f uA is not below the top source and the correction's half, %.0f uA" \
            [expr {$units * $unit * 1e6}] [expr {($top + $correction / 2) * 1e6}]]
    }
    return $units
}

# Cc bounds: 4 uH within the largest RF at the corner of the largest gm1/Cc, and fu above the
# floor at the corner of the smallest; corners maps a name to its gm1/cap_factor ratio and gm2
proc lusna::size::compensation {corners inductance rf_max fu_floor} {
    variable pi
    lassign [worst $corners ratio max] fast_corner fast
    lassign [worst $corners ratio min] slow_corner slow
    set spread [expr {$fast / $slow}]
    set lowest [expr {$inductance * $fast / ($rf_max + 1.0 / [dict get $corners $fast_corner gm2])}]
    set highest [expr {$slow / (2 * $pi * $fu_floor)}]
    if {$lowest > $highest} {
        lusna::fail [format "compensation: no Cc meets both the swing at %s (%.3g F) and fu %.0f MHz at %s (%.3g F); spread S = %.2f" \
            $fast_corner $lowest [expr {$fu_floor / 1e6}] $slow_corner $highest $spread]
    }
    return [dict create fast_corner $fast_corner slow_corner $slow_corner spread $spread \
        lowest $lowest highest $highest]
}

# second-stage current over lift and image at the weakest flat reference, which must reach the floor
proc lusna::size::stage_floor {stage lift image flat corner floor} {
    set ratio [expr {$stage * $flat / ($lift * $flat + $image)}]
    if {$ratio < $floor} {
        lusna::fail [format "second stage: %.0f uA is %.2f times lift and image at %s, below %s" \
            [expr {$stage * 1e6}] $ratio $corner $floor]
    }
    return $ratio
}

# lift currents at typical that keep every corner's trimmed swing inside the output range; where
# lift_low exceeds lift_high no fixed lift does, and the middle misses both edges by the same amount
proc lusna::size::lift_window {corners factors inductance capacitance image vcm out_low out_high} {
    set lift_low -Inf
    set lift_high Inf
    dict for {name corner} $corners {
        set rf [expr {$inductance * [dict get $corner ratio] / $capacitance - 1.0 / [dict get $corner gm2]}]
        set scale [expr {[dict get $factors $name flat] * $rf}]
        set low [expr {($out_low - $vcm + $image * $rf) / $scale}]
        set high [expr {($out_high - $vcm - $image * $rf) / $scale}]
        if {$low > $lift_low} {
            set lift_low $low
            set low_corner $name
        }
        if {$high < $lift_high} {
            set lift_high $high
            set high_corner $name
        }
    }
    return [dict create lift_low $lift_low lift_high $lift_high low_corner $low_corner high_corner $high_corner]
}

# supply current of the op-amp with its two reference diodes, at the corner's reference factors
proc lusna::size::quiescent {currents factor} {
    dict with currents {}
    set flat [dict get $factor flat]
    set tailing [dict get $factor tail]
    return [expr {$tailing * (2 * $reference + $tail) \
        + $flat * (5 * $reference + 2 * $top + $inner_tail + 2 * $outer_tail + 2 * $stage + $correction + $servo)}]
}

# closed-form figures per corner, for the sizing record and the comparison with ngspice
proc lusna::size::predict {spec tables opamp} {
    variable pi
    variable lengths
    variable budget
    set sizes [dict get $opamp sizes]
    set currents [dict get $opamp currents]
    dict with currents {}
    set rf [dict get $opamp rf_max_ohm]
    set external [expr {[dict get $spec baseband_capacitance] * 1e-12}]
    set vcm [dict get $spec common_mode]
    set image [dict get $opamp image_current_a]
    set sense_ohm [dict get $opamp sense_ohm]
    set predicted [dict create]

    dict for {name corner} [dict get $spec corners] {
        set factor [dict get $opamp references $name]
        set flat [dict get $factor flat]
        set nfet [dict get $tables $name nfet_01v8]
        set pfet [dict get $tables $name pfet_01v8]
        set lvt [dict get $tables $name pfet_01v8_lvt]
        set cc [expr {[dict get $opamp cc_f] * [cap_factor [dict get $corner cap]]}]

        # first stage: the pair into the fold nodes, cascoded both ways
        set half [expr {$tail * [dict get $factor tail] / 2}]
        set branch [expr {$top * $flat}]
        set fixed [expr {$fixed_load * $flat}]
        set steered [expr {$correction * $flat / 2}]
        set controlled [expr {$branch + $steered - $fixed}]

        # fold node and top source voltages from the cascode diodes, body effect left out
        set unit [expr {$reference * $flat}]
        set vbn [dict get [at_density $nfet [dict get $lengths nmirror] 0.9 [expr {$unit / [width $sizes MBN]}]] vgs]
        set ncascode [at_density $nfet [dict get $lengths cascode] 0.45 [expr {$branch / [width $sizes M3C]}]]
        set fold [expr {$vbn - [dict get $ncascode vgs]}]
        set vsgp [dict get [at_density $pfet [dict get $lengths pmirror] 0.9 [expr {$unit / [width $sizes MBP]}]] vgs]
        set pcascode [at_density $pfet [dict get $lengths cascode] 0.9 [expr {$branch / [width $sizes M11C]}]]
        set room [expr {$vsgp - [dict get $pcascode vgs]}]

        set pair [at_density $lvt [dict get $lengths pair] 0.9 [expr {$half / [width $sizes M1]}]]
        set span [expr {$vcm + [dict get $pair vgs] - $fold}]
        set pair [at_density_vds $lvt [dict get $lengths pair] $span [expr {$half / [width $sizes M1]}]]
        set gm1 [expr {[dict get $pair gm_id] * $half}]
        set sink [at_density_vds $nfet [dict get $lengths nmirror] $fold [expr {$fixed / [width $sizes M3F]}]]
        set control [at_density_vds $nfet [dict get $lengths control] $fold [expr {$controlled / [width $sizes M3]}]]
        set track [at_density_vds $nfet [dict get $lengths nmirror] $fold [expr {$half / [width $sizes M3T]}]]
        set source [at_density_vds $pfet [dict get $lengths source] $room [expr {$branch / [width $sizes M11]}]]
        set steering [at_density $lvt [dict get $lengths correction] 0.9 [expr {$steered / [width $sizes MX1]}]]
        set below [expr {[dict get $pair gds_id] * $half + [dict get $sink gds_id] * $fixed \
            + [dict get $track gds_id] * $half + [dict get $control gds_id] * $controlled \
            + [dict get $steering gds_id] * $steered}]
        set down [expr {[dict get $ncascode gm_id] / ([dict get $ncascode gds_id] * $below)}]
        set up [expr {[dict get $pcascode gm_id] / ([dict get $pcascode gds_id] * [dict get $source gds_id] * $branch)}]
        set node [expr {$down * $up / ($down + $up)}]
        set a1 [expr {$gm1 * $node}]

        # second stage, loaded by the sense resistor
        set drive [expr {($stage - $lift) * $flat}]
        set driver [at_density $nfet [dict get $lengths stage] 0.9 [expr {$drive / [width $sizes M5]}]]
        set load [at_density $pfet [dict get $lengths pmirror] 0.9 [expr {$stage * $flat / [width $sizes M7]}]]
        set gm2 [expr {[dict get $driver gm_id] * $drive}]
        set gds_out [expr {[dict get $driver gds_id] * $drive + [dict get $load gds_id] * $stage * $flat \
            + 1.0 / ($sense_ohm * [res_factor $corner])}]
        set a2 [expr {$gm2 / $gds_out}]
        set a0 [expr {$a1 * $a2}]
        set resistance [expr {$rf / $a0 + 1.0 / ($a1 * $gm2)}]

        # offset servo: the sense pair integrates on CV, the correction pair steers into the fold
        # nodes, so the loop is an integrator of gm_v gm_c / (gm1 Cv) with its dc gain set at VC
        set sensing [expr {$servo * $flat / 2}]
        set sense_pair [at_density $pfet [dict get $lengths servo] 0.9 [expr {$sensing / [width $sizes MV1]}]]
        set sense_load [at_density $nfet [dict get $lengths servo] 0.45 [expr {$sensing / [width $sizes MVM]}]]
        set gm_servo [expr {[dict get $sense_pair gm_id] * $sensing}]
        set g_servo [expr {([dict get $sense_pair gds_id] + [dict get $sense_load gds_id]) * $sensing}]
        set gm_steer [expr {[dict get $steering gm_id] * $steered}]
        set servo_cap [expr {[dict get $opamp servo_cap_f] * [cap_factor [dict get $corner cap]]}]
        set servo_dc [expr {$gm_servo / $g_servo * $gm_steer / $gm1}]
        set servo_ugf [expr {$gm_servo * $gm_steer / ($gm1 * 2 * $pi * $servo_cap)}]
        set servo_pole [expr {$servo_ugf / $servo_dc}]
        set servo_low [expr {$servo_dc / sqrt(1 + pow(10.0 / $servo_pole, 2))}]
        set resistance [expr {$resistance / (1 + $servo_low)}]

        # poles: the drain capacitance is taken as 0.4 of the gate capacitance of the same width
        set c1 [expr {[dict get $driver cgg_per_w] * [width $sizes M5] \
            + 0.4 * ([dict get $ncascode cgg_per_w] * [width $sizes M3C] + [dict get $pcascode cgg_per_w] * [width $sizes M11C])}]
        set c2 [expr {0.4 * ([dict get $driver cgg_per_w] * [width $sizes M5] + [dict get $load cgg_per_w] * [width $sizes M7])}]
        set fu [expr {[dict get $budget fu_ratio] * $gm1 / (2 * $pi * $cc)}]
        set p2 [expr {$gm2 * $cc / (2 * $pi * ($c1 * $c2 + $cc * ($c1 + $c2)))}]
        set nulled [expr {1.0 / $gm2 - [dict get $opamp nulling_ohm] * [res_factor $corner]}]
        set zero [expr {abs($nulled) > 1e-9 ? 1.0 / (2 * $pi * $cc * $nulled) : 1e30}]
        set input [input_capacitance [dict get $tables $name] $sizes $factor $currents]
        set baseband [expr {$external + $input}]
        lassign [lead_at $opamp $corner] lead series
        set feedback [feedback_network $rf $lead $series $baseband]
        set follower [loop_margin $a0 $fu $p2 $zero $feedback]

        # common mode: the inner loop holds the outputs, the outer one integrates on CO
        set inner_current [expr {$controlled / $control_ratio}]
        set inner [at_density $lvt [dict get $lengths inner] 0.9 [expr {$inner_current / [width $sizes MQ1]}]]
        set inner_ugf [expr {[dict get $inner gm_id] * $inner_current * $control_ratio / (2 * $pi * $cc)}]
        set outer_current [expr {$outer_tail / 2 * $flat}]
        set outer [at_density $lvt [dict get $lengths outer] 0.9 [expr {$outer_current / [width $sizes MC1]}]]
        set outer_ugf [expr {4 * [dict get $outer gm_id] * $outer_current / (2 * $pi * [dict get $opamp co_f] * [cap_factor [dict get $corner cap]])}]
        set top_here [expr {[dict get $opamp rf_top_nominal_ohm] * [res_factor $corner]}]
        set port_pole [expr {1.0 / (2 * $pi * $top_here * [dict get $spec coupling_capacitance] * 1e-12 * [cap_factor [dict get $corner cap]])}]
        set pm_cm [expr {90 - atan($outer_ugf / $inner_ugf) * 180 / $pi}]
        set pm_port [expr {$pm_cm - atan($outer_ugf / $port_pole) * 180 / $pi}]

        # inductance seen at the input, with the second stage's output impedance
        set rf_needed [expr {[dict get $spec inductance] * 1e-6 * [dict get $budget fu_ratio] * $gm1 / $cc - 1.0 / $gm2}]
        set level [expr {$vcm + $lift * $flat * $rf}]

        dict set predicted $name [dict create \
            a0_db [format %.1f [expr {20 * log10($a0)}]] \
            a1_db [format %.1f [expr {20 * log10($a1)}]] \
            zin_dc_ohm [format %.3f $resistance] \
            fu_mhz [format %.1f [expr {$fu / 1e6}]] \
            p2_mhz [format %.1f [expr {$p2 / 1e6}]] \
            zero_mhz [format %.1f [expr {$zero / 1e6}]] \
            feedback_pole_mhz [format %.1f [expr {[dict get $feedback pole] / 1e6}]] \
            feedback_pole2_mhz [format %.1f [expr {[dict get $feedback pole2] / 1e6}]] \
            pm_follower_deg [format %.1f [dict get $follower margin]] \
            ugf_follower_mhz [format %.1f [expr {[dict get $follower crossover] / 1e6}]] \
            ugf_inner_mhz [format %.1f [expr {$inner_ugf / 1e6}]] \
            ugf_cm_mhz [format %.2f [expr {$outer_ugf / 1e6}]] \
            pm_cm_deg [format %.1f $pm_cm] \
            pm_port_deg [format %.1f $pm_port] \
            servo_dc_db [format %.1f [expr {20 * log10($servo_dc)}]] \
            ugf_servo_khz [format %.2f [expr {$servo_ugf / 1e3}]] \
            servo_gm_us [format %.3f [expr {$gm_servo * 1e6}]] \
            gm1_ms [format %.3f [expr {$gm1 * 1e3}]] \
            gm2_ms [format %.3f [expr {$gm2 * 1e3}]] \
            input_pf [format %.3f [expr {$input * 1e12}]] \
            gates [input_gates [dict get $tables $name] $sizes $factor $currents] \
            rf_for_target_ohm [format %.0f $rf_needed] \
            out_cm_v [format %.3f $level] \
            out_low_v [format %.3f [expr {$level - $image * $rf}]] \
            out_high_v [format %.3f [expr {$level + $image * $rf}]] \
            itail_ua [format %.2f [expr {$reference * [dict get $factor tail] * 1e6}]] \
            ibias_ua [format %.2f [expr {$reference * $flat * 1e6}]] \
            iq_ma [format %.3f [expr {[quiescent $currents $factor] * 1e3}]]]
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

# lead capacitor and its series resistor at a corner, in F and ohm
proc lusna::size::lead_at {opamp corner} {
    set series 0.0
    if {[dict exists $opamp lead_series_ohm]} {
        set series [expr {[dict get $opamp lead_series_ohm] * [res_factor $corner]}]
    }
    return [list [expr {[dict get $opamp lead_f] * [cap_factor [dict get $corner cap]]}] $series]
}

# feedback factor of RF with its lead branch (Cf behind Rs) into the baseband capacitance Cb:
# (1 + s Cf (RF + Rs)) / (1 + s (Cf (RF + Rs) + Cb RF) + s^2 Cb RF Cf Rs), poles and zero in Hz
proc lusna::size::feedback_network {rf lead series baseband} {
    variable pi
    if {$lead <= 0} {
        return [dict create pole [expr {1.0 / (2 * $pi * $rf * $baseband)}] pole2 1e30 zero 1e30]
    }
    set linear [expr {$lead * ($rf + $series) + $baseband * $rf}]
    set square [expr {$baseband * $rf * $lead * $series}]
    if {$square <= 0} {
        set low [expr {1.0 / $linear}]
        set high 1e40
    } else {
        set root [expr {sqrt($linear * $linear - 4 * $square)}]
        set low [expr {($linear - $root) / (2 * $square)}]
        set high [expr {($linear + $root) / (2 * $square)}]
    }
    return [dict create pole [expr {$low / (2 * $pi)}] pole2 [expr {min($high / (2 * $pi), 1e30)}] \
        zero [expr {1.0 / (2 * $pi * $lead * ($rf + $series))}]]
}

# phase margin of a0/((1+s/p1)(1+s/p2)(1+s/pf)(1+s/pg)) (1-s/z)(1+s/zf), frequencies in Hz
proc lusna::size::loop_margin {a0 fu p2 zero feedback} {
    set lead [dict get $feedback zero]
    set second [expr {[dict exists $feedback pole2] ? [dict get $feedback pole2] : 1e30}]
    set feedback [dict get $feedback pole]
    set p1 [expr {$fu / $a0}]
    set low [expr {log10($p1)}]
    set high [expr {log10($fu) + 2}]
    if {[gain_at [expr {pow(10, $high)}] $a0 $p1 $p2 $zero $feedback $lead $second] > 1.0} {
        return [dict create margin 0 crossover 0]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[gain_at [expr {pow(10, $middle)}] $a0 $p1 $p2 $zero $feedback $lead $second] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f [expr {pow(10, $low)}]
    set phase [expr {atan($f / $p1) + atan($f / $p2) + atan($f / $feedback) + atan($f / $second) + atan($f / $zero) - atan($f / $lead)}]
    set margin [expr {180.0 - $phase * 180 / 3.14159265358979}]
    return [dict create margin $margin crossover $f]
}

proc lusna::size::gain_at {f a0 p1 p2 zero feedback lead {second 1e30}} {
    set denominator [expr {sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)) * (1 + pow($f / $feedback, 2)) * (1 + pow($f / $second, 2)))}]
    set numerator [expr {sqrt((1 + pow($f / $zero, 2)) * (1 + pow($f / $lead, 2)))}]
    return [expr {$a0 * $numerator / $denominator}]
}

# operating points of the input pair and the outer loop's sense on one baseband node, at the
# tables' 0.9 V across
proc lusna::size::input_points {tables sizes factor currents} {
    variable lengths
    set lvt [dict get $tables pfet_01v8_lvt]
    set half [expr {[dict get $currents tail] * [dict get $factor tail] / 2}]
    set sense [expr {[dict get $currents outer_tail] * [dict get $factor flat] / 2}]
    return [dict create \
        pair [at_density $lvt [dict get $lengths pair] 0.9 [expr {$half / [width $sizes M1]}]] \
        outer [at_density $lvt [dict get $lengths outer] 0.9 [expr {$sense / [width $sizes MC1]}]]]
}

# gate voltages of the devices on the baseband nodes, each side of the pair and of the outer sense
proc lusna::size::input_gates {tables sizes factor currents} {
    set points [input_points $tables $sizes $factor $currents]
    set gates [dict create]
    foreach {device part} {M1 pair M2 pair MC1 outer MC3 outer} {
        dict set gates $device [dict create vds 0.9 vgs [format %.4f [dict get $points $part vgs]]]
    }
    return $gates
}

# gate capacitance on one baseband node: one side of the pair (both halves) and one outer-loop device
proc lusna::size::input_capacitance {tables sizes factor currents} {
    set points [input_points $tables $sizes $factor $currents]
    return [expr {[dict get $points pair cgg_per_w] * [width $sizes M1] + [dict get $points outer cgg_per_w] * [width $sizes MC1]}]
}

# the worst predicted corner of each own row against its limit; a negative margin is a predicted miss
proc lusna::size::margins {spec opamp} {
    set offset [expr {abs([dict get $spec clock_frequency] - [dict get $spec desired_frequency])}]
    variable budget
    set resistance [expr {([dict get $budget loop_budget] - [dict get $budget switch_share]) / 2.0}]
    set gain [expr {20 * log10([dict get $opamp rf_max_ohm] / $resistance)}]
    set margin_min [dict get $spec phase_margin_min]
    set current [expr {[dict get $budget opamp_share] * 1e3}]
    set rows [list \
        opamp_dc_resistance zin_dc_ohm max $resistance \
        opamp_gain a0_db min $gain \
        opamp_fu fu_mhz min $offset \
        opamp_pm_follower pm_follower_deg min $margin_min \
        opamp_pm_cm pm_cm_deg min $margin_min \
        opamp_pm_cm_port pm_port_deg min $margin_min \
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

# complex numbers as {re im}
proc lusna::size::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc lusna::size::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc lusna::size::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# impedance into one baseband node, (Zf + Zout)/(1 + A), with A of two poles and a zero, Zout
# falling from ro2 to 1/gm2 above the dominant pole and Zf the feedback resistance with its lead
# branch, a capacitor or a capacitor and its series resistor; frequencies in Hz
proc lusna::size::zin {f opamp rf lead} {
    lassign $lead lead series
    if {$series eq ""} {
        set series 0.0
    }
    variable pi
    set jw [list 0.0 [expr {2 * $pi * $f}]]
    set zf [cdiv [cmul [list $rf 0.0] [cadd {1.0 0.0} [cmul $jw [list [expr {$lead * $series}] 0.0]]]] \
        [cadd {1.0 0.0} [cmul $jw [list [expr {$lead * ($rf + $series)}] 0.0]]]]
    return [zin_feedback $f $opamp $zf]
}

# the same with any feedback impedance Zf, in {re im}
proc lusna::size::zin_feedback {f opamp zf} {
    dict with opamp {}
    set p1 [expr {$fu / $a0}]
    set ro2 [expr {$a0 / $a1 / $gm2}]
    set gain [cdiv [cmul [list $a0 0.0] [list 1.0 [expr {-$f / $zero}]]] \
        [cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]]
    set falling [cdiv [list [expr {$ro2 - 1.0 / $gm2}] 0.0] [list 1.0 [expr {$f / $p1}]]]
    set zout [cadd [list [expr {1.0 / $gm2}] 0.0] $falling]
    return [cdiv [cadd $zf $zout] [cadd {1.0 0.0} $gain]]
}

# units of the string from the output to each tap, in code order, read from the bank's topology:
# the switch on gate Gk takes code k, and the string is the chain of resistors from OUT
proc lusna::size::taps {cell} {
    set name [dict get $cell name]
    set chain [dict create OUT 0]
    set links {}
    set switches [dict create]
    foreach {device model terminals} [dict get $cell topology] {
        switch -- [lusna::cell::kind $model] {
            resistor {
                lassign $terminals p n
                if {$p ne "VSS" || $n ne "VSS"} {
                    lappend links $p $n
                }
            }
            mos {
                lassign $terminals drain gate source
                if {$source ne "BB" || ![regexp {^G([0-9]+)$} $gate - code]} {
                    lusna::fail "$name: $device is not a tap switch (drain on the string, gate Gk, source BB)"
                }
                dict set switches $code $drain
            }
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach {p n} $links {
            if {[dict exists $chain $p] && ![dict exists $chain $n]} {
                dict set chain $n [expr {[dict get $chain $p] + 1}]
                set grown 1
            }
        }
    }
    set counts {}
    for {set code 0} {$code < [dict size $switches]} {incr code} {
        if {![dict exists $switches $code]} {
            lusna::fail "$name: no switch on G$code"
        }
        set tap [dict get $switches $code]
        if {![dict exists $chain $tap]} {
            lusna::fail "$name: the tap of G$code ($tap) is not on the string from OUT"
        }
        set count [dict get $chain $tap]
        if {[llength $counts] > 0 && $count <= [lindex $counts end]} {
            lusna::fail "$name: the tap of G$code is not beyond the tap of G[expr {$code - 1}]"
        }
        lappend counts $count
    }
    return $counts
}

# the code whose inductance lies nearest the target, and the ratio of the largest to the smallest
proc lusna::size::nearest_code {inductances target} {
    set chosen -1
    set code 0
    foreach value $inductances {
        if {$chosen < 0 || abs($value - $target) < abs($best - $target)} {
            set chosen $code
            set best $value
        }
        incr code
    }
    if {$chosen < 0} {
        lusna::fail "nearest code: no inductance"
    }
    return $chosen
}

# largest ratio of neighbouring effective resistances, taps on R_k + Zout
proc lusna::size::largest_step {resistances} {
    set largest 0
    foreach low [lrange $resistances 0 end-1] high [lrange $resistances 1 end] {
        if {$low <= 0} {
            lusna::fail "tap steps: resistance $low is not positive"
        }
        set largest [expr {max($largest, double($high) / $low)}]
    }
    return $largest
}

# the trim bank: a unit segment that centres the taps on the corners' needs, and the widest tap
# switch within its share of the baseband node
proc lusna::size::bank {spec tables opamp cell} {
    variable trim
    dict with trim {}
    set counts [taps $cell]
    set frequency [expr {[dict get $spec inductance_frequency] * 1e6}]
    set target [expr {[dict get $spec inductance] * 1e-6}]
    set why [dict create]

    # switch: the widest whose eight junctions stay within the bank's share of the baseband node
    lassign [tap_switch_width $spec [llength $counts]] switch_w share_corner share_pf

    # the resistance at 0.3 V across bounds the small-signal one from above
    set gate [expr {[dict get $spec supply] - [dict get $spec common_mode]}]
    set worst_ohm_um 0
    dict for {name corner} [dict get $spec corners] {
        set point [lusna::devices::at [dict get $tables $name nfet_01v8] $switch_length 0.3 vgs $gate]
        set ohm_um [expr {0.3 / [dict get $point id_per_w]}]
        if {$ohm_um > $worst_ohm_um} {
            set worst_ohm_um $ohm_um
            set worst_corner $name
        }
    }

    # unit: the lowest tap under the lowest need by the model's tolerance, with the switch taken off
    set nominal [dict create]
    dict for {name corner} [dict get $spec corners] {
        set model [opamp_model $opamp $name]
        set need [rf_for $frequency $target $model [lead_at $opamp $corner]]
        set ron [switch_ohm $tables $name $switch_length $gate $switch_w]
        dict set nominal $name [expr {($need - $ron) / [res_factor $corner]}]
    }
    lassign [worst [value_of_entries $nominal] value_of min] low_corner low
    lassign [worst [value_of_entries $nominal] value_of max] high_corner high
    set unit [expr {(1 - $model_tolerance) * $low / [lindex $counts 0]}]
    set length [unit_length [expr {$unit * $unit_copies}]]
    set unit [expr {[unit_ohm $length $unit_width] / $unit_copies}]
    set switch [fingers $switch_w 1]
    dict set switch l $switch_length
    dict set why unit [format "trim: unit %.1f ohm, %d segments of w %.2f l %.2f in parallel, puts taps %s on %.0f to %.0f ohm nominal, the lowest %.0f %% under the need of %s (%.0f ohm), since the predicted inductance may lie that far from ngspice, and the highest over the need of %s (%.0f ohm)" \
        $unit $unit_copies $unit_width $length [join $counts ,] [expr {[lindex $counts 0] * $unit}] [expr {[lindex $counts end] * $unit}] \
        [expr {100 * $model_tolerance}] $low_corner $low $high_corner $high]
    top_reach $counts $unit $high $high_corner
    dict set why switch [format "trim: switch %.2f um at l %.2f keeps the %d tap switches at %.3f pF of the baseband node at %s, within their %.2f pF share; its resistance, %.0f ohm or %.1f units at %s, is part of each tap" \
        [width [dict create S $switch] S] $switch_length [llength $counts] $share_pf $share_corner $switch_share_pf \
        [expr {$worst_ohm_um / $switch_w}] [expr {$worst_ohm_um / $switch_w / $unit}] $worst_corner]

    set sizes [dict create]
    foreach {device model terminals} [dict get $cell topology] {
        switch -- [lusna::cell::kind $model] {
            resistor {dict set sizes $device [dict create w $unit_width l $length m $unit_copies]}
            mos {dict set sizes $device $switch}
            default {lusna::fail "[dict get $cell name]: $device ($model) has no size rule in the bank"}
        }
    }
    return [dict create sizes $sizes unit_ohm [format %.1f $unit] taps $counts switch $switch \
        switch_ohm_um [format %.1f $worst_ohm_um] needs [dict map {name value} $nominal {format %.0f $value}] why $why]
}

# the widest tap switch whose junctions, one switch on and the others off, stay within the bank's
# share of the baseband node at every corner; the width, the corner that bound it and its figure in pF.
# The search starts at one full finger a tap, wider than any share of the node allows.
proc lusna::size::tap_switch_width {spec count} {
    variable trim
    variable kit
    set share [expr {[dict get $trim switch_share_pf] * 1e-12}]
    set grid [dict get $kit grid]
    for {set steps [expr {round([dict get $kit finger_width_max] * $count / $grid)}]} {$steps > 2} {incr steps -1} {
        set width [expr {$steps * $grid}]
        set size [fingers $width 1]
        set totals [dict map {name corner} [dict get $spec corners] {
            set figures [diffusion_at $corner]
            dict create ff [expr {[switch_junction_ff $figures $size [dict get $trim switch_length] on] \
                + ($count - 1) * [switch_junction_ff $figures $size [dict get $trim switch_length] off]}]
        }]
        lassign [worst $totals ff max] corner_name total
        if {$total * 1e-15 <= $share} {
            return [list [width [dict create S $size] S] $corner_name [format %.3f [expr {$total * 1e-3}]]]
        }
    }
    lusna::fail [format "trim: no tap switch fits the %g pF share of the baseband node" [dict get $trim switch_share_pf]]
}

# value of a plain number, so that worst can pick among plain entries
proc lusna::size::value_of_entries {entries} {
    return [dict map {name value} $entries {dict create value_of $value}]
}

# the top tap must reach the highest need, or some corner has no code near the target
proc lusna::size::top_reach {counts unit high corner} {
    set top [expr {[lindex $counts end] * $unit}]
    if {$top < $high} {
        lusna::fail [format "trim: the top tap reaches %.0f ohm, under the need of %s (%.0f ohm); the string needs more units above its lowest tap" \
            $top $corner $high]
    }
    return $top
}

# drawn length of a unit segment, which the generator draws no shorter than its minimum
proc lusna::size::unit_length {unit} {
    variable trim
    dict with trim {}
    set length [res_length $unit $unit_width]
    if {$length < $length_min} {
        lusna::fail [format "trim: a unit of %.0f ohm needs %.2f um of res_high_po at w %.2f, below %.2f um; the bank's string needs fewer units" \
            $unit $length $unit_width $length_min]
    }
    return $length
}

proc lusna::size::unit_ohm {length width} {
    variable kit
    dict with kit {}
    return [expr {$res_sheet_ohm * ($length + $res_end_l) / $width + $res_head_ohm / ($width + $res_head_dw)}]
}

proc lusna::size::switch_ohm {tables corner length gate width} {
    set point [lusna::devices::at [dict get $tables $corner nfet_01v8] $length 0.3 vgs $gate]
    return [expr {0.3 / ([dict get $point id_per_w] * $width)}]
}

# the op-amp's small-signal model at a corner from its predicted figures
proc lusna::size::opamp_model {opamp corner} {
    set figures [dict get $opamp predicted $corner]
    return [dict create \
        a0 [expr {pow(10, [dict get $figures a0_db] / 20.0)}] \
        a1 [expr {pow(10, [dict get $figures a1_db] / 20.0)}] \
        fu [expr {[dict get $figures fu_mhz] * 1e6}] \
        p2 [expr {[dict get $figures p2_mhz] * 1e6}] \
        zero [expr {[dict get $figures zero_mhz] * 1e6}] \
        gm2 [expr {[dict get $figures gm2_ms] * 1e-3}]]
}

proc lusna::size::inductance_at {frequency model rf lead} {
    variable pi
    return [expr {[lindex [zin $frequency $model $rf $lead] 1] / (2 * $pi * $frequency)}]
}

# feedback resistance that gives the target inductance, by bisection; L rises with RF
proc lusna::size::rf_for {frequency target model lead} {
    set low 1.0
    set high 1e5
    if {[inductance_at $frequency $model $high $lead] < $target} {
        lusna::fail [format "inductance: %.3g H is out of reach below %.0f ohm" $target $high]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[inductance_at $frequency $model $middle $lead] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# predicted inductance and loss of every code at every corner, the code the trim picks there,
# the steps between the taps and the span at typical
proc lusna::size::trim_predict {spec tables opamp bank} {
    variable trim
    variable pi
    set frequency [expr {[dict get $spec inductance_frequency] * 1e6}]
    set loss_frequency [expr {[dict get $spec loss_frequency] * 1e3}]
    set target [expr {[dict get $spec inductance] * 1e-6}]
    set gate [expr {[dict get $spec supply] - [dict get $spec common_mode]}]
    set switch_w [width [dict create S [dict get $bank switch]] S]
    set unit [dict get $bank unit_ohm]

    set predicted [dict create]
    dict for {name corner} [dict get $spec corners] {
        set model [opamp_model $opamp $name]
        set lead [lead_at $opamp $corner]
        set ron [switch_ohm $tables $name [dict get $trim switch_length] $gate $switch_w]
        set inductances {}
        set losses {}
        set effective {}
        foreach count [dict get $bank taps] {
            set rf [expr {$count * $unit * [res_factor $corner] + $ron}]
            lappend inductances [inductance_at $frequency $model $rf $lead]
            lappend losses [lindex [zin $loss_frequency $model $rf $lead] 0]
            lappend effective [expr {$rf + 1.0 / [dict get $model gm2]}]
        }
        set code [nearest_code $inductances $target]
        dict set predicted $name [dict create \
            code $code \
            l_trimmed_uh [format %.3f [expr {[lindex $inductances $code] * 1e6}]] \
            r_series_ohm [format %.3f [lindex $losses $code]] \
            rf_ohm [format %.0f [expr {[lindex [dict get $bank taps] $code] * $unit * [res_factor $corner] + $ron}]] \
            switch_ohm [format %.1f $ron] \
            step_max [format %.3f [largest_step $effective]] \
            span [format %.3f [expr {[lindex $inductances end] / [lindex $inductances 0]}]] \
            l_codes_uh [lmap value $inductances {format %.3f [expr {$value * 1e6}]}] \
            r_codes_ohm [lmap value $losses {format %.3f $value}]]
    }
    return $predicted
}

# every device of a cell by its kind: logic at the smallest size, capacitors at one value
proc lusna::size::by_kind {cell rules} {
    set sizes [dict create]
    foreach {device model terminals} [dict get $cell topology] {
        set kind [lusna::cell::kind $model]
        if {$kind eq "mos"} {
            set kind [string index $model 0]fet
        }
        if {![dict exists $rules $kind]} {
            lusna::fail "[dict get $cell name]: $device ($model) has no size rule"
        }
        dict set sizes $device [dict get $rules $kind]
    }
    return $sizes
}

# the synthesised inductor: bank, decoder and lead capacitors, with the predicted trim
proc lusna::size::inductor {spec tables opamp cells} {
    variable trim
    set bank [bank $spec $tables $opamp [dict get $cells bank]]
    set logic [dict create w [dict get $trim logic_width] nf 1 m 1 l [dict get $trim logic_length]]
    set decoder [dict create \
        sizes [by_kind [dict get $cells decoder] [dict create nfet $logic pfet $logic]] \
        why {{static inputs: every gate at the smallest device}}]
    set lead [mim_units [dict get $opamp lead_f]]
    set series_width 0.69
    set series [dict create w $series_width l [res_length [dict get $opamp lead_series_ohm] $series_width] m 1]
    set sizes [by_kind [dict get $cells inductor] [dict create capacitor [dict remove $lead value] resistor $series]]

    # the servo's sense resistors are the only other resistors, long and narrow
    set sum [expr {([dict get $spec clock_frequency] + [dict get $spec desired_frequency]) * 1e6}]
    set sense_width 0.35
    set sense [dict create w $sense_width l [res_length [dict get $opamp servo_sense_ohm] $sense_width] m 1]
    foreach device {RV1 RV2} {
        dict set sizes $device $sense
    }
    set inductor [dict create sizes $sizes \
        why [dict create \
            lead [format "follower margin: %.2f pF from each output to its baseband node behind %s ohm" \
                [expr {[dict get $lead value] * 1e12}] [dict get $opamp lead_series_ohm]] \
            sense [format "offset servo: %.0f kohm from each baseband node to the sense pair, %.1f fF of admittance at %.0f MHz" \
                [expr {[dict get $opamp servo_sense_ohm] / 1e3}] [expr {1e15 / [dict get $opamp servo_sense_ohm] / (2 * 3.14159265358979 * $sum)}] [expr {$sum / 1e6}]]]]
    dict set inductor predicted [trim_predict $spec $tables $opamp $bank]
    dict set inductor margins [trim_margins $spec [dict get $inductor predicted]]
    return [dict create bank $bank decoder $decoder inductor $inductor]
}

# the worst corner of each inductance row against its limit; span at typical only
proc lusna::size::trim_margins {spec predicted} {
    variable trim
    set target [dict get $spec inductance]
    set tolerance [expr {[dict get $spec inductance_tolerance] / 100.0}]
    set rows [list \
        inductance_low l_trimmed_uh min [expr {$target * (1 - $tolerance)}] \
        inductance_high l_trimmed_uh max [expr {$target * (1 + $tolerance)}] \
        series_loss r_series_ohm max [dict get $spec series_loss_max] \
        trim_step step_max max [dict get $trim step_max]]
    set result [dict create]
    foreach {row figure sense limit} $rows {
        lassign [worst $predicted $figure $sense] corner value
        set margin [expr {$sense eq "min" ? $value - $limit : $limit - $value}]
        dict set result $row [dict create figure $figure corner $corner predicted $value \
            limit [format %.3f $limit] sense $sense margin [format %.3f $margin]]
    }
    if {![dict exists $predicted tt]} {
        lusna::fail "trim span: the specification has no tt corner"
    }
    set span [dict get $predicted tt span]
    set limit [dict get $spec trim_span_min]
    dict set result trim_span [dict create figure span corner tt predicted $span \
        limit [format %.3f $limit] sense min margin [format %.3f [expr {$span - $limit}]]]
    return $result
}

# supply current of op-amp and bias together at the worst corner of the specification
proc lusna::size::supply_margin {spec opamp bias} {
    set total [dict create]
    dict for {corner figures} $opamp {
        if {![dict exists $bias $corner iq_ua]} {
            lusna::fail "quiescent current: the bias has no predicted current at $corner"
        }
        dict set total $corner iq_ma [expr {[dict get $figures iq_ma] + [dict get $bias $corner iq_ua] * 1e-3}]
    }
    lassign [worst $total iq_ma max] corner value
    set limit [dict get $spec quiescent_current_max]
    return [dict create figure iq_ma corner $corner predicted [format %.3f $value] \
        limit [format %.3f $limit] sense max margin [format %.3f [expr {$limit - $value}]]]
}
