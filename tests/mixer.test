package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lusna

set cases [file join $root tests cases]
set work [file join $root build tests mixer]
file delete -force $work
file mkdir $work

set spec [lusna::spec::load [file join $cases good.spec]]
set cell [lusna::cell::find lusna_mixer433]

# the switch rows of the tt table, as corner tt
file mkdir [file join $work devices tt]
file copy -force [file join $cases devices_switch.tbl] [file join $work devices tt nfet_01v8.tbl]
set tables [dict create tt [dict create nfet_01v8 [lusna::devices::load [file join $work devices] tt nfet_01v8]]]

# the case record's switch, with the mixer block the sizing makes from it
proc sized_record {} {
    global cases spec cell tables
    set record [lusna::record::load [file join $cases mixer.record]]
    dict set record mixer [lusna::size::mixer $spec $tables [dict get $record quad switch] $cell]
    return $record
}

# the xschem netlist of the sized mixer, drawn once
proc sized_netlist {} {
    global work
    set netlist [file join $work xschem lusna_mixer433.spice]
    if {![file exists $netlist]} {
        set path [file join $work sized.record]
        lusna::record::save $path [sized_record]
        lusna::command::schematic $path --cell lusna_mixer433 --out [file join $work xschem] \
            --netlist [file join $work xschem]
    }
    return $netlist
}

# a stand-in for ngspice that runs the given shell lines
proc fake_ngspice {name body} {
    global work
    set folder [file join $work $name bin]
    set path [lusna::files::write [file join $folder ngspice] "#!/bin/sh\n$body\n"]
    file attributes $path -permissions 0755
    return $folder
}

proc with_path {folder script} {
    global env
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
    array unset ::auto_execs
    set status [catch {uplevel 1 $script} result]
    set env(PATH) $saved
    array unset ::auto_execs
    return -code $status $result
}

test mixer-size {the mixer's switches are the quad's and its filter input is sized by value} -body {
    set record [sized_record]
    set sizes [dict get $record mixer sizes]
    set switch [dict get $record quad switch]
    list [dict keys $sizes] [lmap name {M1 M2 M3 M4} {expr {[dict get $sizes $name] eq $switch}}] \
        [lmap name {RB1 CB1 RB2 CB2} {dict keys [dict get $sizes $name]}]
} -result {{M1 M2 M3 M4 RB1 CB1 RB2 CB2} {1 1 1 1} {value value value value}}

test mixer-input {the input at the desired tone is the sizing's figure within 10 %} -body {
    set result [lusna::benches::mixer_input $spec [sized_record] [sized_netlist] [file join $work input]]
    dict with result {}
    puts "mixer input: $zin_ohm ohm at $phase_deg deg with $voltage_mv mV across the port,\
        against $expected_ohm ohm of the $expected_from; ngspice took $seconds s"
    expr {abs($zin_ohm - $expected_ohm) <= 0.1 * $expected_ohm}
} -result 1

test mixer-input-netlist {a missing netlist fails naming it} -body {
    lusna::benches::mixer_input $spec [sized_record] [file join $work absent.spice] [file join $work absent]
} -returnCodes error -match glob -result {*absent.spice: no schematic netlist of lusna_mixer433}

test mixer-input-ngspice {a netlist ngspice can't read fails the run} -body {
    set netlist [lusna::files::write [file join $work short.spice] ".subckt lusna_mixer433 RFP RFN\nR1 RFP RFN 1\n.ends\n"]
    lusna::benches::mixer_input $spec [sized_record] $netlist [file join $work short]
} -returnCodes error -match glob -result {*short/mixer_input.sp: ngspice failed, see *short/mixer_input.log}

test mixer-input-no-ngspice {without ngspice the run fails} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $work empty]
    array unset ::auto_execs
} -body {
    lusna::benches::mixer_input $spec [sized_record] [sized_netlist] [file join $work none]
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -match glob -result {ngspice is not on PATH*}

test mixer-input-error-line {an error ngspice reports fails the run though it exits cleanly} -body {
    set folder [fake_ngspice error_line {echo "Error: no such vector idc"; exit 0}]
    with_path $folder {
        lusna::benches::mixer_input $spec [sized_record] [sized_netlist] [file join $work error_line]
    }
} -returnCodes error -match glob -result {*mixer_input.sp: ngspice reported 'Error: no such vector idc', see *}

test mixer-input-unparsed {a figure that is not a number fails naming it} -body {
    set folder [fake_ngspice unparsed {
echo "mixer vdc = 1.0e-12"
echo "mixer vds = 5.0e-9"
echo "mixer idc = 1.2.3"
echo "mixer ids = 1.0e-11"}]
    with_path $folder {
        lusna::benches::mixer_input $spec [sized_record] [sized_netlist] [file join $work unparsed]
    }
} -returnCodes error -match glob -result {*unparsed/mixer_input.log: no figure idc}

test mixer-input-missing {a figure ngspice did not print fails naming it} -body {
    set folder [fake_ngspice missing {
echo "mixer vdc = 1.0e-12"
echo "mixer vds = 5.0e-9"
echo "mixer idc = 1.0e-12"}]
    with_path $folder {
        lusna::benches::mixer_input $spec [sized_record] [sized_netlist] [file join $work missing]
    }
} -returnCodes error -match glob -result {*missing/mixer_input.log: no figure ids}

test mixer-input-figures {the integrals give the impedance and its phase} -body {
    # 20 mV in sine phase and 40 uA leading by 45 deg: 500 ohm at -45 deg
    set half 250e-9
    set folder [fake_ngspice figures [format {
echo "mixer vdc = 0"
echo "mixer vds = %g"
echo "mixer idc = %g"
echo "mixer ids = %g"} [expr {20e-3 * $half}] [expr {40e-6 * $half / sqrt(2)}] [expr {40e-6 * $half / sqrt(2)}]]]
    set result [with_path $folder {
        lusna::benches::mixer_input $spec [sized_record] [sized_netlist] [file join $work figures]
    }]
    list [dict get $result zin_ohm] [dict get $result phase_deg] [dict get $result voltage_mv]
} -result {500.0 -45.0 20.000}

test mixer-input-no-current {a current without the tone fails} -body {
    set folder [fake_ngspice no_current {
echo "mixer vdc = 0"
echo "mixer vds = 5.0e-9"
echo "mixer idc = 0"
echo "mixer ids = 0"}]
    with_path $folder {
        lusna::benches::mixer_input $spec [sized_record] [sized_netlist] [file join $work no_current]
    }
} -returnCodes error -match glob -result {*no_current/mixer_input.log: no tone in the voltage or the current}

test mixer-input-window {a tone just off the 2 MHz grid has no whole number of periods in the window} -body {
    lusna::benches::mixer_input [dict replace $spec desired_frequency 434.001] [sized_record] [sized_netlist] [file join $work grid]
} -returnCodes error -match glob -result {*good.spec: key 'desired_frequency': 217.0005 periods in the window of 500 ns, not a whole number}

test mixer-expected-record {the sizing record's prediction is compared with, once it holds one} -body {
    set record [sized_record]
    dict unset record mixer predicted
    set before [lusna::benches::mixer_expected $spec $record]
    dict set record mixer predicted zin_ohm 430.5
    list $before [lusna::benches::mixer_expected $spec $record]
} -result {{expected_ohm 450 expected_from specification} {expected_ohm 430.5 expected_from {sizing record}}}

test mixer-expected-garbled {a prediction that is not a positive number fails naming the key} -body {
    set record [sized_record]
    dict set record mixer predicted zin_ohm 0
    set zero [catch {lusna::benches::mixer_expected $spec $record} message]
    dict set record mixer predicted zin_ohm 450ohm
    list $zero $message [catch {lusna::benches::mixer_expected $spec $record} message] $message
} -result {1 {sizing record of mixer: key 'mixer predicted zin_ohm': '0' is not a positive number} 1 {sizing record of mixer: key 'mixer predicted zin_ohm': '450ohm' is not a positive number}}

cleanupTests
