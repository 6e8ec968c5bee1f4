package require tcltest
namespace import tcltest::*
package require lusna

set cases [file join [file dirname [file normalize [info script]]] cases]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# the small table placed as corner tt, model nfet_01v8, with one line replaced
proc small {{line 0} {text ""}} {
    set lines [split [lusna::files::slurp [file join $::cases devices_small.tbl]] \n]
    if {$line > 0} {
        set lines [lreplace $lines $line-1 $line-1 $text]
    }
    set folder [file join [temporaryDirectory] devices_small]
    lusna::files::write [file join $folder tt nfet_01v8.tbl] [join $lines \n]
    return $folder
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc rounded {point} {
    set result {}
    dict for {key value} $point {
        lappend result $key [format %.6g $value]
    }
    return $result
}

test devices-load-small "the small table loads with one block a length" -body {
    set table [lusna::devices::load [small] tt sky130_fd_pr__nfet_01v8]
    list [dict get $table model] [dict keys [dict get $table data]]
} -result {nfet_01v8 {{0.9 0.5} {0.9 1.0}}}

test devices-at-vgs-between "a vgs between two rows interpolates every column" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    rounded [lusna::devices::at $table 1 0.9 vgs 0.5]
} -result {vds 0.9 l 1 vgs 0.5 id_per_w 5.5e-07 gm_id 20 gds_id 0.15 vth 0.51 cgg_per_w 3.5e-15}

test devices-at-vgs-edges "vgs at the last row is inside, just past it is not" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    list [format %g [dict get [lusna::devices::at $table 1 0.9 vgs 1.0] id_per_w]] \
        [failure {lusna::devices::at $table 1 0.9 vgs 1.001}]
} -result {8e-06 {LUSNA {nfet_01v8 at tt, L=1, vds 0.9: vgs 1.001 is outside the table (0 to 1)}}}

test devices-at-gmid-branch "gm_id is searched on the branch that falls with vgs" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    rounded [lusna::devices::at $table 1 0.9 gm_id 21]
} -result {vds 0.9 l 1 vgs 0.48 id_per_w 4.6e-07 gm_id 21 gds_id 0.16 vth 0.508 cgg_per_w 3.4e-15}

test devices-at-gmid-order "a larger gm_id gives a smaller vgs, in both orders" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    set low [dict get [lusna::devices::at $table 1 0.9 gm_id 6] vgs]
    set high [dict get [lusna::devices::at $table 1 0.9 gm_id 24] vgs]
    list [expr {$high < $low}] [format %.4g $low] [format %.4g $high]
} -result {1 0.9333 0.42}

test devices-at-gmid-top "gm_id at the peak is inside, just above it fails" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    list [dict get [lusna::devices::at $table 1 0.9 gm_id 25] vgs] \
        [failure {lusna::devices::at $table 1 0.9 gm_id 25.01}]
} -result {0.4 {LUSNA {nfet_01v8 at tt, L=1, vds 0.9: gm_id 25.01 is outside the table (5 to 25)}}}

test devices-at-gmid-bottom "gm_id at strong inversion is inside, just below it fails" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    list [dict get [lusna::devices::at $table 1 0.9 gm_id 5] vgs] \
        [failure {lusna::devices::at $table 1 0.9 gm_id 4.99}]
} -result {1.0 {LUSNA {nfet_01v8 at tt, L=1, vds 0.9: gm_id 4.99 is outside the table (5 to 25)}}}

test devices-at-gmid-rising "a block whose gm_id rises at the top has no branch to search" -body {
    set folder [small 5 "0.9 0.5 1 1e-05 21 0.2 0.61 4e-15"]
    set table [lusna::devices::load $folder tt nfet_01v8]
    failure {lusna::devices::at $table 0.5 0.9 gm_id 21}
} -result {LUSNA {nfet_01v8 at tt, L=0.5, vds 0.9: gm_id does not fall with vgs at the top of the table}}

test devices-at-length "a length that was not swept fails naming it" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    failure {lusna::devices::at $table 0.7 0.9 vgs 0.5}
} -result {LUSNA {nfet_01v8 at tt, L=0.7: length 0.7 was not swept (lengths 0.5, 1)}}

test devices-at-vds "a drain voltage that was not swept fails" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    failure {lusna::devices::at $table 1 0.3 vgs 0.5}
} -result {LUSNA {nfet_01v8 at tt, L=1: vds 0.3 was not swept (vds 0.9)}}

test devices-at-key "only gm_id and vgs are lookup keys" -body {
    set table [lusna::devices::load [small] tt nfet_01v8]
    failure {lusna::devices::at $table 1 0.9 vth 0.5}
} -result {LUSNA {nfet_01v8 at tt, L=1: cannot look up by 'vth' (gm_id or vgs)}}

test devices-load-missing "a missing table fails naming the file" -body {
    failure {lusna::devices::load [small] ss pfet_01v8}
} -match glob -result {LUSNA {*/devices_small/ss/pfet_01v8.tbl: no device table for pfet_01v8 at corner ss*}}

test devices-load-garbled "a non-numeric field fails naming the line and column" -body {
    failure {lusna::devices::load [small 7 "0.9 1 0.4 1e-07 abc 0.2 0.5 3e-15"] tt nfet_01v8}
} -match glob -result {LUSNA {*/devices_small/tt/nfet_01v8.tbl line 7: gm_id 'abc' is not a number}}

test devices-load-short-row "a row with a field missing fails naming the line" -body {
    failure {lusna::devices::load [small 9 "0.9 1 0.6 1e-06 15 0.1 0.52"] tt nfet_01v8}
} -match glob -result {LUSNA {*/devices_small/tt/nfet_01v8.tbl line 9: 7 fields, expected 8}}

test devices-load-nan "nan is not a number" -body {
    failure {lusna::devices::load [small 8 "0.9 1 0.6 nan 15 0.1 0.52 4e-15"] tt nfet_01v8}
} -match glob -result {LUSNA {*nfet_01v8.tbl line 8: id_per_w 'nan' is not a number}}

test devices-load-order "vgs must rise within a block" -body {
    failure {lusna::devices::load [small 9 "0.9 1 0.3 1e-06 15 0.1 0.52 4e-15"] tt nfet_01v8}
} -match glob -result {LUSNA {*nfet_01v8.tbl line 9: vgs 0.3 does not follow 0.4}}

test devices-load-header "a wrong header fails" -body {
    failure {lusna::devices::load [small 2 "vds l vgs id gm_id gds_id vth cgg_per_w"] tt nfet_01v8}
} -match glob -result {LUSNA {*nfet_01v8.tbl line 2: expected the header *}}

test devices-deck "the deck sweeps 80 devices of 10 um, four drain voltages, in its own run folder" -body {
    set out [file join [temporaryDirectory] devices_deck]
    set job [lusna::devices::prepare {name ss_hot process ss temp 125} $out]
    set deck [lusna::files::slurp [dict get $job deck]]
    set lengths {}
    foreach {-> model length} [regexp -all -inline -line {^x\d+ .* sky130_fd_pr__(\S+) W=10 L=(\S+) nf=1$} $deck] {
        dict lappend lengths $model $length
    }
    list [file tail [dict get $job run]] \
        [string match "*set num_threads=1*" [lusna::files::slurp [file join [dict get $job run] .spiceinit]]] \
        [regexp -line {^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss$} $deck] \
        [regexp -line {^\.temp 125$} $deck] [regexp -line {^dc vgate 0 1.8 0.01$} $deck] $lengths
} -result {run 1 1 1 1 {nfet_01v8 {0.15 0.5 1 2 4 0.15 0.5 1 2 4 0.15 0.5 1 2 4 0.15 0.5 1 2 4} nfet_01v8_lvt {0.15 0.5 1 2 4 0.15 0.5 1 2 4 0.15 0.5 1 2 4 0.15 0.5 1 2 4} pfet_01v8 {0.15 0.5 1 2 4 0.15 0.5 1 2 4 0.15 0.5 1 2 4 0.15 0.5 1 2 4} pfet_01v8_lvt {0.35 0.5 1 2 4 0.35 0.5 1 2 4 0.35 0.5 1 2 4 0.35 0.5 1 2 4}}}

# ngspice output parsing, from files written here
proc data {rows {names {v-sweep @a[id] @a[gm]}}} {
    set lines [list [join $names]]
    for {set index 0} {$index < $rows} {incr index} {
        lappend lines [format "%.6e 1.0e-06 2.0e-05" [expr {$index * 0.01}]]
    }
    return [makeFile [join $lines \n] devices_sweep.dat]
}

test devices-data-good "a full wrdata file reads as vectors" -body {
    set vectors [lusna::devices::read_data [data 181] deck.spice]
    list [join [dict keys $vectors]] [llength [dict get $vectors @a\[gm\]]]
} -result {{v-sweep @a[id] @a[gm]} 181}

test devices-data-short "a short table fails naming the deck" -body {
    failure {lusna::devices::read_data [data 180] run/deck.spice}
} -match glob -result {LUSNA {run/deck.spice: *sweep.dat has 180 points, expected 181}}

test devices-data-field "a non-numeric field fails naming the deck and line" -body {
    set path [data 181]
    set text [string map {"1.000000e-02 1.0e-06" "1.000000e-02 -nan"} [lusna::files::slurp $path]]
    lusna::files::write $path $text
    failure {lusna::devices::read_data $path run/deck.spice}
} -match glob -result {LUSNA {run/deck.spice: *sweep.dat line 3: '-nan' for @a\[id\] is not a number}}

test devices-data-missing "no data file fails naming the deck" -body {
    failure {lusna::devices::read_data [file join [temporaryDirectory] devices_none.dat] run/deck.spice}
} -match glob -result {LUSNA {run/deck.spice: ngspice wrote no data (*none.dat missing)}}

test devices-sign-change "a value that changes sign fails" -body {
    failure {lusna::devices::magnitudes {@a[id] {-1e-12 2e-9 3e-6}} @a\[id\] deck.spice}
} -result {LUSNA {deck.spice: @a[id] is zero or changes sign (-1e-12)}}

test devices-zero "a zero value fails, a negative run is made positive" -body {
    list [failure {lusna::devices::magnitudes {@a[gm] {0 2e-9 3e-6}} @a\[gm\] deck.spice}] \
        [lusna::devices::magnitudes {@a[id] {-1e-12 -3e-6}} @a\[id\] deck.spice]
} -result {{LUSNA {deck.spice: @a[gm] is zero or changes sign (0)}} {1e-12 3e-6}}

test devices-vector-missing "a vector ngspice did not write fails" -body {
    failure {lusna::devices::magnitudes {@a[id] {1 2}} @a\[gm\] deck.spice}
} -result {LUSNA {deck.spice: ngspice gave no @a[gm]}}

# command line
test devices-command-process "a process outside tt ss ff sf fs fails" -body {
    failure {lusna::command::devices --corners {{name bad process nokit temp 27}} --out [temporaryDirectory]}
} -result {LUSNA {corner bad: process 'nokit' is not one of tt ss ff sf fs}}

test devices-command-temp "a corner without temp fails naming the key" -body {
    failure {lusna::command::devices --corners {{name tt process tt}} --out [temporaryDirectory]}
} -result {LUSNA {corner 'name tt process tt' has no 'temp'}}

test devices-command-jobs "--jobs must be a positive whole number" -body {
    list [failure {lusna::command::devices --corners {{name tt process tt temp 27}} --jobs 0}] \
        [failure {lusna::command::devices --corners {{name tt process tt temp 27}} --jobs two}]
} -result {{LUSNA {--jobs '0' is not a positive whole number}} {LUSNA {--jobs 'two' is not a positive whole number}}}

test devices-command-none "no corners fails" -body {
    failure {lusna::command::devices --out [temporaryDirectory]}
} -result {LUSNA {no corners (give a spec or --corners)}}

test devices-command-twice "a corner given twice fails" -body {
    failure {lusna::command::devices --corners {{name tt process tt temp 27} {name tt process ss temp 27}}}
} -result {LUSNA {corner tt is given twice}}

# a stand-in for ngspice: writes a plausible wrdata file, fails or hangs by corner name
set fake [makeFile {#!/bin/sh
case "$(pwd)" in
    */bad/run) echo "Error: no such vector"; exit 0 ;;
    */crash/run) exit 3 ;;
    */slow/run) exec sleep 5 ;;
esac
awk '/^wrdata / {
    printf "v-sweep"
    for (i = 3; i <= NF; i++) printf " %s", $i
    printf "\n"
    for (k = 0; k < 181; k++) {
        printf "%.6e", k * 0.01
        for (i = 3; i <= NF; i++) printf " %.6e", (k + 1) * 1e-6
        printf "\n"
    }
}' "$2" > sweep.dat
} devices_fake_ngspice]
file attributes $fake -permissions 0755

proc with_fake {script} {
    set saved [list $lusna::devices::ngspice $lusna::devices::timeout]
    set lusna::devices::ngspice $::fake
    set lusna::devices::timeout 2
    try {
        uplevel 1 $script
    } finally {
        lassign $saved lusna::devices::ngspice lusna::devices::timeout
    }
}

test devices-jobs-one-fails "one failing corner fails the run, the others still write tables" -body {
    set out [file join [temporaryDirectory] devices_fake]
    file delete -force $out
    with_fake {
        set result [failure {lusna::command::devices --corners {
            {name good process tt temp 27} {name bad process ss temp 125} {name crash process ff temp -40}
        } --out $out --jobs 2}]
    }
    list $result [lsort [glob -tails -directory [file join $out good] *.tbl]] \
        [glob -nocomplain -directory [file join $out bad] *.tbl]
} -match glob -result {{LUSNA {*/bad/run/sweep.spice: ngspice reported 'Error: no such vector'
*/crash/run/sweep.spice: ngspice failed (child process exited abnormally), see */crash/run/sweep.log}} {nfet_01v8.tbl nfet_01v8_lvt.tbl pfet_01v8.tbl pfet_01v8_lvt.tbl} {}}

test devices-jobs-timeout "a sweep that hangs fails as timed out" -body {
    set out [file join [temporaryDirectory] devices_fake]
    with_fake {
        failure {lusna::devices::sweep {name slow process tt temp 27} $out}
    }
} -match glob -result {LUSNA {*/slow/run/sweep.spice: ngspice timed out}}

# real sweep of the tt corner, with an independent operating point run alongside
set sweep {}
test devices-sweep-tt "a tt sweep writes three tables of 3620 rows, 181 a length and drain voltage" -body {
    set out [file join [temporaryDirectory] devices_sweep]
    file delete -force $out

    set run [file join $out check]
    lusna::files::write [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    lusna::files::write [file join $run check.spice] [join [list \
        "* nfet_01v8 operating point" \
        ".lib [lusna::devices::library] tt" \
        ".temp 27" \
        "vg g 0 0.7" \
        "vd d 0 0.9" \
        "xcheck d g 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1" \
        ".control" \
        "dc vg 0.699 0.7011 0.001" \
        "let current = -i(vd)" \
        "let middle = current\[1\]" \
        "let slope = (current\[2\] - current\[0\]) / 0.002" \
        "let points = length(current)" \
        "echo result \$&middle \$&slope \$&points" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
    set here [pwd]
    cd $run
    set check [open |[list $lusna::devices::ngspice -b check.spice 2>@1] r]
    cd $here

    lusna::devices::sweep {name tt process tt temp 27 res nom} $out
    set text [read $check]
    close $check

    set rows {}
    foreach model {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
        set table [lusna::devices::load $out tt $model]
        dict set sweep $model $table
        set count 0
        foreach block [dict values [dict get $table data]] {
            incr count [llength $block]
        }
        lappend rows $count
    }
    dict set sweep check $text
    set rows
} -result {3620 3620 3620}

test devices-op-check "the table agrees with a separate operating point (id 1 %, gm 2 %)" -body {
    if {![regexp -line {^result (\S+) (\S+) (\S+)$} [dict get $sweep check] -> current slope count]} {
        error "no result line in the operating point output:\n[dict get $sweep check]"
    }
    set point [lusna::devices::at [dict get $sweep nfet_01v8] 1 0.9 vgs 0.7]
    set id [expr {[dict get $point id_per_w] * 10}]
    set gm [expr {[dict get $point gm_id] * $id}]
    list [expr {int($count)}] [expr {abs($id / $current - 1) < 0.01}] [expr {abs($gm / $slope - 1) < 0.02}]
} -result {3 1 1}

test devices-gmid-bounds "nfet gm/Id stays below q/kT and below 2/Vov (+10 %) from Vov 0.2 V" -body {
    set limit [expr {1.602176634e-19 / (1.380649e-23 * 300.15)}]
    set outside {}
    foreach row [dict get $sweep nfet_01v8 data {0.9 1.0}] {
        lassign $row vds l vgs id_per_w gm_id gds_id vth
        set overdrive [expr {$vgs - $vth}]
        if {$gm_id >= $limit || ($overdrive >= 0.2 && $gm_id >= 1.1 * 2 / $overdrive)} {
            lappend outside $row
        }
    }
    list [llength [dict get $sweep nfet_01v8 data {0.9 1.0}]] $outside
} -result {181 {}}

test devices-pmos-positive "pmos rows hold magnitudes" -body {
    set negative 0
    foreach model {pfet_01v8 pfet_01v8_lvt} {
        foreach block [dict values [dict get $sweep $model data]] {
            foreach row $block {
                foreach value [lrange $row 3 end] {
                    if {$value <= 0} {
                        incr negative
                    }
                }
            }
        }
    }
    set negative
} -result 0

foreach folder {devices_small devices_fake devices_sweep devices_deck} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
