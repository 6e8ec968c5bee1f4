package require tcltest
namespace import tcltest::*
package require lusna

set cases [file join [file dirname [file normalize [info script]]] cases]
set spec [lusna::spec::load [file join $cases good.spec]]
set pi 3.14159265358979
set sum 908e6

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# the small table as corner tt's pfet_01v8_lvt, for the follower's gate
proc gate_tables {} {
    set folder [makeDirectory gate_tables]
    file mkdir [file join $folder tt]
    file copy -force [file join $::cases devices_small.tbl] [file join $folder tt pfet_01v8_lvt.tbl]
    return [dict create tt [dict create pfet_01v8_lvt [lusna::devices::load $folder tt pfet_01v8_lvt]]]
}

# an op-amp with neither gain nor output resistance, so Zin is the feedback impedance itself
set flat {a0 1e-9 a1 1e-9 fu 1e6 p2 1e12 zero 1e15 gm2 1e9}

# parts on BB of the test node at tt with code 1, each name with its rule and C_bb in fF
proc node_parts {record {cell_path ""}} {
    if {$cell_path eq ""} {
        set cell_path [file join $::cases lusna_node.cell]
    }
    set cell [lusna::cell::find $cell_path]
    set context [dict create cap 1.0 model $::flat rf 1000.0 code 1]
    set parts [lusna::size::parts_on $::spec [gate_tables] $record $cell [lusna::cell::on_net $cell BB] BB tt $context]
    set result {}
    foreach part $parts {
        lappend result [dict get $part name] [dict get $part rule] \
            [format %.2f [expr {[lusna::size::c_bb [dict get $part admittances] $::sum] * 1e15}]]
    }
    return $result
}

proc node_record {} {
    return [lusna::record::load [file join $::cases node.record]]
}

test baseband-parts "every device on the node by the kind and terminal on it, by hand" -body {
    # tt at 27 C, fF: edge 0.390 a um of gate, stripe 0.398 a um, channel 7.64 a um2, saturated 0.089 a um
    # S0 off: 0.390 x 4 + 0.398 x 2 x 2 = 3.15; S1 on (G1, code 1): 2 x 0.390 x 4 + 0.398 x 6 + 7.64 x 0.6 = 10.09
    # AM9's drain: (0.390 + 0.089) x 8 + 0.398 x 8 = 7.02; AM1's gate: 3.5 fF/um x 10 um = 35
    # CB: 2 x 100 + 0.19 x 40 = 207.6 to ground, and its bottom plate 100 x 0.0124 = 1.24
    set unit [expr {325 * 10.247 + 345.8 / 1.156}]
    set branch [expr {hypot($unit, 1 / (2 * $::pi * $::sum * 207.6e-15)) * 2 * $::pi * $::sum}]
    set resistor [expr {hypot(1 / $unit, 2 * $::pi * $::sum * 0.0494 * 12.08e-15) / (2 * $::pi * $::sum)}]
    set expected [list S0 {switch, off} 3.15 S1 {switch, on} 10.09 CF {branch across RF} [format %.2f [expr {1e15 / $branch}]] \
        CB {branch to ground} 208.84 RV resistor [format %.2f [expr {$resistor * 1e15}]] AM1 gate 35.00 AM9 drain 7.02 \
        wiring wiring 90.00]
    expr {[node_parts [node_record]] eq $expected ? "alike" : [node_parts [node_record]]}
} -result alike

test baseband-added "a resistor added on the follower's input is counted without naming it" -body {
    set folder [makeDirectory added]
    file copy -force [file join $::cases lusna_node.cell] $folder
    set text [lusna::files::slurp [file join $::cases lusna_follower.cell]]
    set text [string map [list "    M5 nfet_01v8     {OUT X  VSS VSS}" "    M5 nfet_01v8     {OUT X  VSS VSS}\n    RS res_high_po   {IN S VSS}" \
        "        M5 {1 top}" "        M5 {1 top}\n        RS {1 bottom}"] $text]
    lusna::files::write [file join $folder lusna_follower.cell] $text
    set record [node_record]
    dict set record follower sizes RS {w 0.69 l 48.42 m 1}
    set parts [node_parts $record [file join $folder lusna_node.cell]]
    list [lindex $parts end-5] [lindex $parts end-4]
} -cleanup {
    removeDirectory added
} -result {ARS resistor}

test baseband-resistor-first "a branch that leads with its resistor to the op-amp's output is taken across RF as well, with the resistor's end" -body {
    set folder [makeDirectory resistor_first]
    file copy -force [file join $::cases lusna_follower.cell] $folder
    set text [lusna::files::slurp [file join $::cases lusna_node.cell]]
    set text [string map [list "    CF cap_mim_m3_1 {BB  L}" "    CF cap_mim_m3_1 {L   OUT}" "    RL res_high_po  {L   OUT VSS}" "    RL res_high_po  {BB  L   VSS}"] $text]
    lusna::files::write [file join $folder lusna_node.cell] $text
    set parts [node_parts [node_record] [file join $folder lusna_node.cell]]
    # the same chain as CF's, 1/(R + 1/(j w C)) with R the unit and C 207.6 fF, and the resistor's
    # end, 0.0494 fF/um2 x 1 um x (10 + 2.08) um = 0.597 fF, beside it
    set w [expr {2 * $::pi * $::sum}]
    set r [expr {325 * 10.247 + 345.8 / 1.156}]
    set x [expr {-1 / ($w * 207.6e-15)}]
    set norm [expr {$r * $r + $x * $x}]
    set real [expr {$r / $norm}]
    set imag [expr {-$x / $norm + $w * 0.0494 * 12.08e-15}]
    set expected [format %.2f [expr {hypot($real, $imag) / $w * 1e15}]]
    set index [lsearch $parts ARL]
    if {$index < 0} {
        set index [lsearch $parts RL]
    }
    list [lindex $parts $index] [lindex $parts [expr {$index + 1}]] [expr {[lindex $parts [expr {$index + 2}]] eq $expected ? "by hand" : [lindex $parts [expr {$index + 2}]]}] \
        [expr {"CF" in $parts}]
} -cleanup {
    removeDirectory resistor_first
} -result {RL {branch across RF} {by hand} 0}

test baseband-across "across RF of an op-amp without gain or output resistance, a branch is its own admittance to ground" -body {
    set chain {{capacitor 1e-12} {resistor 1500.0}}
    set across [lusna::size::y_across $::flat 1200.0 $chain $::sum]
    set grounded [lusna::size::y_grounded $chain $::sum]
    list [near [lindex $across 0] [lindex $grounded 0] 1e-9] [near [lindex $across 1] [lindex $grounded 1] 1e-9]
} -result {1 1}

test baseband-missing-size "a device on the node without its size fails naming the record's key" -body {
    set record [node_record]
    dict unset record node sizes S1
    node_parts $record
} -returnCodes error -result {baseband: the sizing record has no size for S1 at 'node sizes S1'}

test baseband-garbled-size "a size that is not a number fails naming the record's key" -body {
    set record [node_record]
    dict set record node sizes S0 w 2u
    node_parts $record
} -returnCodes error -result {baseband: 'node sizes S0 w' of S0 is '2u', not a size}

test baseband-missing-gate "a gate on the node without its operating point fails naming the key" -body {
    set record [node_record]
    dict unset record follower predicted tt gates M1
    node_parts $record
} -returnCodes error -result {baseband: the sizing record has no operating point 'follower predicted tt gates M1' for the gate of AM1}

test baseband-table-column "a device table without the gate capacitance fails naming the file" -body {
    set folder [makeDirectory no_column]
    file mkdir [file join $folder tt]
    set text [lusna::files::slurp [file join $::cases devices_small.tbl]]
    set rows [lmap line [split [string trim $text] \n] {join [lrange $line 0 end-1]}]
    lusna::files::write [file join $folder tt pfet_01v8_lvt.tbl] [join $rows \n]\n
    lusna::devices::load $folder tt pfet_01v8_lvt
} -cleanup {
    removeDirectory no_column
} -returnCodes error -match glob -result {*no_column/tt/pfet_01v8_lvt.tbl line 2: expected the header 'vds l vgs id_per_w gm_id gds_id vth cgg_per_w'}

test baseband-no-node "a notch whose cells hold nothing on a baseband node fails naming it" -body {
    set cells [dict create notch [lusna::cell::find [file join $::cases lusna_node.cell]] quad {}]
    lusna::size::baseband_design {} $cells
} -returnCodes error -result {baseband: no device of lusna_node has a terminal on BBP}

test baseband-diffusion-temperature "figures between two measured temperatures are linear, and outside them fail" -body {
    # stripe of tt at 76 C: 0.398 + 0.5 x (0.413 - 0.398) = 0.4055
    set figures [lusna::size::diffusion_at {process tt temp 76}]
    list [near [dict get $figures stripe] 0.4055 1e-9] \
        [catch {lusna::size::diffusion_at {process ss temp 126}} message] $message
} -result {1 1 {baseband: 126 C is outside the -40 to 125 C that the diffusion figures of ss were measured at}}

test baseband-no-rule "a pfet with its source on the node has no diffusion figures and fails naming it" -body {
    set device [dict create name XP model pfet_01v8 pins s local {D G BB VDDA} terminals {D G BB VDDA} source {node sizes S0}]
    lusna::size::device_part $::spec {} [node_record] {} $device BB tt {cap 1.0 code 0}
} -returnCodes error -result {baseband: XP is a pfet_01v8, and diffusion figures are measured for nfet_01v8 only}

test baseband-greatest-node "the model carries the node of the greater C_bb, whichever comes first" -body {
    set small [list [dict create name C rule wiring admittances {{y_capacitor 0.2e-12}}]]
    set large [list [dict create name C rule wiring admittances {{y_capacitor 0.3e-12}}]]
    list [dict get [lusna::size::greatest_node [dict create BBP $small BBN $large] $::sum] node] \
        [dict get [lusna::size::greatest_node [dict create BBP $large BBN $small] $::sum] node]
} -result {BBN BBP}

# the ideal commutator of the ngspice deck as the model sees it
proc ideal_setup {} {
    return [dict create clock 474e6 desired 434e6 inductor {z_coil 4e-6} loop_ohm 5.0 switch_f 1e-21]
}
set terminal {port {z_resistor 225.0} coupling_f Inf off_f 1e-21}

test baseband-largest "the largest plain capacitance holds the share and 0.1 % more does not" -body {
    set largest [dict get [lusna::size::largest_capacitance [ideal_setup] $terminal 1.0] capacitance]
    list [expr {[lusna::size::plain_loss [ideal_setup] $terminal $largest] <= 1.0}] \
        [expr {[lusna::size::plain_loss [ideal_setup] $terminal [expr {$largest * 1.001}]] > 1.0}]
} -result {1 1}

test baseband-largest-ends "a share the bare Zin already spends gives none, and one the top holds gives the top" -body {
    list [dict get [lusna::size::largest_capacitance [ideal_setup] $terminal 0.01] capacitance] \
        [dict get [lusna::size::largest_capacitance [ideal_setup] $terminal 40.0] capacitance]
} -result {0.0 2e-11}

# a budget entry of corners, each {total limit} with two parts
proc entry {args} {
    set corners [dict create]
    foreach {corner total limit} $args {
        dict set corners $corner [dict create node BBP parts [dict create QM1 0.1 ICF1 [expr {$total - 0.1}]] \
            total_pf $total limit_pf $limit]
    }
    return [dict create frequency_mhz 908 share_db 1.5 corners $corners]
}

test baseband-check-inside "parts just inside the largest C_bb pass" -body {
    dict get [lusna::size::baseband_check [entry tt 0.5999 0.6] test] room_pf
} -result 0.0001

test baseband-check-past "parts just past the largest C_bb fail naming the largest part and the corner" -body {
    lusna::size::baseband_check [entry tt 0.6001 0.6] test
} -returnCodes error -match glob -result {baseband: the parts on BBP come to 0.6001 pF of C_bb at tt, past the 0.6000 pF that holds the desired loss within its 1.5 dB share; the largest is ICF1 at 0.5001 pF*}

test baseband-worst-order "the corner of the least room binds, whichever comes first" -body {
    list [dict get [lusna::size::baseband_check [entry a 0.5 0.6 b 0.55 0.58] test] corner] \
        [dict get [lusna::size::baseband_check [entry b 0.55 0.58 a 0.5 0.6] test] corner] \
        [dict get [lusna::size::baseband_worst [entry a 0.7 0.6 b 0.65 0.6] test] corner] \
        [dict get [lusna::size::baseband_worst [entry b 0.65 0.6 a 0.7 0.6] test] corner]
} -result {b b a a}

test baseband-check-garbled "a part that is not a number fails naming the record and the key" -body {
    set path [file join $::cases baseband_drawn.record]
    set record [lusna::record::load $path]
    dict set record notch baseband corners ss_125 parts IAM1 1.38x
    lusna::size::baseband_check [dict get $record notch baseband] $path
} -returnCodes error -match glob -result {*baseband_drawn.record: key 'notch baseband corners ss_125 parts IAM1': '1.38x' is not a capacitance}

test baseband-check-missing "a corner without its total fails naming the record and the key" -body {
    set path [file join $::cases baseband_drawn.record]
    set record [lusna::record::load $path]
    dict unset record notch baseband corners tt total_pf
    lusna::size::baseband_check [dict get $record notch baseband] $path
} -returnCodes error -match glob -result {*baseband_drawn.record: key 'notch baseband corners tt total_pf' is missing}

test baseband-drawn "the op-amp as first drawn fails the budget, naming its lead branch and fs_m40" -body {
    set path [file join $::cases baseband_drawn.record]
    lusna::size::baseband_check [dict get [lusna::record::load $path] notch baseband] $path
} -returnCodes error -match glob -result {baseband: the parts on BBP come to 3.2549 pF of C_bb at fs_m40, past the 0.4929 pF *; the largest is ICF1 at 1.5040 pF*}

# the ngspice deck of the ideal commutator, run once for both capacitances
proc ideal_sum {} {
    global ideal_sum
    if {[info exists ideal_sum]} {
        return $ideal_sum
    }
    set folder [makeDirectory run_ideal_sum]
    file copy -force [file join $::cases ideal_sum.sp] $folder
    lusna::files::write [file join $folder .spiceinit] "set num_threads=1\n"
    catch {exec sh -c "cd '$folder' && ngspice -b ideal_sum.sp 2>&1"} output
    set ideal_sum [dict create]
    foreach {- capacitance loss} [regexp -all -line -inline {^cbb (\S+) loss_db (\S+)$} $output] {
        dict set ideal_sum $capacitance $loss
    }
    return $ideal_sum
}

proc model_loss {capacitance} {
    return [lusna::size::plain_loss [ideal_setup] $::terminal $capacitance]
}

# Within 25 % of ngspice's loss, since half or twice the capacitance moves ngspice's loss from
# 0.40 dB to 0.21 or 0.80 dB at 0.2 pF, and from 2.15 dB to 1.02 or 4.09 dB at 1 pF
test baseband-ngspice-small "the model's desired loss with 0.2 pF a node against ngspice's ideal commutator" -body {
    set simulated [dict get [ideal_sum] 0.2p]
    set predicted [model_loss 0.2e-12]
    list [near $simulated 0.40 0.02] [expr {abs($predicted - $simulated) <= 0.25 * $simulated ? "agree" : "model [format %.2f $predicted] dB, ngspice [format %.2f $simulated] dB"}]
} -result {1 agree}

test baseband-ngspice-large "the model's desired loss with 1 pF a node against ngspice's ideal commutator" -body {
    set simulated [dict get [ideal_sum] 1p]
    set predicted [model_loss 1e-12]
    list [near $simulated 2.15 0.05] [expr {abs($predicted - $simulated) <= 0.25 * $simulated ? "agree" : "model [format %.2f $predicted] dB, ngspice [format %.2f $simulated] dB"}]
} -result {1 agree}

cleanupTests
