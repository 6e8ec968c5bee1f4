package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lusna

set cases [file join $root tests cases]
set work [file join $root build tests layout]
file delete -force $work
file mkdir $work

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

proc script_of {record name} {
    set path [write_record $name $record]
    return [lusna::layout::script [lusna::layout::devices_of $path] $path]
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
    lusna::layout::devices_of [write_record no_m5 $record]
} -returnCodes error -match glob -result {*no_m5.record*M5*}

test layout-record-2 {a device without a length fails naming device and key} -body {
    set record [sample]
    dict unset record opamp sizes M7 l
    lusna::layout::devices_of [write_record no_l $record]
} -returnCodes error -match glob -result {*no_l.record: opamp sizes M7 has no 'l'}

test layout-record-3 {a garbled record fails naming the file} -body {
    lusna::layout::devices_of [write_record garbled "spec notch433\nopamp \{sizes \{M1 \{w 10"]
} -returnCodes error -match glob -result {*garbled.record: not a sizing record*}

test layout-record-4 {a size that is not a number fails naming device and key} -body {
    lusna::layout::devices_of [write_record word_w [resized M3 w wide]]
} -returnCodes error -match glob -result {*word_w.record: opamp sizes M3 w is 'wide', not a number}

test layout-record-5 {a finger count that is not an integer fails} -body {
    lusna::layout::devices_of [write_record half_nf [resized M3 nf 1.5]]
} -returnCodes error -match glob -result {*half_nf.record: opamp sizes M3 nf is '1.5', not an integer}

test layout-record-6 {a size entry that is not a dict fails naming the device} -body {
    set record [sample]
    dict set record opamp sizes M4 {w 4 l}
    lusna::layout::devices_of [write_record odd_m4 $record]
} -returnCodes error -match glob -result {*odd_m4.record: opamp sizes M4 is not a dict}

test layout-limit-1 {the narrowest finger passes, one step narrower fails} -body {
    set inside [catch {lusna::layout::devices_of [write_record w_in [resized MNB w 0.42]]}]
    set outside [catch {lusna::layout::devices_of [write_record w_out [resized MNB w 0.41]]} message]
    list $inside $outside [string match {*MNB w is 0.41, outside 0.42 to 25} $message]
} -result {0 1 1}

test layout-limit-2 {an lvt pfet takes its own shortest length} -body {
    set inside [catch {lusna::layout::devices_of [write_record lvt_in [resized MD l 0.35]]}]
    set outside [catch {lusna::layout::devices_of [write_record lvt_out [resized MD l 0.34]]} message]
    list $inside $outside [string match {*MD l is 0.34, outside 0.35 to 10} $message]
} -result {0 1 1}

test layout-limit-3 {a MiM unit up to 30 um passes, one step wider fails} -body {
    set record [resized CC1 w 30]
    dict set record opamp sizes CC2 w 30
    set inside [catch {lusna::layout::devices_of [write_record cap_in $record]}]
    dict set record opamp sizes CC1 w 30.01
    dict set record opamp sizes CC2 w 30.01
    set outside [catch {lusna::layout::devices_of [write_record cap_out $record]} message]
    list $inside $outside [string match {*CC1 w is 30.01, outside 2 to 30} $message]
} -result {0 1 1}

test layout-limit-4 {a width off the 0.01 um grid fails} -body {
    lusna::layout::devices_of [write_record off_grid [resized M5 w 1.005]]
} -returnCodes error -match glob -result {*off_grid.record: opamp sizes M5 w is 1.005, off the 0.01 um grid}

test layout-mirror-1 {a right-hand device that differs from its left twin fails naming both} -body {
    lusna::layout::devices_of [write_record uneven [resized M8 m 34]]
} -returnCodes error -match glob -result {*uneven.record: M8 m differs from M7;*}

test layout-mirror-2 {the check holds in the other order too} -body {
    lusna::layout::devices_of [write_record uneven_left [resized M7 m 34]]
} -returnCodes error -match glob -result {*uneven_left.record: M8 m differs from M7;*}

test layout-mirror-3 {unequal capacitors fail} -body {
    lusna::layout::devices_of [write_record uneven_cap [resized CC2 m 5]]
} -returnCodes error -match glob -result {*uneven_cap.record: CC2 m differs from CC1;*}

test layout-mirror-4 {the two halves of the input pair must match} -body {
    lusna::layout::devices_of [write_record uneven_pair [resized M2 nf 3]]
} -returnCodes error -match glob -result {*uneven_pair.record: M2 nf differs from M1;*}

test layout-floorplan-1 {a device the floorplan does not know fails naming it} -body {
    set saved $lusna::opamp::topology
    lappend lusna::opamp::topology MX nfet_01v8 {VSS VSS VSS VSS}
    set record [sample]
    dict set record opamp sizes MX {w 1 l 1 nf 1 m 1}
    set status [catch {lusna::layout::devices_of [write_record extra $record]} message]
    set lusna::opamp::topology $saved
    list $status [string match {*extra.record: device MX has no place in the layout floorplan} $message]
} -result {1 1}

test layout-script-1 {the script draws the substrate guard ring in its own procedure} -body {
    set text [script_of [sample] ring]
    list [regexp -line {^\s+guard_ring_p( -?\d+){4}$} $text] \
        [regexp -line {^\s+guard_ring_n( -?\d+){4}$} $text]
} -result {1 1}

test layout-script-2 {the eight ports are labelled in order, VSS on the guard ring} -body {
    set ports {}
    foreach {- name index layer} [regexp -all -inline -line \
            {^\s+cell_port (\S+) (\d+) (\S+)} [script_of [sample] ports]] {
        lappend ports $name $index $layer
    }
    set ports
} -result {VDDA 1 metal3 VSS 2 metal1 INP 3 metal3 INN 4 metal3 OUTP 5 metal3 OUTN 6 metal3 VCM 7 metal3 IREF 8 metal3}

test layout-script-3 {the first line names the generator} -body {
    lindex [split [script_of [sample] stamp] \n] 0
} -match glob -result {# written by lusna layout from *stamp.record}

test layout-script-4 {every finger of every mosfet is drawn} -body {
    set record [sample]
    set fingers [dict create]
    foreach device [placed [script_of $record fingers]] {
        lassign $device name model parameters
        if {![string match *cap_mim* $model]} {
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
    set units 0
    foreach device [placed [script_of $record mim_units]] {
        lassign $device name model parameters
        if {[string match CC1_* $name]} {
            incr units [expr {[dict get $parameters nx] * [dict get $parameters ny]}]
        }
    }
    set units
} -result 7

test layout-script-6 {right-hand devices mirror the left ones about the axis} -body {
    set devices [placed [script_of [sample] mirror]]
    set wrong {}
    foreach {left right} {M7 M8 MCT1 MCT2 MC1 MC3 MC2 MC4 M3 M4 M3F M4F M5 M6 M9 M10 CC1 CC2} {
        foreach device [lsearch -all -inline -index 0 -glob $devices ${left}_*] {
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

cleanupTests
