package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lusna

set cases [file join $root tests cases]
set work [file join $root build tests layout]
file delete -force $work
file mkdir $work

set opamp [lusna::cell::find lusna_opamp]
set pair [lusna::cell::load [file join $cases lusna_pair.cell]]

proc sample {} {
    global cases
    return [lusna::record::load [file join $cases opamp.record]]
}

proc write_record {name record} {
    global work
    set path [file join $work $name.record]
    lusna::files::write $path $record
    return $path
}

proc resized {device key value} {
    set record [sample]
    dict set record opamp sizes $device $key $value
    return $record
}

proc script_of {record name {cell ""}} {
    if {$cell eq ""} {
        set cell $::opamp
    }
    set path [write_record $name $record]
    return [lusna::layout::script $cell [lusna::layout::devices_of $path $cell] $path]
}

proc pair_sample {} {
    global cases
    return [lusna::record::load [file join $cases pair.record]]
}

proc pair_resized {device key value} {
    set record [pair_sample]
    dict set record pair sizes $device $key $value
    return $record
}

# the test cell written to a folder of its own, after a script has changed its dict
proc pair_variant {folder change} {
    global cases work
    set text [lusna::files::slurp [file join $cases lusna_pair.cell]]
    set path [file join $work $folder lusna_pair.cell]
    lusna::files::write $path [apply [list cell "$change\nreturn \$cell"] $text]
    return $path
}

# cell_device lines of a script as name model parameters x y orient
proc placed {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "cell_device *" $line]} {
            lappend result [lrange $line 1 end]
        }
    }
    return $result
}

# a stand-in for magic that does what the case asks and writes a log line
proc fake_magic {name body} {
    global work
    set folder [file join $work $name bin]
    file mkdir $folder
    set path [file join $folder magic]
    lusna::files::write $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    file mkdir [file join $work $name pdk sky130A libs.tech magic]
    lusna::files::write [file join $work $name pdk sky130A libs.tech magic sky130A.magicrc] ""
    return [file join $work $name]
}

proc with_fake {folder script} {
    global env
    set saved [list $env(PATH) [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]]
    set env(PATH) [file join $folder bin]:$env(PATH)
    set env(PDK_ROOT) [file join $folder pdk]
    array unset ::auto_execs
    set status [catch {uplevel 1 $script} result]
    lassign $saved env(PATH) env(PDK_ROOT)
    array unset ::auto_execs
    return -code $status $result
}

test layout-record-1 {a record missing a device fails naming it} -body {
    set record [sample]
    dict unset record opamp sizes M5
    lusna::layout::devices_of [write_record no_m5 $record] $opamp
} -returnCodes error -match glob -result {*no_m5.record*M5*}

test layout-record-2 {a device without a length fails naming device and key} -body {
    set record [sample]
    dict unset record opamp sizes M7 l
    lusna::layout::devices_of [write_record no_l $record] $opamp
} -returnCodes error -match glob -result {*no_l.record: opamp sizes M7 has no 'l'}

test layout-record-3 {a garbled record fails naming the file} -body {
    lusna::layout::devices_of [write_record garbled "spec notch433\nopamp \{sizes \{M1 \{w 10"] $opamp
} -returnCodes error -match glob -result {*garbled.record: not a sizing record*}

test layout-record-4 {a size that is not a number fails naming device and key} -body {
    lusna::layout::devices_of [write_record word_w [resized M3 w wide]] $opamp
} -returnCodes error -match glob -result {*word_w.record: opamp sizes M3 w is 'wide', not a number}

test layout-record-5 {a finger count that is not an integer fails} -body {
    lusna::layout::devices_of [write_record half_nf [resized M3 nf 1.5]] $opamp
} -returnCodes error -match glob -result {*half_nf.record: opamp sizes M3 nf is '1.5', not an integer}

test layout-record-6 {a size entry that is not a dict fails naming the device} -body {
    set record [sample]
    dict set record opamp sizes M4 {w 4 l}
    lusna::layout::devices_of [write_record odd_m4 $record] $opamp
} -returnCodes error -match glob -result {*odd_m4.record: opamp sizes M4 is not a dict}

test layout-limit-1 {the narrowest finger passes, one step narrower fails} -body {
    set inside [catch {lusna::layout::devices_of [write_record w_in [resized MNB w 0.42]] $opamp}]
    set outside [catch {lusna::layout::devices_of [write_record w_out [resized MNB w 0.41]] $opamp} message]
    list $inside $outside [string match {*MNB w is 0.41, outside 0.42 to 25} $message]
} -result {0 1 1}

test layout-limit-2 {an lvt pfet takes its own shortest length} -body {
    set inside [catch {lusna::layout::devices_of [write_record lvt_in [resized MD l 0.35]] $opamp}]
    set outside [catch {lusna::layout::devices_of [write_record lvt_out [resized MD l 0.34]] $opamp} message]
    list $inside $outside [string match {*MD l is 0.34, outside 0.35 to 10} $message]
} -result {0 1 1}

test layout-limit-3 {a MiM unit up to 30 um passes, one step wider fails} -body {
    set record [resized CC1 w 30]
    dict set record opamp sizes CC2 w 30
    set inside [catch {lusna::layout::devices_of [write_record cap_in $record] $opamp}]
    dict set record opamp sizes CC1 w 30.01
    dict set record opamp sizes CC2 w 30.01
    set outside [catch {lusna::layout::devices_of [write_record cap_out $record] $opamp} message]
    list $inside $outside [string match {*CC1 w is 30.01, outside 2 to 30} $message]
} -result {0 1 1}

test layout-limit-4 {a width off the 0.01 um grid fails} -body {
    lusna::layout::devices_of [write_record off_grid [resized M5 w 1.005]] $opamp
} -returnCodes error -match glob -result {*off_grid.record: opamp sizes M5 w is 1.005, off the 0.01 um grid}

test layout-mirror-1 {a right-hand device that differs from its left twin fails naming both} -body {
    lusna::layout::devices_of [write_record uneven [resized M8 m 34]] $opamp
} -returnCodes error -match glob -result {*uneven.record: M8 m differs from M7;*}

test layout-mirror-2 {the check holds in the other order too} -body {
    lusna::layout::devices_of [write_record uneven_left [resized M7 m 34]] $opamp
} -returnCodes error -match glob -result {*uneven_left.record: M8 m differs from M7;*}

test layout-mirror-3 {unequal capacitors fail} -body {
    lusna::layout::devices_of [write_record uneven_cap [resized CC2 m 5]] $opamp
} -returnCodes error -match glob -result {*uneven_cap.record: CC2 m differs from CC1;*}

test layout-mirror-4 {the two halves of the input pair must match} -body {
    lusna::layout::devices_of [write_record uneven_pair [resized M2 nf 3]] $opamp
} -returnCodes error -match glob -result {*uneven_pair.record: M2 nf differs from M1;*}

test layout-floorplan-1 {a device the floorplan does not place fails naming the file, the key and the device} -body {
    set path [pair_variant extra {
        dict lappend cell topology MX pfet_01v8 {VDDA IREF VDDA VDDA}
        dict set cell schematic placement MX {4 top}
    }]
    lusna::command::layout [file join $cases pair.record] --cell $path --out [file join $work extra out]
} -returnCodes error -match glob -result {*extra/lusna_pair.cell: key 'layout floorplan': device MX has no place}

test layout-script-1 {the script draws the substrate guard ring in its own procedure} -body {
    set text [script_of [sample] ring]
    list [regexp -line {^\s+guard_ring_p( -?\d+){4}$} $text] \
        [regexp -line {^\s+guard_ring_n( -?\d+){4}$} $text]
} -result {1 1}

test layout-script-2 {the nine ports are labelled in order, VSS on the guard ring} -body {
    set ports {}
    foreach {- name index layer} [regexp -all -inline -line \
            {^\s+cell_port (\S+) (\d+) (\S+)} [script_of [sample] ports]] {
        lappend ports $name $index $layer
    }
    set ports
} -result {VDDA 1 metal3 VSS 2 metal1 INP 3 metal3 INN 4 metal3 OUTP 5 metal3 OUTN 6 metal3 VCM 7 metal3 ITAIL 8 metal3 IBIAS 9 metal3}

test layout-script-3 {the first line names the generator} -body {
    lindex [split [script_of [sample] stamp] \n] 0
} -match glob -result {# written by lusna layout from *stamp.record}

test layout-script-4 {every finger of every mosfet is drawn} -body {
    set record [sample]
    set fingers [dict create]
    foreach device [placed [script_of $record fingers]] {
        lassign $device name model parameters
        if {[string match *fet_* $model]} {
            dict incr fingers [regsub {_\d+$} $name {}] [dict get $parameters nf]
        }
    }
    set wrong {}
    dict for {name size} [dict get $record opamp sizes] {
        if {[dict exists $size nf]} {
            set expected [expr {[dict get $size nf] * [dict get $size m]}]
            if {![dict exists $fingers $name] || [dict get $fingers $name] != $expected} {
                lappend wrong $name
            }
        }
    }
    set wrong
} -result {}

test layout-script-5 {every MiM unit is drawn} -body {
    set record [resized CC1 m 7]
    dict set record opamp sizes CC2 m 7
    set units [dict create]
    foreach device [placed [script_of $record mim_units]] {
        lassign $device name model parameters
        if {[string match *cap_mim* $model]} {
            dict incr units [regsub {_\d+$} $name {}] \
                [expr {[dict get $parameters nx] * [dict get $parameters ny]}]
        }
    }
    lsort -stride 2 $units
} -result {CC1 7 CC2 7 CO 4 CS1 2 CS2 2}

test layout-script-6 {right-hand devices mirror the left ones about the axis} -body {
    set devices [placed [script_of [sample] mirror]]
    set wrong {}
    foreach {left right} {M7 M8 M11 M12 M11C M12C MCT1 MCT2 MC1 MC3 MC2 MC4 MK1 MK2 M3C M4C M3 M4
            M3F M4F M3T M4T M5 M6 M9 M10 RS1 RS2 RZ1 RZ2 CC1 CC2 CS1 CS2} {
        set lefts [lsearch -all -inline -index 0 -glob $devices ${left}_*]
        if {[llength $lefts] == 0} {
            lappend wrong $left
        }
        foreach device $lefts {
            lassign $device name model parameters x y orient
            regsub {^[^_]+} $name $right twin
            set other [lsearch -inline -index 0 $devices $twin]
            if {$other eq "" || [lindex $other 3] != -$x || [lindex $other 4] != $y
                    || [lindex $other 2] ne $parameters || [lindex $other 5] eq $orient} {
                lappend wrong $name
            }
        }
    }
    set wrong
} -result {}

test layout-script-7 {the input pair is one row: dummy, A B B A, dummy} -body {
    set row {}
    foreach device [placed [script_of [sample] quad]] {
        lassign $device name model parameters x y
        if {[regexp {^(M1|M2|MD)_} $name -> base]} {
            lappend row [list $x $base $y]
        }
    }
    set order {}
    set heights {}
    foreach item [lsort -integer -index 0 $row] {
        lappend order [lindex $item 1]
        lappend heights [lindex $item 2]
    }
    list $order [llength [lsort -unique $heights]]
} -result {{MD M1 M2 M2 M1 MD} 1}

test layout-script-8 {short gates keep every gate contact on top} -body {
    set record [resized M5 l 0.15]
    dict set record opamp sizes M6 l 0.15
    set device [lsearch -inline -index 0 [placed [script_of $record short]] M5_0]
    set parameters [lindex $device 2]
    list [dict get $parameters l] [dict get $parameters topc] [dict get $parameters botc] \
        [dict get $parameters min_allc]
} -result {0.15 1 0 0}

test layout-script-9 {every copy of every resistor is drawn by the generator for its width} -body {
    set record [resized RS1 m 3]
    dict set record opamp sizes RS2 m 3
    set copies [dict create]
    foreach device [placed [script_of $record resistor_copies]] {
        lassign $device name generator parameters
        if {[string match *res_high_po* $generator]} {
            dict lappend copies [regsub {_\d+$} $name {}] \
                [list [string range $generator 22 end] [dict get $parameters w] [dict get $parameters l]]
        }
    }
    lsort -stride 2 $copies
} -result {RS1 {{res_high_po_0p69 0.69 20} {res_high_po_0p69 0.69 20} {res_high_po_0p69 0.69 20}} RS2 {{res_high_po_0p69 0.69 20} {res_high_po_0p69 0.69 20} {res_high_po_0p69 0.69 20}} RZ1 {{res_high_po_5p73 5.73 2.51}} RZ2 {{res_high_po_5p73 5.73 2.51}}}

test layout-pair-1 {each copy of a resistor comes from the kit's generator for its width} -body {
    set drawn {}
    foreach device [placed [script_of [pair_sample] pair_generators $pair]] {
        lassign $device name generator parameters
        if {[string match R* $name]} {
            lappend drawn $name [string range $generator 22 end] $parameters
        }
    }
    set drawn
} -result {RS1_0 res_high_po_1p41 {w 1.41 l 10 m 1 nx 1 guard 1} RS2_0 res_high_po_1p41 {w 1.41 l 10 m 1 nx 1 guard 1} RC_0 res_high_po_0p69 {w 0.69 l 4 m 1 nx 1 guard 1} RC_1 res_high_po_0p69 {w 0.69 l 4 m 1 nx 1 guard 1}}

test layout-pair-2 {a mirrored resistor sits at its twin's mirror place, flipped} -body {
    set devices [placed [script_of [pair_sample] pair_mirror $pair]]
    lassign [lsearch -inline -index 0 $devices RS1_0] - - - x y orient
    lassign [lsearch -inline -index 0 $devices RS2_0] - - - twin_x twin_y twin_orient
    list [expr {$x < 0 && $twin_x == -$x && $twin_y == $y}] $orient $twin_orient
} -result {1 N h}

test layout-pair-3 {resistor rows lie below the n-well and inside the substrate guard ring} -body {
    set path [write_record pair_rows [pair_sample]]
    set plan [lusna::layout::plan $pair [lusna::layout::devices_of $path $pair]]
    set well [lindex [lsearch -inline -index 0 [dict get $plan shapes] nwell] 2]
    set ring [expr {[lindex [dict get $plan p_ring] 1] + [lusna::layout::rule ring] / 2.0}]
    set outside {}
    set count 0
    foreach device [dict get $plan devices] {
        lassign $device name model sizes x y
        if {[string match res_high_po_* $model]} {
            incr count
            set half [expr {[dict get $sizes l] / 2.0 + 2.91}]
            if {$y + $half >= $well || $y - $half <= $ring} {
                lappend outside $name
            }
        }
    }
    list $count $outside
} -result {4 {}}

test layout-pair-4 {the single capacitor sits left of the channel, every unit drawn} -body {
    set units 0
    set sides {}
    foreach device [placed [script_of [pair_sample] pair_single $pair]] {
        lassign $device name model parameters x
        if {[string match CO_* $name]} {
            incr units [expr {[dict get $parameters nx] * [dict get $parameters ny]}]
            lappend sides [expr {$x < 0 ? "left" : "right"}]
        }
    }
    list $units [lsort -unique $sides]
} -result {2 left}

test layout-pair-5 {a single capacitor on a right-hand net is drawn right of the channel} -body {
    set path [pair_variant cap_right {
        set topology [dict get $cell topology]
        lset topology [expr {[lsearch -exact $topology CO] + 2}] {OUTP VSS}
        dict set cell topology $topology
    }]
    set cell [lusna::cell::load $path]
    set sides {}
    foreach device [placed [script_of [pair_sample] cap_right $cell]] {
        lassign $device name model parameters x
        if {[string match CO_* $name]} {
            lappend sides [expr {$x < 0 ? "left" : "right"}]
        }
    }
    lsort -unique $sides
} -result right

test layout-pair-6 {the test cell's ports are labelled in order, VSS on the guard ring} -body {
    set ports {}
    foreach {- name index layer} [regexp -all -inline -line \
            {^\s+cell_port (\S+) (\d+) (\S+)} [script_of [pair_sample] pair_ports $pair]] {
        lappend ports $name $index $layer
    }
    set ports
} -result {VDDA 1 metal3 VSS 2 metal1 INP 3 metal3 INN 4 metal3 IREF 5 metal3 OUTP 6 metal3 OUTN 7 metal3 OC 8 metal3}

test layout-pair-7 {the test cell's script names its own cell} -body {
    set text [script_of [pair_sample] pair_name $pair]
    list [regexp -line {^proc draw_lusna_pair \{\} \{$} $text] [regexp -line {^cell_run draw_lusna_pair lusna_pair$} $text]
} -result {1 1}

test layout-pair-magic {Magic draws the test cell with the kit's resistor and capacitor cells} -body {
    set out [file join $work pair_magic]
    lusna::command::layout [file join $cases pair.record] --cell [file join $cases lusna_pair.cell] --out $out
    set used {}
    foreach {- cell name} [regexp -all -inline -line {^use (\S+)\s+(\S+)} \
            [lusna::files::slurp [file join $out lusna_pair.mag]]] {
        if {[regexp {^sky130_fd_pr__(res_high_po_\dp\d+|cap_mim_m3_1)_} $cell -> model]} {
            lappend used $name $model
        }
    }
    list [file exists [file join $out lusna_pair.gds]] [lsort -stride 2 $used]
} -result {1 {CO_0 cap_mim_m3_1 RC_0 res_high_po_0p69 RC_1 res_high_po_0p69 RS1_0 res_high_po_1p41 RS2_0 res_high_po_1p41}}

test layout-resistor-1 {a resistor width the kit has no generator for fails naming the widths} -body {
    set record [pair_resized RS1 w 1]
    dict set record pair sizes RS2 w 1
    lusna::layout::devices_of [write_record odd_width $record] $pair
} -returnCodes error -match glob -result {*odd_width.record: pair sizes RS1 w is 1, not one of the kit's res_high_po widths (0.35, 0.69, 1.41, 2.85, 5.73)}

test layout-resistor-2 {a resistor at the generator's own least length fails, since its body is too short} -body {
    lusna::layout::devices_of [write_record short_resistor [pair_resized RC l 0.5]] $pair
} -returnCodes error -match glob -result {*short_resistor.record: pair sizes RC l is 0.5, outside 0.51 to 100}

test layout-resistor-3 {a mirrored resistor of another length than its twin fails naming both} -body {
    lusna::layout::devices_of [write_record uneven_resistor [pair_resized RS2 l 12]] $pair
} -returnCodes error -match glob -result {*uneven_resistor.record: RS2 l differs from RS1;*}

test layout-resistor-4 {a record without the cell's block fails naming it} -body {
    lusna::layout::devices_of [file join $cases opamp.record] $pair
} -returnCodes error -match glob -result {*opamp.record: sizing record has no 'pair sizes'}

test layout-cell-1 {a missing cell file fails naming it, before anything is written} -body {
    set out [file join $work no_cell out]
    set status [catch {lusna::command::layout [file join $cases pair.record] --cell nosuch --out $out} message]
    list $status [string match {*lib/lusna/cells/nosuch.cell: no cell description} $message] [file exists $out]
} -result {1 1 0}

test layout-cell-2 {a garbled cell file fails naming it and keeps the last good script} -body {
    set out [file join $work garbled out]
    lusna::files::write [file join $out lusna_pair.tcl] "last good\n"
    set path [file join $work garbled lusna_pair.cell]
    lusna::files::write $path "name lusna_pair\nports \{VDDA \{pin iopin"
    set status [catch {lusna::command::layout [file join $cases pair.record] --cell $path --out $out} message]
    list $status [string match {*garbled/lusna_pair.cell: not a cell description*} $message] \
        [lusna::files::slurp [file join $out lusna_pair.tcl]] [glob -tails -directory $out *]
} -result [list 1 1 "last good\n" lusna_pair.tcl]

test layout-cell-3 {a right-hand device that is not the mirror image of its twin fails} -body {
    set path [pair_variant crossed {
        set topology [dict get $cell topology]
        lset topology [expr {[lsearch -exact $topology M2] + 2}] {OUTP INN IREF VDDA}
        dict set cell topology $topology
    }]
    lusna::cell::load $path
} -returnCodes error -match glob -result {*crossed/lusna_pair.cell: key 'layout floorplan p': M2 is not the mirror image of M1 (pfet_01v8 {OUTP INN TAIL VDDA})}

test layout-cell-4 {a net without a trunk on its side fails naming net and device} -body {
    set path [pair_variant no_tail {
        dict set cell layout channel [dict remove [dict get $cell layout channel] TAIL]
    }]
    lusna::cell::load $path
} -returnCodes error -match glob -result {*no_tail/lusna_pair.cell: key 'layout channel': net TAIL of M1 has no trunk on its side}

test layout-cell-5 {a single capacitor between a left-only and a right-only net is drawn on its first net's side} -body {
    set path [pair_variant cap_across {
        set topology [dict get $cell topology]
        lset topology [expr {[lsearch -exact $topology CO] + 2}] {OUTN OUTP}
        dict set cell topology $topology
    }]
    set cell [lusna::cell::load $path]
    list [lusna::cell::capacitor_side [dict get $cell layout] {OUTN OUTP}] \
        [lusna::cell::capacitor_side [dict get $cell layout] {OUTP OUTN}]
} -result {L R}

test layout-cell-5b {a single capacitor on a net without a trunk fails} -body {
    set path [pair_variant cap_nowhere {
        set topology [dict get $cell topology]
        lset topology [expr {[lsearch -exact $topology CO] + 2}] {OUTP NOWHERE}
        dict set cell topology $topology
    }]
    lusna::cell::load $path
} -returnCodes error -match glob -result {*cap_nowhere/lusna_pair.cell: key 'layout channel': CO has no side with a trunk for each of OUTP, NOWHERE}

test layout-cell-6 {a resistor in a p row fails naming the region} -body {
    set path [pair_variant resistor_in_p {
        dict set cell layout floorplan p {{side {M1} {M2}} {center {MB MT RC}}}
        dict set cell layout floorplan resistors {{side {RS1} {RS2}}}
    }]
    lusna::cell::load $path
} -returnCodes error -match glob -result {*resistor_in_p/lusna_pair.cell: key 'layout floorplan p': RC (res_high_po) does not belong in this region}

test layout-cell-7 {an unknown layout key fails naming it} -body {
    lusna::cell::load [pair_variant colour {dict set cell layout colour red}]
} -returnCodes error -match glob -result {*colour/lusna_pair.cell: unknown key 'layout colour'}

test layout-cell-8 {a device placed twice fails naming it} -body {
    lusna::cell::load [pair_variant twice {
        dict set cell layout floorplan resistors {{side {RS1} {RS2}} {center {RC RS1}}}
    }]
} -returnCodes error -match glob -result {*twice/lusna_pair.cell: key 'layout floorplan': device RS1 is placed 2 times}

test layout-cell-9 {the op-amp's cell description is read from the package's cells folder} -body {
    list [dict get $opamp name] [expr {[llength [dict get $opamp topology]] / 3}] [dict get $opamp sizes]
} -result {lusna_opamp 58 {opamp sizes}}

test layout-chunks-1 {fingers split into rows add up and differ by at most one} -body {
    set device {name M7 model pfet_01v8 w 8 l 1 nf 2 m 35}
    set rows [lusna::layout::chunks $device 30]
    list [expr [join $rows +]] [expr {[tcl::mathfunc::max {*}$rows] - [tcl::mathfunc::min {*}$rows] <= 1}]
} -result {70 1}

test layout-chunks-2 {a finger wider than the row limit still gets a row of its own} -body {
    lusna::layout::chunks {name M1 model pfet_01v8 w 8 l 5 nf 3 m 1} 4
} -result {1 1 1}

test layout-command-1 {an unknown option fails with the usage} -body {
    lusna::command::layout [file join $cases opamp.record] --output x
} -returnCodes error -match glob -result {bad option '--output'*usage: lusna layout*}

test layout-magic-1 {a magic run that exits non-zero fails naming the log} -body {
    set folder [fake_magic failing {echo broken; exit 2}]
    with_fake $folder {
        lusna::command::layout [file join $cases opamp.record] --out [file join $folder out]
    }
} -returnCodes error -match glob -result {magic failed on *lusna_opamp.tcl, see *out/lusna_opamp.log}

test layout-magic-2 {a Tcl error inside the script fails the command} -body {
    set folder [fake_magic tcl_error {echo 'lusna layout error: invalid command name "paint"'; exit 0}]
    with_fake $folder {
        lusna::command::layout [file join $cases opamp.record] --out [file join $folder out]
    }
} -returnCodes error -match glob -result {magic stopped with a Tcl error in *, see *out/lusna_opamp.log}

test layout-magic-3 {a run that writes no GDS fails the command} -body {
    set folder [fake_magic silent {exit 0}]
    with_fake $folder {
        lusna::command::layout [file join $cases opamp.record] --out [file join $folder out]
    }
} -returnCodes error -match glob -result {magic wrote no *out/lusna_opamp.gds, see *out/lusna_opamp.log}

test layout-magic-4 {a GDS left from an earlier run does not count} -body {
    set folder [fake_magic stale {exit 0}]
    lusna::files::write [file join $folder out lusna_opamp.gds] old
    lusna::files::write [file join $folder out lusna_opamp.mag] old
    with_fake $folder {
        lusna::command::layout [file join $cases opamp.record] --out [file join $folder out]
    }
} -returnCodes error -match glob -result {magic wrote no *lusna_opamp.gds*}

test layout-magic-5 {a run that writes both files passes} -body {
    set folder [fake_magic writing {touch lusna_opamp.mag lusna_opamp.gds; exit 0}]
    with_fake $folder {
        lusna::command::layout [file join $cases opamp.record] --out [file join $folder out]
    }
    file exists [file join $folder out lusna_opamp.gds]
} -result 1

test layout-magic-7 {a magic run past its time limit fails the command} -body {
    set folder [fake_magic slow {sleep 5; touch lusna_opamp.mag lusna_opamp.gds}]
    set path [file join $folder out lusna_opamp.tcl]
    lusna::files::write $path ""
    with_fake $folder {
        lusna::layout::run_magic $path [file join $folder out] 1
    }
} -returnCodes error -match glob -result {magic did not finish *lusna_opamp.tcl within 1 s, see *}

test layout-magic-8 {a kit without Magic's startup file fails naming it} -body {
    set folder [fake_magic nokit {exit 0}]
    file delete [file join $folder pdk sky130A libs.tech magic sky130A.magicrc]
    with_fake $folder {
        lusna::command::layout [file join $cases opamp.record] --out [file join $folder out]
    }
} -returnCodes error -match glob -result {*nokit/pdk/sky130A/libs.tech/magic/sky130A.magicrc: no Magic startup file for sky130A}

test layout-magic-6 {a missing magic fails the command} -body {
    set folder [fake_magic absent {exit 0}]
    file delete [file join $folder bin magic]
    set saved $env(PATH)
    set env(PATH) [file join $folder bin]
    array unset ::auto_execs
    set status [catch {with_fake $folder {
        lusna::command::layout [file join $cases opamp.record] --out [file join $folder out]
    }} message]
    set env(PATH) $saved
    array unset ::auto_execs
    list $status $message
} -result {1 {magic is not on PATH}}

set twin [lusna::cell::load [file join $cases lusna_twin.cell]]
set wrap [lusna::cell::load [file join $cases lusna_wrap.cell]]

proc composed_sample {} {
    global cases
    return [lusna::record::load [file join $cases composed.record]]
}

proc named {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# a composed test cell changed by a script, written to a folder of its own beside the test pair and wrap
proc composed_variant {name folder change} {
    global cases work
    set text [lusna::files::slurp [file join $cases $name.cell]]
    set path [file join $work $folder $name.cell]
    lusna::files::write $path [apply [list cell "$change\nreturn \$cell"] $text]
    file copy -force [file join $cases lusna_pair.cell] [file join $work $folder]
    if {$name ne "lusna_wrap"} {
        file copy -force [file join $cases lusna_wrap.cell] [file join $work $folder]
    }
    return $path
}

test layout-compose-1 {an instance's devices are named INSTANCE+NAME, its inner nets INSTANCE_NET, its ports as the map says} -body {
    set flat {}
    foreach device [lusna::cell::flatten $wrap] {
        lappend flat [dict get $device name] [dict get $device terminals] [dict get $device source]
    }
    set flat
} -result {CN {OUTN VSS} {wrap sizes CN} CP {OUTP VSS} {wrap sizes CP} AMB {IREF IREF VDDA VDDA} {pair sizes MB} AMT {A_TAIL IREF VDDA VDDA} {pair sizes MT} AM1 {OUTN INP A_TAIL VDDA} {pair sizes M1} AM2 {OUTP INN A_TAIL VDDA} {pair sizes M2} ARS1 {OUTN CM VSS} {pair sizes RS1} ARS2 {OUTP CM VSS} {pair sizes RS2} ARC {CM VSS VSS} {pair sizes RC} ACO {CM VSS} {pair sizes CO}}

test layout-compose-2 {each device is sized by the record's block of its own cell} -body {
    set record [composed_sample]
    dict set record pair sizes MT m 6
    set devices [lusna::layout::devices_of [write_record composed_sizes $record] $wrap]
    list [dict get [named $devices AMT] m] [dict get [named $devices CN] w] [llength $devices]
} -result {6 6 10}

test layout-compose-3 {a record without the block of an instance's cell fails naming the block} -body {
    set record [composed_sample]
    dict unset record pair
    lusna::layout::devices_of [write_record composed_no_pair $record] $wrap
} -returnCodes error -match glob -result {*composed_no_pair.record: sizing record has no 'pair sizes'}

test layout-compose-4 {a missing size of an instance's device names the block and the instance} -body {
    set record [composed_sample]
    dict unset record pair sizes RC
    lusna::layout::devices_of [write_record composed_no_rc $record] $wrap
} -returnCodes error -match glob -result {*composed_no_rc.record: sizing record has no size for RC in 'pair sizes' (instance A)}

test layout-compose-5 {a bad size of an instance's device names its entry in the record} -body {
    set record [composed_sample]
    dict set record pair sizes M1 w 0.3
    dict set record pair sizes M2 w 0.3
    lusna::layout::devices_of [write_record composed_narrow $record] $twin
} -returnCodes error -match glob -result {*composed_narrow.record: pair sizes M1 w is 0.3, outside 0.42 to 25}

test layout-compose-6 {an instance drawn on its own brings its rows, pairs and channel under the cell's names} -body {
    set layout [lusna::cell::layout_of $wrap]
    list [dict get $layout floorplan] [dict get $layout pairs] [dict get $layout channel] [dict get $layout wide]
} -result {{edge {} p {{side AM1 AM2} {center {AMB AMT}}} n {} resistors {{side ARS1 ARS2} {center ARC}} capacitors {{single ACO} {side CN CP}}} {INP INN OUTN OUTP} {A_TAIL 0.6 IREF 0.6 CM 0.6 INP 0.6 OUTN 0.6 VSS 2.0 VDDA 2.0} {VDDA VSS}}

test layout-compose-7 {a mirrored pair: each row of the left instance whole on the left, the right one's devices as its mirror image} -body {
    dict get [lusna::cell::layout_of $twin] floorplan
} -result {edge {} p {{side {LM1 LM2} {RM1 RM2}} {side {LMB LMT} {RMB RMT}}} n {} resistors {{side {LRS1 LRS2} {RRS1 RRS2}} {side LRC RRC}} capacitors {{side LCO RCO} {side CL CR}}}

test layout-compose-8 {a mirrored pair pairs inner nets by name and ports by their maps; the channel holds both halves of the left one} -body {
    set layout [lusna::cell::layout_of $twin]
    list [dict get $layout pairs] [dict get $layout channel]
} -result {{OCL OCR L_TAIL R_TAIL OPL OPR ONL ONR} {OCL 0.6 IREF 0.6 L_TAIL 0.6 INP 0.6 INN 0.6 ONL 0.6 OPL 0.6 VSS 2.0 VDDA 2.0}}

test layout-compose-9 {the wider of the cell's and an instance's trunk for one net is kept, in either order} -body {
    set wider [lusna::cell::load [composed_variant lusna_twin wider_own {dict set cell layout channel {OCL 1.2 IREF 0.6}}]]
    set narrower [lusna::cell::load [composed_variant lusna_twin narrower_own {dict set cell layout channel {OCL 0.4 IREF 0.6}}]]
    list [dict get [lusna::cell::layout_of $wider] channel OCL] [dict get [lusna::cell::layout_of $narrower] channel OCL]
} -result {1.2 0.6}

test layout-compose-10 {the right instance's devices sit at the mirror places of the left one's, flipped} -body {
    set devices [placed [script_of [composed_sample] twin_mirror $twin]]
    set count 0
    set wrong {}
    foreach device [lsearch -all -inline -index 0 -glob $devices L*] {
        lassign $device name model parameters x y orient
        set other [lsearch -inline -index 0 $devices R[string range $name 1 end]]
        incr count
        if {$other eq "" || [lindex $other 3] != -$x || [lindex $other 4] != $y
                || [lindex $other 2] ne $parameters || [lindex $other 5] eq $orient} {
            lappend wrong $name
        }
    }
    list $count $wrong
} -result {9 {}}

test layout-compose-11 {a cell of instances only has no topology of its own} -body {
    set path [composed_variant lusna_wrap instances_only {
        dict set cell topology {}
        dict set cell schematic placement {A {0 middle}}
        dict set cell layout floorplan capacitors {{rows A capacitors}}
        dict set cell ports [dict remove [dict get $cell ports] OUTP OUTN]
    }]
    set cell [lusna::cell::load $path]
    list [llength [lusna::cell::flatten $cell]] [llength [lusna::layout::devices_of [file join $cases composed.record] $cell]]
} -result {8 8}

test layout-compose-12 {a rows entry naming no instance fails} -body {
    lusna::cell::load [composed_variant lusna_twin rows_unknown {dict set cell layout floorplan p {{rows Q p R}}}]
} -returnCodes error -match glob -result {*rows_unknown/lusna_twin.cell: key 'layout floorplan p': 'rows Q p R': Q is not an instance}

test layout-compose-13 {a rows entry naming no region fails} -body {
    lusna::cell::load [composed_variant lusna_twin rows_region {dict set cell layout floorplan p {{rows L top R}}}]
} -returnCodes error -match glob -result {*rows_region/lusna_twin.cell: key 'layout floorplan p': 'rows L top R': 'top' is not one of edge p n resistors capacitors}

test layout-compose-14 {a rows entry without its region fails} -body {
    lusna::cell::load [composed_variant lusna_twin rows_short {dict set cell layout floorplan p {{rows L}}}]
} -returnCodes error -match glob -result {*rows_short/lusna_twin.cell: key 'layout floorplan p': 'rows L' needs an instance, one of its regions and, to mirror it, a second instance}

test layout-compose-15 {a mirrored pair of instances of two cells fails} -body {
    set path [composed_variant lusna_twin two_cells {dict set cell instances R cell lusna_other}]
    lusna::files::write [file join [file dirname $path] lusna_other.cell] \
        [string map {"name lusna_pair" "name lusna_other"} [lusna::files::slurp [file join $cases lusna_pair.cell]]]
    lusna::cell::load $path
} -returnCodes error -match glob -result {*two_cells/lusna_twin.cell: key 'layout floorplan p': 'rows L p R': L and R are not two instances of one cell}

test layout-compose-16 {an instance mirrored onto itself fails} -body {
    lusna::cell::load [composed_variant lusna_twin self_mirror {dict set cell layout floorplan p {{rows L p L}}}]
} -returnCodes error -match glob -result {*self_mirror/lusna_twin.cell: key 'layout floorplan p': 'rows L p L': L and L are not two instances of one cell}

test layout-compose-17 {an instance drawn both mirrored and on its own fails naming both entries} -body {
    lusna::cell::load [composed_variant lusna_twin two_ways {dict set cell layout floorplan resistors {{rows L resistors}}}]
} -returnCodes error -match glob -result {*two_ways/lusna_twin.cell: key 'layout floorplan resistors': 'rows L resistors' draws L otherwise than 'rows L p R'}

test layout-compose-18 {an instance whose well net maps elsewhere fails} -body {
    lusna::cell::load [composed_variant lusna_twin well_moved {dict set cell instances L nets {VDDA VPWR OUTP OPL OUTN ONL OC OCL}}]
} -returnCodes error -match glob -result {*well_moved/lusna_twin.cell: key 'instances L': the well net of lusna_pair becomes VPWR, not the cell's VDDA}

test layout-compose-19 {an instance's substrate net must be the cell's} -body {
    lusna::cell::load [composed_variant lusna_twin substrate_moved {dict set cell instances R nets {VSS GND OUTP OPR OUTN ONR OC OCR}}]
} -returnCodes error -match glob -result {*substrate_moved/lusna_twin.cell: key 'instances R': the substrate net of lusna_pair becomes GND, not the cell's VSS}

test layout-compose-20 {a net that the cell and an instance pair with two others fails} -body {
    lusna::cell::load [composed_variant lusna_twin crossed_pairs {dict set cell layout pairs {OCL OCR ONL ONX}}]
} -returnCodes error -match glob -result {*crossed_pairs/lusna_twin.cell: key 'layout pairs': ONL is paired with ONX, and an instance pairs it with ONR}

test layout-compose-21 {a channel entry that an instance's pair makes right-hand fails} -body {
    lusna::cell::load [composed_variant lusna_twin right_channel {
        dict set cell layout pairs {}
        dict set cell layout channel {OCR 0.6}
    }]
} -returnCodes error -match glob -result {*right_channel/lusna_twin.cell: key 'layout channel': OCR is a right-hand name once the instances' pairs are added; the channel lists the left half}

test layout-compose-22 {an instance's region that no rows entry draws leaves its devices without a place} -body {
    lusna::cell::load [composed_variant lusna_twin no_resistors {dict set cell layout floorplan resistors {}}]
} -returnCodes error -match glob -result {*no_resistors/lusna_twin.cell: key 'layout floorplan': device LRS1 has no place}

test layout-compose-23 {an instance's rows drawn in a region they do not belong to fail} -body {
    lusna::cell::load [composed_variant lusna_twin wrong_region {
        dict set cell layout floorplan n {{rows L p R}}
        dict set cell layout floorplan p {{side CL CR}}
    }]
} -returnCodes error -match glob -result {*wrong_region/lusna_twin.cell: key 'layout floorplan p': CL (cap_mim_m3_1) does not belong in this region}

test layout-compose-24 {a garbled row in a composed cell's floorplan fails naming the region} -body {
    set path [composed_variant lusna_twin garbled_row {}]
    set text [lusna::files::slurp $path]
    lusna::files::write $path [string map [list "{rows L resistors R}" "{rows L \"resistors R}"] $text]
    lusna::cell::load $path
} -returnCodes error -match glob -result {*garbled_row/lusna_twin.cell: key 'layout floorplan resistors': 'rows L "resistors R' is not a row}

test layout-compose-25 {a cell whose one instance has its ports and rows is drawn exactly as that instance's cell} -body {
    set path [composed_variant lusna_wrap solo {
        dict set cell name lusna_solo
        dict set cell ports [dict get [lusna::cell::load [file join $::cases lusna_pair.cell]] ports]
        dict set cell instances {A {cell lusna_pair nets {}}}
        dict set cell topology {}
        dict set cell schematic placement {A {0 middle}}
        dict set cell layout floorplan {edge {} p {{rows A p}} n {} resistors {{rows A resistors}} capacitors {{rows A capacitors}}}
    }]
    file rename -force $path [file join [file dirname $path] lusna_solo.cell]
    set solo [lusna::cell::load [file join [file dirname $path] lusna_solo.cell]]
    set record [file join $cases composed.record]
    set drawn [lusna::layout::script $solo [lusna::layout::devices_of $record $solo] $record]
    set alone [lusna::layout::script $pair [lusna::layout::devices_of $record $pair] $record]
    set renamed [regsub -all -line {^(\s+cell_device )A} [string map {lusna_solo lusna_pair} $drawn] {\1}]
    list [regexp -all -line {^\s+cell_device A} $drawn] [expr {$renamed eq $alone}]
} -result {9 1}

test layout-compose-magic {Magic draws the composed test cell, both instances and its own capacitors} -body {
    set out [file join $work twin_magic]
    lusna::command::layout [file join $cases composed.record] --cell [file join $cases lusna_twin.cell] --out $out
    set used {}
    foreach {- cell name} [regexp -all -inline -line {^use (\S+)\s+(\S+)} \
            [lusna::files::slurp [file join $out lusna_twin.mag]]] {
        lappend used $name
    }
    list [file exists [file join $out lusna_twin.gds]] [lsort $used]
} -result {1 {CL_0 CR_0 LCO_0 LM1_0 LM2_0 LMB_0 LMT_0 LRC_0 LRC_1 LRS1_0 LRS2_0 RCO_0 RM1_0 RM2_0 RMB_0 RMT_0 RRC_0 RRC_1 RRS1_0 RRS2_0}}

test layout-cell-bias {the bias cell's description is read from the package's cells folder} -body {
    set bias [lusna::cell::find lusna_bias]
    list [dict get $bias name] [expr {[llength [dict get $bias topology]] / 3}] [dict get $bias sizes] \
        [dict keys [dict get $bias ports]]
} -result {lusna_bias 27 {bias sizes} {VDDA VSS ITAIL IBIAS VCM}}

set outer [lusna::cell::load [file join $cases lusna_outer.cell]]

proc outer_plan {{cell ""}} {
    global cases outer
    if {$cell eq ""} {
        set cell $outer
    }
    set record [file join $cases composed.record]
    return [lusna::layout::plan $cell [lusna::layout::devices_of $record $cell]]
}

# metal2 rectangles above the n-well, the buses of the edge rows
proc edge_buses {plan} {
    set result {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq "metal2" && [lindex $shape 2] > 1.0} {
            lappend result [lrange $shape 1 end]
        }
    }
    return $result
}

test layout-nest-1 {a device two levels down is named by both instances and sized by its own cell's block} -body {
    set devices [lusna::layout::devices_of [file join $cases composed.record] $outer]
    set device [named $devices WAM1]
    list [dict get $device terminals] [dict get $device source] [dict get $device instance] [dict get $device m] [llength $devices]
} -result {{OUTN INP W_A_TAIL VDDA} {pair sizes M1} W 2 14}

test layout-nest-2 {an instance's devices come back under the names and nets of its own flattened cell} -body {
    set devices [lusna::layout::devices_of [file join $cases composed.record] $outer]
    set device [named [lusna::cell::local_devices $outer $devices W] AM1]
    list [dict get $device terminals] [dict get $device instance]
} -result {{OUTN INP A_TAIL VDDA} A}

test layout-nest-3 {the instance's merged floorplan comes in under the outer cell's names} -body {
    dict get [lusna::cell::layout_of $outer] floorplan p
} -result {{side WAM1 WAM2} {center {WAMB WAMT}}}

test layout-edge-1 {edge rows and their capacitors lie above the n-well and inside the substrate ring, the capacitors beside the rows} -body {
    set plan [outer_plan]
    set well [lindex [lsearch -inline -index 0 [dict get $plan shapes] nwell] 4]
    set ring_top [expr {[lindex [dict get $plan p_ring] 3] - [lusna::layout::rule ring] / 2.0}]
    set rows {}
    set caps {}
    foreach device [dict get $plan devices] {
        lassign $device name model sizes x y
        if {[string match MS* $name]} {
            lappend rows [expr {abs($x) + [dict get $sizes nf] * 0.44 / 2.0}] $y
        } elseif {[string match CS* $name]} {
            lappend caps [expr {abs($x) - [dict get $sizes w] / 2.0}] $y
        }
    }
    set reach [tcl::mathfunc::max {*}[lmap {x y} $rows {set x}]]
    set wrong {}
    foreach {x y} [concat $rows $caps] {
        if {$y <= $well || $y >= $ring_top} {
            lappend wrong $x $y
        }
    }
    foreach {x y} $caps {
        if {$x <= $reach} {
            lappend wrong $x
        }
    }
    list [llength $rows] [llength $caps] $wrong
} -result {4 8 {}}

test layout-edge-2 {a cross row: the crossing nets' buses lie on two neighbouring levels with mirror spans, the others mirror exactly} -body {
    set buses [edge_buses [outer_plan]]
    set ys [lsort -real -unique [lmap bus $buses {lindex $bus 1}]]
    set mirrored {}
    set crossing {}
    foreach y $ys {
        set level [lsearch -all -inline -real -index 1 $buses $y]
        if {[llength $level] == 2} {
            lassign [lsort -real -index 0 $level] left right
            lappend mirrored [expr {abs([lindex $left 0] + [lindex $right 2]) < 1e-9 && abs([lindex $left 2] + [lindex $right 0]) < 1e-9}]
        } else {
            lappend crossing [lindex $level 0]
        }
    }
    lassign $crossing lower upper
    list $mirrored [llength $crossing] [expr {abs([lindex $lower 0] + [lindex $upper 2]) < 1e-9 && abs([lindex $lower 2] + [lindex $upper 0]) < 1e-9}] \
        [expr {[lindex $upper 1] - [lindex $lower 1] < 1.0}]
} -result {{1 1} 2 1 1}

test layout-edge-3 {a one-sided port of the edge enters at the top edge; a port on both sides keeps its place} -body {
    set plan [outer_plan]
    set highest -Inf
    foreach device [dict get $plan devices] {
        set highest [expr {max($highest, [lindex $device 4])}]
    }
    set top [expr {[lindex [dict get $plan p_ring] 3] - [lusna::layout::rule ring] / 2.0 - 1.5}]
    set ports {}
    foreach port [dict get $plan ports] {
        lassign $port name layer x1 y1 x2 y2
        if {$name in {INP INN OUTP OUTN CLK IREF}} {
            lappend ports $name [expr {abs($y2 - $top) < 1e-9}]
        }
    }
    set ports
} -result {INP 1 INN 1 IREF 0 OUTP 1 OUTN 1 CLK 0}

test layout-edge-4 {a cell with an empty edge keeps its substrate ring top just above the n-well} -body {
    lindex [dict get [outer_plan $::twin] p_ring] 3
} -result 2.8

test layout-edge-5 {a p device in the edge fails naming the region} -body {
    lusna::cell::load [composed_variant lusna_outer pfet_edge {
        dict set cell topology [string map {"MS1 nfet_01v8" "MS1 pfet_01v8" "MS2 nfet_01v8" "MS2 pfet_01v8"} [dict get $cell topology]]
    }]
} -returnCodes error -match glob -result {*pfet_edge/lusna_outer.cell: key 'layout floorplan edge': MS1 (pfet_01v8) does not belong in this region}

test layout-edge-6 {a resistor string in the edge fails naming the row kinds} -body {
    lusna::cell::load [composed_variant lusna_outer string_edge {
        dict set cell layout floorplan edge {{string {MS1 MS2}} {side CS1 CS2}}
    }]
} -returnCodes error -match glob -result {*string_edge/lusna_outer.cell: key 'layout floorplan edge': 'string {MS1 MS2}' is not a row of side, center, quad, cross, single}

test layout-edge-7 {a floorplan without its edge fails naming the key} -body {
    lusna::cell::load [composed_variant lusna_outer no_edge {
        dict set cell layout floorplan [dict remove [dict get $cell layout floorplan] edge]
    }]
} -returnCodes error -match glob -result {*no_edge/lusna_outer.cell: key 'layout floorplan edge' is missing}

test layout-edge-8 {a garbled edge fails naming the key} -body {
    set path [composed_variant lusna_outer garbled_edge {}]
    set text [lusna::files::slurp $path]
    lusna::files::write $path [string map [list "{cross {MS1} {MS2}}" "{cross \"{MS1} {MS2}}"] $text]
    lusna::cell::load $path
} -returnCodes error -match glob -result {*garbled_edge/lusna_outer.cell: key 'layout floorplan edge': *}

test layout-edge-9 {a capacitor and a switch in one side row of the edge fail} -body {
    lusna::cell::load [composed_variant lusna_outer mixed_edge {
        dict set cell layout floorplan edge {{side {CS1 MS1} {CS2 MS2}}}
    }]
} -returnCodes error -match glob -result {*mixed_edge/lusna_outer.cell: key 'layout floorplan edge': '*' needs one capacitor on each side}

test layout-cross-1 {a cross row whose right device is not the mirror image fails} -body {
    lusna::cell::load [composed_variant lusna_outer cross_image {
        dict set cell topology [string map {"MS2 nfet_01v8    {SN CLK OUTN VSS}" "MS2 nfet_01v8    {SN CLK OUTP VSS}"} [dict get $cell topology]]
    }]
} -returnCodes error -match glob -result {*cross_image/lusna_outer.cell: key 'layout floorplan edge': MS2 is not the mirror image of MS1 (nfet_01v8 {SN CLK OUTN VSS})}

test layout-cross-2 {cross twins of unequal finger counts fail, in either order} -body {
    set record [composed_sample]
    dict set record outer sizes MS2 nf 6
    set first [catch {lusna::layout::devices_of [write_record cross_right $record] $outer} right]
    dict set record outer sizes MS2 nf 4
    dict set record outer sizes MS1 nf 6
    set second [catch {lusna::layout::devices_of [write_record cross_left $record] $outer} left]
    list $first [string match {*cross_right.record: MS2 nf differs from MS1;*} $right] \
        $second [string match {*cross_left.record: MS2 nf differs from MS1;*} $left]
} -result {1 1 1 1}

test layout-cross-3 {a cross row's net without a trunk on either side fails} -body {
    lusna::cell::load [composed_variant lusna_outer cross_nowhere {
        dict set cell layout channel {CLK 0.6}
    }]
} -returnCodes error -match glob -result {*cross_nowhere/lusna_outer.cell: key 'layout channel': net SP of MS1 has no trunk on its side}

test layout-substrate-1 {a substrate port that only taps the ring passes; any other port on no device fails} -body {
    set coupling [lusna::cell::find lusna_coupling]
    set path [composed_variant lusna_outer idle_port {
        dict set cell ports EXTRA {pin iopin direction inout symbol {120 60 80 60}}
        dict set cell layout channel {SP 0.6 CLK 0.6 EXTRA 0.6}
    }]
    set status [catch {lusna::cell::load $path} message]
    list [dict get $coupling layout substrate] [expr {"VSS" in [lusna::cell::inner_nets $coupling]}] $status \
        [string match {*idle_port/lusna_outer.cell: key 'ports': port EXTRA is not a terminal of any device} $message]
} -result {VSS 0 1 1}

test layout-edge-magic {Magic draws the nested test cell with its edge row and capacitors} -body {
    set out [file join $work outer_magic]
    lusna::command::layout [file join $cases composed.record] --cell [file join $cases lusna_outer.cell] --out $out
    set used {}
    foreach {- cell name} [regexp -all -inline -line {^use (\S+)\s+(\S+)} \
            [lusna::files::slurp [file join $out lusna_outer.mag]]] {
        lappend used $name
    }
    list [file exists [file join $out lusna_outer.gds]] [lsort $used]
} -result {1 {CS1_0 CS1_1 CS2_0 CS2_1 MS1_0 MS2_0 WACO_0 WAM1_0 WAM2_0 WAMB_0 WAMT_0 WARC_0 WARC_1 WARS1_0 WARS2_0 WCN_0 WCP_0}}

cleanupTests
