namespace eval lusna::size {
    # threshold shift of nfet_01v8 per volt of source-body voltage near zero; ngspice gives 0.25 to 0.26
    # at 80 mV over tt, ss_m40 and ff_125, and the device tables hold no body bias
    variable nfet_body 0.25

    # bias cell design ratios; currents in A at tt
    variable bias_budget {
        core          10e-6
        core_ratio    8
        core_gmid     20
        mirror_gmid   12
        ota_tail      5e-6
        ota_gmid      12
        ota_load_gmid 10
        pass_gmid     12
        flat_units    2
        vcm_cap       2e-12
        ota_cap       0.5e-12
        start_width   0.42
        switch_width  1.0
        resistor_width 0.69
        core_vds      0.6
    }

    variable bias_lengths {
        core   1
        mirror 2
        ota    1
        load   2
        pass   1
        start  4
    }
}

# beta multiplier with both bodies on ground: the current at which the gate voltages of the
# diode (width narrow) and the degenerated device (width wide), read from the tables at zero
# source-body voltage, differ by (1 + body) I R, since the wide device's source sits I R above its body
proc lusna::size::beta_current {table length vds narrow wide resistance body guess} {
    set low [expr {log($guess / 5.0)}]
    set high [expr {log($guess * 5.0)}]
    foreach end {low high} {
        set gap [beta_gap $table $length $vds $narrow $wide $resistance $body [expr {exp([set $end])}]]
        set positive_$end [expr {$gap > 0}]
    }
    if {$positive_low == $positive_high} {
        lusna::fail [format "bias core: no current between %.3g and %.3g A balances the gate voltages against %.0f ohm at %s" \
            [expr {exp($low)}] [expr {exp($high)}] $resistance [dict get $table corner]]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[beta_gap $table $length $vds $narrow $wide $resistance $body [expr {exp($middle)}]] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2)}]
}

proc lusna::size::beta_gap {table length vds narrow wide resistance body current} {
    set first [dict get [at_density $table $length $vds [expr {$current / $narrow}]] vgs]
    set second [dict get [at_density $table $length $vds [expr {$current / $wide}]] vgs]
    return [expr {$first - $second - (1 + $body) * $current * $resistance}]
}

# number of equal divider units from the supply to ground that puts a tap exactly on the common mode
proc lusna::size::divider_units {supply vcm} {
    for {set units 2} {$units <= 20} {incr units} {
        set taps [expr {$vcm / $supply * $units}]
        if {abs($taps - round($taps)) < 1e-6 && round($taps) >= 2} {
            return [list $units [expr {int(round($taps))}]]
        }
    }
    lusna::fail [format "bias divider: no string of at most 20 equal units taps %.3f V from %.3f V" $vcm $supply]
}

# the corner with the largest own current, which must stay inside the bias share
proc lusna::size::bias_current_check {predicted limit} {
    lassign [worst $predicted iq_ua max] corner current
    if {$current > $limit * 1e6} {
        lusna::fail [format "bias: own current %.1f uA at %s is above the %.1f uA share" \
            $current $corner [expr {$limit * 1e6}]]
    }
    return [list $corner $current]
}

proc lusna::size::bias {spec tables} {
    variable bias_budget
    variable bias_lengths
    variable budget
    variable nfet_body
    dict with bias_budget {}

    set typical [dict get $tables tt]
    set nfet [dict get $typical nfet_01v8]
    set pfet [dict get $typical pfet_01v8]
    set supply [dict get $spec supply]
    set vcm [dict get $spec common_mode]
    set reference [expr {[dict get $spec bias_current] * 1e-6}]
    set why [dict create]

    # core: a diode and a degenerated device eight times wider, both in weak inversion
    set core_length [dict get $bias_lengths core]
    set narrow_width [width_for $nfet $core_length $core_vds $core $core_gmid]
    set unit [fingers [expr {$narrow_width / 2}] 1]
    set unit_width [expr {[dict get $unit w] * [dict get $unit nf]}]
    set narrow [expr {2 * $unit_width}]
    set wide [expr {2 * $core_ratio * $unit_width}]
    set first [dict get [at_density $nfet $core_length $core_vds [expr {$core / $narrow}]] vgs]
    set second [dict get [at_density $nfet $core_length $core_vds [expr {$core / $wide}]] vgs]
    set core_ohm [expr {($first - $second) / ((1 + $nfet_body) * $core)}]
    set core_res_length [res_length $core_ohm $resistor_width]
    dict set why core [format "itail: %.0f uA a branch at gm/Id %s in the diode, the degenerated device %d times wider, %.0f mV of gate difference against %.2f kohm and the body effect" \
        [expr {$core * 1e6}] $core_gmid $core_ratio [expr {($first - $second) * 1e3}] [expr {$core_ohm / 1e3}]]
    set tail_units [expr {int(round(2 * $reference / $core))}]
    dict set why tail [format "itail: %d core units give %.0f uA at tt" $tail_units [expr {$tail_units * $core / 2 * 1e6}]]

    # pmos mirror of the core, with the op-amp's own tail source in the same units
    set mirror_length [dict get $bias_lengths mirror]
    set punit [fingers [width_for $pfet $mirror_length 0.9 [expr {$core / 2}] $mirror_gmid] 1]
    set ota_units [expr {int(round($ota_tail / ($core / 2)))}]
    dict set why mirror "headroom: pmos units at gm/Id $mirror_gmid on $mirror_length um keep the core's drains above 0.5 V"

    # divider: equal units, so the taps hold their ratio at every corner
    lassign [divider_units $supply $vcm] units vcm_taps
    set tap [expr {$supply / $units}]
    set unit_ohm [expr {$tap * $flat_units / $reference}]
    set unit_length [res_length $unit_ohm $resistor_width]
    set divider [expr {$supply / ($units * $unit_ohm)}]
    dict set why divider [format "vcm: %d units of %.1f kohm, VCM %d units up, the flat reference tap one unit up at %.3f V, %.1f uA" \
        $units [expr {$unit_ohm / 1e3}] $vcm_taps $tap [expr {$divider * 1e6}]]
    dict set why flat [format "ibias: the lowest tap across %d divider units in parallel gives %.0f uA" \
        $flat_units [expr {$reference * 1e6}]]

    # flat reference: a pmos pair drives the pass device, which sinks IBIAS itself
    set ota_length [dict get $bias_lengths ota]
    set pair [fingers [width_for $pfet $ota_length 0.9 [expr {$ota_tail / 2}] $ota_gmid] 1]
    set load [fingers [width_for $nfet [dict get $bias_lengths load] 0.9 [expr {$ota_tail / 2}] $ota_load_gmid] 1]
    set pass [fingers [width_for [dict get $typical nfet_01v8_lvt] [dict get $bias_lengths pass] 0.9 $reference $pass_gmid] 1]
    set ota_mim [mim_units $ota_cap]
    set vcm_mim [mim_units $vcm_cap]
    dict set why ota [format "ibias: pmos pair at gm/Id %s on %.1f uA from the core, since its inputs sit at %.2f V; %.2f pF on the pass gate sets the dominant pole" \
        $ota_gmid [expr {$ota_tail * 1e6}] $tap [expr {[dict get $ota_mim value] * 1e12}]]
    dict set why pass "ibias: nfet_01v8_lvt at gm/Id $pass_gmid, so its gate stays below the pair's common source at every corner"
    dict set why vcm [format "vcm: %.2f pF against the divider's %.1f kohm" \
        [expr {[dict get $vcm_mim value] * 1e12}] [expr {$vcm_taps * ($units - $vcm_taps) * $unit_ohm / $units / 1e3}]]

    # start-up: a long pfet holds the switch's gate up until the core's diode turns on the sink below it
    set start_length [dict get $bias_lengths start]
    set start [dict create w [format %.2f $start_width] nf 1 m 1]
    set switch [dict create w [format %.2f $switch_width] nf 1 m 1]
    dict set why start "start-up: the switch joins the pmos diode to the nmos diode while the core is off; the pull-up's gate is the nmos diode, so it carries only a weak current once the core runs, and one core unit holds the switch off against it"

    set sizes [dict create \
        MN1 [dict replace $unit m 2] \
        MN2 [dict replace $unit m [expr {2 * $core_ratio}]] \
        MNT [dict replace $unit m $tail_units] \
        MP1 [dict replace $punit m 2] \
        MP2 [dict replace $punit m 2] \
        MPO [dict replace $punit m $ota_units] \
        RB  [dict create w $resistor_width l $core_res_length m 1] \
        MSP $start \
        MSN [dict replace $unit m 1] \
        MS  $switch \
        MA  $pair \
        MB  $pair \
        MLA $load \
        MLB $load \
        MF  $pass \
        RF  [dict create w $resistor_width l $unit_length m $flat_units] \
        CF  [dict remove $ota_mim value] \
        CV  [dict remove $vcm_mim value]]
    for {set index 1} {$index <= $units} {incr index} {
        dict set sizes RD$index [dict create w $resistor_width l $unit_length m 1]
    }
    foreach {name length} {MN1 core MN2 core MNT core MSN core MS core MP1 mirror MP2 mirror MPO mirror
        MA ota MB ota MLA load MLB load MF pass MSP start} {
        dict set sizes $name l [dict get $bias_lengths $length]
    }

    # prediction per corner from the device tables
    set predicted [dict create]
    dict for {name corner} [dict get $spec corners] {
        set table [dict get $tables $name nfet_01v8]
        set factor [res_factor $corner]
        set current [beta_current $table $core_length $core_vds $narrow $wide [expr {$core_ohm * $factor}] $nfet_body $core]
        set gate [dict get [at_density $table $core_length $core_vds [expr {$current / $narrow}]] vgs]
        set pull [lusna::devices::at [dict get $tables $name pfet_01v8] $start_length 0.9 vgs [expr {$supply - $gate}]]
        set leak [expr {[dict get $pull id_per_w] * $start_width}]
        set flat [expr {$tap * $flat_units / ($unit_ohm * $factor)}]
        set own [expr {2 * $current + $ota_units * $current / 2 + $supply / ($units * $unit_ohm * $factor) + $leak}]
        dict set predicted $name [dict create \
            itail_ua [format %.2f [expr {$tail_units * $current / 2 * 1e6}]] \
            ibias_ua [format %.2f [expr {$flat * 1e6}]] \
            vcm_v [format %.3f [expr {$supply * $vcm_taps / $units}]] \
            iq_ua [format %.1f [expr {$own * 1e6}]] \
            start_ua [format %.3f [expr {$leak * 1e6}]] \
            core_gate_v [format %.3f $gate]]
    }
    lassign [bias_current_check $predicted [dict get $budget bias_share]] corner current
    dict set why budget [format "current: %.1f uA at %s, inside the %.1f mA share" $current $corner [expr {[dict get $budget bias_share] * 1e3}]]

    return [dict create sizes $sizes why $why predicted $predicted \
        core_ohm [format %.0f $core_ohm] unit_ohm [format %.0f $unit_ohm] \
        divider_units $units vcm_taps $vcm_taps]
}
