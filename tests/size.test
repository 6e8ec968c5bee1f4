package require tcltest
namespace import tcltest::*
package require lusna

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test size-blocker-current "the blocker image current of -20 dBm into 450 ohm, by hand" -body {
    set spec [dict create port_resistance 50 port_turns_ratio 3 blocker_power -20]
    set blocker [lusna::size::blocker_current $spec blocker_power]
    # sqrt(8 * 450 * 10 uW) = 0.18974 V, / 450 = 0.42164 mA, * pi/4 = 0.33115 mA
    list [near [dict get $blocker open_v] 0.18974 1e-4] [near [dict get $blocker short_a] 0.42164e-3 1e-7] \
        [near [dict get $blocker image_a] 0.33115e-3 1e-7]
} -result {1 1 1}

test size-loop-single-pole "one pole gives 180 - atan(1000) = 90.06 degrees at fu" -body {
    set margin [lusna::size::loop_margin 1000 1e6 1e15 1e15 {pole 1e15 zero 1e30}]
    list [near [dict get $margin margin] 90.057 0.01] [near [dict get $margin crossover] 1e6 1e3]
} -result {1 1}

test size-loop-second-pole "a second pole at fu gives 51.8 degrees, by hand" -body {
    # x^2 (1 + x^2) = 1 gives x = 0.786, and 180 - atan(786) - atan(0.786) = 51.9
    set margin [lusna::size::loop_margin 1000 1e6 1e6 1e15 {pole 1e15 zero 1e30}]
    list [near [dict get $margin margin] 51.90 0.05] [near [dict get $margin crossover] 0.786e6 1e3]
} -result {1 1}

test size-loop-lead "a lead zero on the feedback pole restores the single-pole margin" -body {
    set margin [lusna::size::loop_margin 1000 1e6 1e15 1e15 {pole 2e6 zero 2e6}]
    near [dict get $margin margin] 90.057 0.01
} -result 1

test size-loop-no-crossover "a right half-plane zero at 1 Hz holds the gain above unity, so no margin" -body {
    dict get [lusna::size::loop_margin 1000 1e6 1e15 1 {pole 1e15 zero 1e30}] margin
} -result 0

test size-worst-min-first "the least value is found when it comes first" -body {
    lusna::size::worst {a {x 1.0} b {x 2.0}} x min
} -result {a 1.0}

test size-worst-min-last "the least value is found when it comes last" -body {
    lusna::size::worst {a {x 2.0} b {x 1.0}} x min
} -result {b 1.0}

test size-worst-max-first "the greatest value is found when it comes first" -body {
    lusna::size::worst {a {x 3.0} b {x 2.0}} x max
} -result {a 3.0}

test size-worst-max-last "the greatest value is found when it comes last" -body {
    lusna::size::worst {a {x 2.0} b {x 3.0}} x max
} -result {b 3.0}

# one corner's predicted figures around the limits of the margins
proc margin_of {row figure value} {
    set spec [dict create clock_frequency 474 desired_frequency 434 series_loss_max 30 \
        phase_margin_min 60 quiescent_current_max 3]
    set figures [dict create a0_db 60 zin_dc_ohm 2 fu_mhz 50 pm_follower_deg 70 pm_cm_deg 70 pm_port_deg 70 iq_ma 2]
    dict set figures $figure $value
    set opamp [dict create rf_max_ohm 1000 predicted [dict create tt $figures]]
    dict get [lusna::size::margins $spec $opamp] $row margin
}

test size-margin-fu-inside "fu just above the 40 MHz offset has a positive margin" -body {
    margin_of opamp_fu fu_mhz 40.01
} -result 0.01

test size-margin-fu-outside "fu just below the 40 MHz offset is a predicted miss" -body {
    margin_of opamp_fu fu_mhz 39.99
} -result -0.01

test size-margin-current-inside "current just below 2.7 mA passes" -body {
    margin_of opamp_current iq_ma 2.69
} -result 0.01

test size-margin-current-outside "current just above 2.7 mA is a predicted miss" -body {
    margin_of opamp_current iq_ma 2.71
} -result -0.01

test size-margin-gain "the gain limit holds RF/A0 within the 3.75 ohm left by the loop budget" -body {
    # (18.5 - 11) / 2 = 3.75 ohm, and 20 log10(1000 / 3.75) = 48.52 dB
    list [margin_of opamp_gain a0_db 48.53] [margin_of opamp_gain a0_db 48.51]
} -result {0.01 -0.01}

test size-margin-resistance "the dc resistance just past 3.75 ohm is a predicted miss" -body {
    list [margin_of opamp_dc_resistance zin_dc_ohm 3.74] [margin_of opamp_dc_resistance zin_dc_ohm 3.76]
} -result {0.01 -0.01}

test size-margin-port "the notch-on common-mode margin just past 60 degrees" -body {
    list [margin_of opamp_pm_cm_port pm_port_deg 60.01] [margin_of opamp_pm_cm_port pm_port_deg 59.99]
} -result {0.01 -0.01}

test size-res-factor "res_high_po at high R and 125 C against typical at 27 C, by hand" -body {
    # 370/325 = 1.13846; (1 + 0.514e-3 95 + 0.122e-5 9025) / (1 - 0.514e-3 3 + 0.122e-5 9) = 1.05984 / 0.99847
    near [lusna::size::res_factor {res high temp 125}] 1.20844 1e-4
} -result 1

test size-reference-factors "the flat reference goes as 1/R and the tail's as T/R" -body {
    set cold [lusna::size::reference_factors {res low temp -40}]
    # R = 280/325 (1 - 0.514e-3 70 + 0.122e-5 4900) / 0.99847 = 0.83697
    list [near [dict get $cold flat] [expr {1 / 0.83697}] 2e-4] \
        [near [dict get $cold tail] [expr {233.15 / 300.15 / 0.83697}] 2e-4]
} -result {1 1}

test size-res-length "a resistance gives a drawn length with the heads taken off" -body {
    # 23333 - 345.8 / (0.69 + 0.156) = 22924.3 ohm of body, 22924.3 x 0.69 / 325 - 0.247 = 48.42 um
    lusna::size::res_length 23333 0.69
} -result 48.42

test size-res-length-short "a resistance below the heads fails" -body {
    catch {lusna::size::res_length 50 5.73} message options
    list [dict get $options -errorcode] $message
} -match glob -result {LUSNA {*50 ohm is below the head resistance*}}

# corners for the compensation bounds: gm1/cap ratios in S/F-free units and gm2
proc bounds {first second {rf 1762}} {
    set corners [dict create a [dict create ratio $first gm2 0.01] b [dict create ratio $second gm2 0.01]]
    lusna::size::compensation $corners 4e-6 $rf 40e6
}

test size-compensation-order "the fast and slow corners are found in either order" -body {
    set one [bounds 1.2e-3 0.8e-3]
    set two [bounds 0.8e-3 1.2e-3]
    list [dict get $one fast_corner] [dict get $one slow_corner] [dict get $two fast_corner] \
        [dict get $two slow_corner] [format %.2f [dict get $one spread]]
} -result {a b b a 1.50}

test size-compensation-bounds "Cc bounds by hand" -body {
    # lowest 4e-6 x 1.2e-3 / (1762 + 100) = 2.578e-12, highest 0.8e-3 / (2 pi 40e6) = 3.183e-12
    set result [bounds 1.2e-3 0.8e-3]
    list [near [dict get $result lowest] 2.578e-12 1e-15] [near [dict get $result highest] 3.183e-12 1e-15]
} -result {1 1}

test size-compensation-just-inside "a spread just inside the joint bound leaves a Cc" -body {
    # highest = 0.8e-3 / (2 pi 40e6) = 3.1831e-12; lowest reaches it at a ratio of 1.4814e-3
    dict get [bounds 1.481e-3 0.8e-3] spread
} -match glob -result 1.85*

test size-compensation-just-outside "a spread just past the joint bound fails naming both corners" -body {
    catch {bounds 1.482e-3 0.8e-3} message options
    list [dict get $options -errorcode] $message
} -match glob -result {LUSNA {compensation: no Cc meets both the swing at a * and fu 40 MHz at b *}}

test size-compensation-garbled "a corner without gm2 fails" -body {
    catch {lusna::size::compensation {a {ratio 1e-3} b {ratio 2e-3 gm2 0.01}} 4e-6 1762 40e6}
} -result 1

test size-mim-units "a capacitance is split into an even number of square units" -body {
    set mim [lusna::size::mim_units 3.7e-12]
    list [dict get $mim m] [expr {[dict get $mim m] * [dict get $mim w] <= 4 * 25}] \
        [near [dict get $mim value] 3.7e-12 0.05e-12]
} -result {4 1 1}

test size-fingers "a width is split into fingers of at most 10 um on the 10 nm grid" -body {
    lusna::size::fingers 213 2
} -result {w 9.68 nf 11 m 2}

test size-missing-tables "sizing without device tables fails naming the table" -body {
    set spec [lusna::spec::load [file join [file dirname [file normalize [info script]]] cases good.spec]]
    catch {lusna::size::tables $spec [file join [temporaryDirectory] nothing]} message options
    list [dict get $options -errorcode] $message
} -match glob -result {LUSNA {*nothing/tt/nfet_01v8.tbl: no device table*}}

test size-garbled-table "a garbled device table fails naming the line" -body {
    set directory [makeDirectory garbled]
    foreach corner {tt ss_125 ff_m40 ff_125} {
        file mkdir [file join $directory $corner]
        foreach model {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
            set channel [open [file join $directory $corner $model.tbl] w]
            puts $channel "# written by a test\nvds l vgs id_per_w gm_id gds_id vth cgg_per_w\n0.9 1 0.5 1e-6 abc 1 0.4 1e-15"
            close $channel
        }
    }
    set spec [lusna::spec::load [file join [file dirname [file normalize [info script]]] cases good.spec]]
    catch {lusna::size::tables $spec $directory} message options
    list [dict get $options -errorcode] $message
} -cleanup {
    removeDirectory garbled
} -match glob -result {LUSNA {*nfet_01v8.tbl line 3: gm_id 'abc' is not a number}}

# the two-drain table placed as corner tt, model nfet_01v8
proc drains_table {} {
    set folder [makeDirectory drains]
    set cases [file join [file dirname [file normalize [info script]]] cases]
    file mkdir [file join $folder tt]
    file copy -force [file join $cases devices_drains.tbl] [file join $folder tt nfet_01v8.tbl]
    return [lusna::devices::load $folder tt nfet_01v8]
}

test size-vds-between "halfway between two drain voltages gds is their geometric mean" -body {
    # sqrt(0.4 x 0.1) = 0.2
    near [dict get [lusna::size::at_density_vds [drains_table] 1 0.6 1e-6] gds_id] 0.2 1e-9
} -result 1

test size-vds-below "below the lowest drain voltage the lowest one is used" -body {
    near [dict get [lusna::size::at_density_vds [drains_table] 1 0.1 1e-6] gds_id] 0.4 1e-9
} -result 1

test size-vds-above "above the highest drain voltage the highest one is used" -body {
    near [dict get [lusna::size::at_density_vds [drains_table] 1 1.5 1e-6] gds_id] 0.1 1e-9
} -result 1

test size-vds-length "a length the table lacks fails" -body {
    catch {lusna::size::at_density_vds [drains_table] 2 0.6 1e-6} message options
    list [dict get $options -errorcode] $message
} -match glob -result {LUSNA {*length 2 was not swept*}}

# two corners for the lift window: 900 ohm of RF at a flat factor of 1, 1700 ohm at 1.2
proc window {order {high 1.45}} {
    set corners [dict create a {ratio 0.5e-3 gm2 0.01} b {ratio 0.9e-3 gm2 0.01}]
    set factors [dict create a {flat 1.0} b {flat 1.2}]
    if {$order eq "reversed"} {
        set corners [dict create b [dict get $corners b] a [dict get $corners a]]
    }
    lusna::size::lift_window $corners $factors 4e-6 2e-12 0.331e-3 0.4 0.283 $high
}

test size-lift-window "the lift window by hand, in either order of the corners" -body {
    # low edge at b: (0.283 - 0.4 + 0.331e-3 x 1700) / (1.2 x 1700) = 218.5 uA
    # high edge at b: (1.45 - 0.4 - 0.331e-3 x 1700) / 2040 = 238.9 uA; a allows 835.7 uA
    set result {}
    foreach order {given reversed} {
        set w [window $order]
        lappend result [format %.1f [expr {[dict get $w lift_low] * 1e6}]] [dict get $w low_corner] \
            [format %.1f [expr {[dict get $w lift_high] * 1e6}]] [dict get $w high_corner]
    }
    set result
} -result {218.5 b 238.9 b 218.5 b 238.9 b}

test size-lift-window-edge "the window closes when the range top passes 1.4084 V" -body {
    set open [window given 1.4085]
    set shut [window given 1.4083]
    list [expr {[dict get $open lift_low] <= [dict get $open lift_high]}] \
        [expr {[dict get $shut lift_low] <= [dict get $shut lift_high]}]
} -result {1 0}

test size-lift-window-garbled "a corner without its flat factor fails" -body {
    catch {lusna::size::lift_window {a {ratio 0.5e-3 gm2 0.01}} {} 4e-6 2e-12 0.331e-3 0.4 0.283 1.45}
} -result 1

test size-stage-floor "the second stage against its floor, by hand and just past it" -body {
    # 0.88 mA x 0.8275 / (0.26 mA x 0.8275 + 0.3312 mA) = 0.7282 / 0.54635 = 1.3328
    set ratio [lusna::size::stage_floor 0.88e-3 0.26e-3 0.3312e-3 0.8275 ss_125 1.3328]
    catch {lusna::size::stage_floor 0.88e-3 0.26e-3 0.3312e-3 0.8275 ss_125 1.3329} message options
    list [format %.4f $ratio] [dict get $options -errorcode] $message
} -result {1.3328 LUSNA {second stage: 880 uA is 1.33 times lift and image at ss_125, below 1.3329}}

# the weak-inversion table placed as corner tt, model nfet_01v8
proc beta_table {} {
    set folder [makeDirectory beta]
    set cases [file join [file dirname [file normalize [info script]]] cases]
    file mkdir [file join $folder tt]
    file copy -force [file join $cases devices_beta.tbl] [file join $folder tt nfet_01v8.tbl]
    return [lusna::devices::load $folder tt nfet_01v8]
}

test size-beta-current "the beta multiplier's current by hand" -body {
    # at 1 uA the diode (1 um) sits at 0.5 V and the device ten times wider at 0.4 V, and
    # 0.1 V = (1 + 0.25) x 1 uA x 80 kohm; at 0.5 and 2 uA the gap is 0.1 V against 0.05 and 0.2 V
    set current [lusna::size::beta_current [beta_table] 1 0.6 1.0 10.0 80000 0.25 1e-6]
    near $current 1e-6 1e-12
} -result 1

test size-beta-current-resistance "the current falls as the resistor grows, by the closed form between rows" -body {
    # the table is linear between its rows, so the gap is 0.1 V from 0.1 to 1 uA and I = 0.1 / (1.25 R)
    set current [lusna::size::beta_current [beta_table] 1 0.6 1.0 10.0 160000 0.25 1e-6]
    near $current 0.5e-6 1e-12
} -result 1

test size-beta-current-none "a resistor too small to balance the gate voltages fails naming the corner" -body {
    catch {lusna::size::beta_current [beta_table] 1 0.6 1.0 10.0 1 0.25 1e-6} message options
    list [dict get $options -errorcode] $message
} -match glob -result {LUSNA {bias core: no current between * balances the gate voltages against 1 ohm at tt}}

test size-divider-units "0.4 V from 1.8 V is two units of nine" -body {
    lusna::size::divider_units 1.8 0.4
} -result {9 2}

test size-divider-units-none "a common mode that no short string taps fails" -body {
    catch {lusna::size::divider_units 1.8 0.41} message options
    list [dict get $options -errorcode] $message
} -result {LUSNA {bias divider: no string of at most 20 equal units taps 0.410 V from 1.800 V}}

test size-bias-current-inside "own current just inside the 0.3 mA share, the greatest corner first or last" -body {
    list [lusna::size::bias_current_check {a {iq_ua 299.9} b {iq_ua 120.0}} 0.3e-3] \
        [lusna::size::bias_current_check {b {iq_ua 120.0} a {iq_ua 299.9}} 0.3e-3]
} -result {{a 299.9} {a 299.9}}

test size-bias-current-outside "own current just past the 0.3 mA share fails naming the corner" -body {
    catch {lusna::size::bias_current_check {a {iq_ua 120.0} b {iq_ua 300.1}} 0.3e-3} message options
    list [dict get $options -errorcode] $message
} -result {LUSNA {bias: own current 300.1 uA at b is above the 300.0 uA share}}

test size-bias-garbled-table "a garbled device table stops the bias sizing, naming the file and line" -body {
    set directory [makeDirectory garbled_bias]
    set spec [lusna::spec::load [file join [file dirname [file normalize [info script]]] cases good.spec]]
    foreach corner [dict keys [dict get $spec corners]] {
        file mkdir [file join $directory $corner]
        foreach model {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
            set channel [open [file join $directory $corner $model.tbl] w]
            puts $channel "# written by a test\nvds l vgs id_per_w gm_id gds_id vth cgg_per_w\n0.6 1 0.5 1e-6 2 1 0.4 x"
            close $channel
        }
    }
    catch {lusna::size::bias $spec [lusna::size::tables $spec $directory]} message options
    list [dict get $options -errorcode] $message
} -cleanup {
    removeDirectory garbled_bias
} -match glob -result {LUSNA {*nfet_01v8.tbl line 3: cgg_per_w 'x' is not a number}}

test size-bias-missing-length "a table without the mirror's length fails naming it" -body {
    set spec [dict create supply 1.8 common_mode 0.4 bias_current 20 corners {tt {process tt temp 27 res nom cap nom}}]
    set table [beta_table]
    set tables [dict create tt [dict create nfet_01v8 $table nfet_01v8_lvt $table pfet_01v8 $table pfet_01v8_lvt $table]]
    catch {lusna::size::bias $spec $tables} message options
    list [dict get $options -errorcode] $message
} -match glob -result {LUSNA {*length 2 was not swept*}}

# commutator model of the notch

namespace eval lusna::size {
    proc test_resistor {value f} {
        return [list $value 0.0]
    }
    proc test_inductor {resistance inductance f} {
        return [list $resistance [expr {2 * 3.14159265358979 * $f * $inductance}]]
    }
}

test size-commutator-resistive "an aligned blocker on a resistive port leaves 1 - (8/pi^2) Rth/(Rth + R), by hand" -body {
    # with the baseband at dc only: 1 - 0.81057 x 225/(225 + 10) = 0.22393 of the open voltage
    set currents [lusna::size::commutator 474e6 0.0 {test_resistor 10.0} {test_resistor 225.0} {1 {0.5 0.0} -1 {0.5 0.0}} 0 401]
    set port [lusna::size::csub {0.5 0.0} [lusna::size::cmul {225.0 0.0} [dict get $currents 1]]]
    # the 401st harmonic leaves the sum 0.3 % short
    near [expr {[lusna::size::cabs $port] / 0.5}] 0.22393 1e-3
} -result 1

test size-commutator-offset "40 MHz below the clock an 8 uH baseband is (pi^2/4) j w L plus the image's port" -body {
    # (pi^2/4) x 2 pi x (-40 MHz) x 8 uH = -j4961 ohm, in series with the 225 ohm that the image
    # sees and the harmonics' 225 x 2 (pi^2/8 - 1) = 105 ohm
    set currents [lusna::size::commutator 474e6 -40e6 {test_inductor 0.0 8e-6} {test_resistor 225.0} {1 {1.0 0.0}} 0 401]
    set current [dict get $currents 1]
    lassign [lusna::size::cdiv [lusna::size::csub {1.0 0.0} [lusna::size::cmul {225.0 0.0} $current]] $current] real imaginary
    list [near $real 330 3] [near $imaginary -4961 5]
} -result {1 1}

test size-mixer-resistive "a mixer whose load is a resistor is that resistor and its switches at any frequency" -body {
    # the polarity of a resistor's current follows its voltage: 2 x 200 + 2 x 3 = 406 ohm; with
    # the sizing's nine harmonics the model reads 19 % high
    set environment [list z_environment 450.0 0.0]
    set kept $lusna::size::notch
    dict set lusna::size::notch mixer_baseband_harmonics 60
    dict set lusna::size::notch mixer_rf_harmonics 121
    set lusna::size::memo {}
    set fine [lusna::size::cabs [lusna::size::z_mixer 432e6 {z_load 200.0 1e-18 3.0} $environment 434e6]]
    set lusna::size::notch $kept
    set lusna::size::memo {}
    set sized [lusna::size::cabs [lusna::size::z_mixer 432e6 {z_load 200.0 1e-18 3.0} $environment 434e6]]
    list [near $fine 406 6] [near $sized 482.6 0.5]
} -result {1 1}

# the tt switch rows of the case table as the only corner
proc switch_tables {} {
    set folder [makeDirectory switch_table]
    set cases [file join [file dirname [file normalize [info script]]] cases]
    file mkdir [file join $folder tt]
    file copy -force [file join $cases devices_switch.tbl] [file join $folder tt nfet_01v8.tbl]
    return [dict create tt [dict create nfet_01v8 [lusna::devices::load $folder tt nfet_01v8]]]
}

test size-switch-triode "the switch's resistance at zero drain voltage from the table's 0.3 V row, by hand" -body {
    set tables [switch_tables]
    set point [lusna::devices::at [dict get $tables tt nfet_01v8] 0.15 0.3 vgs 1.4]
    set overdrive [expr {1.4 - [dict get $point vth]}]
    set expected [expr {0.3 / [dict get $point id_per_w] * ($overdrive - 0.15) / $overdrive}]
    list [near [lusna::size::switch_ohm_um $tables tt 0.15 1.4] $expected 1e-6] \
        [expr {[lusna::size::switch_ohm_um $tables tt 0.15 1.4] < 0.3 / [dict get $point id_per_w]}]
} -result {1 1}

test size-switch-little-drive "a gate drive that leaves no room for triode at 0.3 V fails naming the corner" -body {
    lusna::size::switch_ohm_um [switch_tables] tt 0.15 0.7
} -returnCodes error -match glob -result {switch: 0.70 V of gate drive leaves * V over threshold at tt, too little for triode at 0.30 V}

test size-mixer-load-out-of-reach "switches too wide for the mixer's input fail naming the target" -body {
    set spec [dict create mixer_input 450 mixer_lo_frequency 432 desired_frequency 434 mixer_pole 2000 supply 1.8 \
        port_resistance 50 port_turns_ratio 3]
    lusna::size::mixer_load $spec [switch_tables] 20000
} -returnCodes error -result {mixer: no load a side between 1 and 4500 ohm gives 450 ohm at 434 MHz}

# a depth that rises with the width, in place of the model, for the search alone
proc with_depth {body script} {
    rename lusna::size::depth lusna::size::depth_model
    proc lusna::size::depth {spec tables design coupling width corner {desired_too 1}} $body
    catch {uplevel 1 $script} result options
    rename lusna::size::depth {}
    rename lusna::size::depth_model lusna::size::depth
    return -options $options $result
}

test size-narrowest-just "the narrowest width on the 10 um grid whose depth reaches the floor" -body {
    # depth = 10 + width/100 dB reaches 12.5 dB at 250 um
    with_depth {return [dict create blocker_atten_db [expr {10 + $width / 100.0}]]} {
        list [lusna::size::narrowest {} {} {} {} tt 12.5] [lusna::size::narrowest {} {} {} {} tt 12.51]
    }
} -result {250.0 260.0}

test size-narrowest-none "no width up to the search's last reaches the floor" -body {
    with_depth {return [dict create blocker_atten_db 11.0]} {
        lusna::size::narrowest {} {} {} {} tt 12.5
    }
} -result {}

test size-search-binding "the search follows the corner that binds, whichever comes first" -body {
    # corner b needs twice corner a's width; both orders give b's 250 um
    set body {return [dict create blocker_atten_db [expr {10 + $width / ($corner eq "b" ? 100.0 : 50.0)}] desired_loss_db 1.0 ron_ohm 1.0]}
    set result {}
    foreach corners {{a {} b {}} {b {} a {}}} {
        set spec [dict create corners $corners attenuation_min 12 attenuation_margin 0.5 desired_loss_max 3]
        with_depth $body {
            set search [lusna::size::switch_search $spec {} {} {}]
        }
        lappend result [dict get $search width] [dict get $search binding corner]
    }
    set result
} -result {250.0 b 250.0 b}

test size-feedback-plain "RF into the baseband with no lead is one pole at 1/(2 pi RF Cb)" -body {
    set network [lusna::size::feedback_network 1000 0 0 1e-12]
    list [near [dict get $network pole] 159.15e6 1e4] [dict get $network zero]
} -result {1 1e30}

test size-feedback-lead "a lead capacitor with no series resistor gives the pole at RF (Cb + Cf) and the zero at RF Cf" -body {
    # 1/(2 pi 1000 2p) = 79.58 MHz and 1/(2 pi 1000 1p) = 159.15 MHz
    set network [lusna::size::feedback_network 1000 1e-12 0 1e-12]
    list [near [dict get $network pole] 79.58e6 1e4] [near [dict get $network zero] 159.15e6 1e4] [expr {[dict get $network pole2] >= 1e30}]
} -result {1 1 1}

test size-feedback-series "a series resistor splits the denominator into two poles, by hand" -body {
    # 1 + s (1p 2k + 1p 1k) + s^2 (1p 1k 1p 1k): b = 3e-9, a = 1e-18, roots (3 -+ sqrt(5))/2 x 1e9
    # = 0.382e9 and 2.618e9 rad/s, 60.80 and 416.7 MHz; the zero at 1/(2 pi 1p 2k) = 79.58 MHz
    set network [lusna::size::feedback_network 1000 1e-12 1000 1e-12]
    list [near [dict get $network pole] 60.80e6 1e4] [near [dict get $network pole2] 416.7e6 1e5] \
        [near [dict get $network zero] 79.58e6 1e4]
} -result {1 1 1}

test size-fixed-units "the fixed sink takes 0.75 of the top source and the correction's half, below both" -body {
    # floor(0.75 x 80 / 10) = 6 and 40 / 2 / 10 = 2
    lusna::size::fixed_units 80e-6 40e-6 0.75 10e-6
} -result 8

test size-fixed-units-just-below "a fixed sink just below the top source and the correction's half passes" -body {
    lusna::size::fixed_units 80.1e-6 0 0.9995 10e-6
} -result 8

test size-fixed-units-equal "a fixed sink equal to the top source and the correction's half fails" -body {
    catch {lusna::size::fixed_units 80e-6 0 1.0 10e-6} message
    set message
} -result {release: the fixed sink of 80 uA is not below the top source and the correction's half, 80 uA}

test size-widest-gate "the widest pair inside its share of gate, in steps of 10 um" -body {
    set table [drains_table]
    # the two-drain table's 1 fF a um of gate: 30 um holds 30 fF and 40 um would hold 40
    list [lusna::size::widest_gate $table 1 1e-6 10 39e-15] [lusna::size::widest_gate $table 1 1e-6 10 41e-15]
} -result {30 40}

test size-widest-gate-none "a share below the first step's gate fails" -body {
    catch {lusna::size::widest_gate [drains_table] 1 1e-6 10 5e-15} message
    set message
} -result {input pair: 10 um at l 1 already has more gate than the 0.005 pF share}

cleanupTests
