namespace eval lusna::devices {
    variable ngspice ngspice
    variable timeout 900
    variable processes {tt ss ff sf fs}
    variable drains {0.9 0.6 0.45 0.3}
    variable width 10
    variable step 0.01
    variable points 181
    variable columns {vds l vgs id_per_w gm_id gds_id vth cgg_per_w}
    variable parameters {id gm gds vth cgg}

    # model and swept lengths in um
    variable kinds {
        nfet_01v8     {0.15 0.5 1 2 4}
        nfet_01v8_lvt {0.15 0.5 1 2 4}
        pfet_01v8     {0.15 0.5 1 2 4}
        pfet_01v8_lvt {0.35 0.5 1 2 4}
    }
}

namespace eval lusna::command {}

proc lusna::devices::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        lusna::fail "PDK_ROOT is not set (the sky130A models are found under it)"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        lusna::fail "$path: model library not found"
    }
    return $path
}

proc lusna::devices::check_corner {corner} {
    variable processes
    if {[catch {dict size $corner}]} {
        lusna::fail "corner '$corner' is not a dict"
    }
    foreach key {name process temp} {
        if {![dict exists $corner $key]} {
            lusna::fail "corner '$corner' has no '$key'"
        }
    }
    set name [dict get $corner name]
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        lusna::fail "corner name '$name' is not a plain word"
    }
    if {[dict get $corner process] ni $processes} {
        lusna::fail "corner $name: process '[dict get $corner process]' is not one of $processes"
    }
    if {![string is double -strict [dict get $corner temp]]} {
        lusna::fail "corner $name: temp '[dict get $corner temp]' is not a number"
    }
}

# every device of the corner in one deck, all sharing the gate sweep
proc lusna::devices::deck {corner library} {
    variable kinds
    variable drains
    variable width
    variable step
    variable parameters
    variable points

    # the corner name stays out of the title, because ngspice echoes the title
    # into the log and the log is searched for error messages
    set lines [list "* lusna device sweep" "* corner [dict get $corner name]"]
    lappend lines ".lib $library [dict get $corner process]" ".temp [dict get $corner temp]"
    lappend lines "" "vgate gn 0 0" "egate gp 0 gn 0 -1"

    set devices {}
    set index 0
    foreach vds $drains {
        set node [string map {. p} $vds]
        lappend lines "vdn$node dn$node 0 $vds" "vdp$node dp$node 0 -$vds"
        foreach {model lengths} $kinds {
            set polarity [string index $model 0]
            foreach length $lengths {
                incr index
                set instance x$index
                lappend lines "$instance d$polarity$node g$polarity 0 0 sky130_fd_pr__$model W=$width L=$length nf=1"
                set probes {}
                foreach parameter $parameters {
                    dict set probes $parameter "@m.$instance.msky130_fd_pr__$model\[$parameter\]"
                }
                lappend devices [dict create model $model vds $vds l $length probes $probes]
            }
        }
    }

    set saved {}
    foreach device $devices {
        lappend saved {*}[dict values [dict get $device probes]]
    }
    set stop [expr {$step * ($points - 1)}]
    lappend lines "" ".control" "save [join $saved]" "dc vgate 0 $stop $step"
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    lappend lines "wrdata sweep.dat [join $saved]" "quit" ".endc" ".end"
    return [list [join $lines \n]\n $devices]
}

proc lusna::devices::prepare {corner outdir} {
    variable kinds
    check_corner $corner
    set library [library]
    set name [dict get $corner name]
    set folder [file join $outdir $name]
    set run [file join $folder run]

    # a failed sweep must not leave the previous tables looking current
    foreach {model lengths} $kinds {
        file delete [file join $folder $model.tbl]
    }
    file mkdir $run
    file delete [file join $run sweep.dat]

    lassign [deck $corner $library] text devices
    lusna::files::write [file join $run .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set deck [lusna::files::write [file join $run sweep.spice] $text]
    return [dict create corner $corner folder $folder run $run deck $deck \
        data [file join $run sweep.dat] log [file join $run sweep.log] devices $devices]
}

# start ngspice in the run folder, so it reads that folder's .spiceinit
proc lusna::devices::start {job} {
    variable ngspice
    set here [pwd]
    cd [dict get $job run]
    try {
        set channel [open |[list $ngspice -b [file tail [dict get $job deck]] 2>@1] r]
    } on error message {
        lusna::fail "[dict get $job deck]: cannot start $ngspice: $message"
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation auto
    return $channel
}

proc lusna::devices::sweep {corner outdir} {
    set job [prepare $corner $outdir]
    run_jobs [list $job] 1
    return [dict get $job folder]
}

# run the jobs at most limit at a time, then fail with every failed deck
proc lusna::devices::run_jobs {jobs limit} {
    variable state
    set state [dict create pending $jobs running {} failures {} done 0]
    set total [llength $jobs]
    launch $limit
    while {[dict get $state done] < $total} {
        vwait [namespace current]::state
    }
    set failures [dict get $state failures]
    unset state
    if {[llength $failures] > 0} {
        lusna::fail [join $failures \n]
    }
}

proc lusna::devices::launch {limit} {
    variable state
    variable timeout
    while {[dict size [dict get $state running]] < $limit && [llength [dict get $state pending]] > 0} {
        set job [lindex [dict get $state pending] 0]
        dict set state pending [lrange [dict get $state pending] 1 end]
        if {[catch {start $job} message]} {
            dict lappend state failures $message
            dict incr state done
            continue
        }
        set channel $message
        set timer [after [expr {$timeout * 1000}] [list [namespace current]::expire $channel]]
        dict set state running $channel [dict create job $job output "" timer $timer expired 0]
        fileevent $channel readable [list [namespace current]::collect $channel $limit]
    }
}

proc lusna::devices::expire {channel} {
    variable state
    dict set state running $channel expired 1
    foreach process [pid $channel] {
        catch {exec kill $process}
    }
}

proc lusna::devices::collect {channel limit} {
    variable state
    set output [dict get $state running $channel output]
    append output [read $channel]
    dict set state running $channel output $output
    if {![eof $channel]} {
        return
    }

    set entry [dict get $state running $channel]
    dict unset state running $channel
    after cancel [dict get $entry timer]
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set job [dict get $entry job]
    set deck [dict get $job deck]

    # count the job as done whatever happens, or run_jobs would wait forever
    if {[catch {
        lusna::files::write [dict get $job log] [dict get $entry output]
        if {[dict get $entry expired]} {
            lusna::fail "$deck: ngspice timed out"
        }
        if {$status != 0} {
            lusna::fail "$deck: ngspice failed ($message), see [dict get $job log]"
        }
        finish $job [dict get $entry output]
    } problem options]} {
        if {[dict get $options -errorcode] ne "LUSNA"} {
            set problem "$deck: $problem"
        }
        dict lappend state failures $problem
    }
    dict incr state done
    launch $limit
}

proc lusna::devices::finish {job output} {
    set deck [dict get $job deck]
    if {[regexp -line {(?i)\m(error|fatal)\M.*} $output line]} {
        lusna::fail "$deck: ngspice reported '[string trim $line]'"
    }
    set tables [tables [dict get $job devices] [read_data [dict get $job data] $deck] $deck]
    dict for {model text} $tables {
        lusna::files::write [file join [dict get $job folder] $model.tbl] $text
    }
}

proc lusna::devices::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# the wrdata file: one header line of vector names, then one row a point
proc lusna::devices::read_data {path deck} {
    variable points
    if {![file readable $path]} {
        lusna::fail "$deck: ngspice wrote no data ($path missing)"
    }
    set lines [split [string trim [lusna::files::slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "v-sweep"} {
        lusna::fail "$deck: $path has no header of vector names"
    }
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            lusna::fail "$deck: $path line $line_number has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![number $field]} {
                lusna::fail "$deck: $path line $line_number: '$field' for $name is not a number"
            }
            dict lappend vectors $name $field
        }
    }
    if {[llength [dict get $vectors v-sweep]] != $points} {
        lusna::fail "$deck: $path has [llength [dict get $vectors v-sweep]] points, expected $points"
    }
    return $vectors
}

# magnitudes of one signed vector, failing on a zero or a change of sign
proc lusna::devices::magnitudes {vectors name deck} {
    if {![dict exists $vectors $name]} {
        lusna::fail "$deck: ngspice gave no $name"
    }
    set values [dict get $vectors $name]
    set sign [expr {[lindex $values end] < 0 ? -1 : 1}]
    set result {}
    foreach value $values {
        if {$value * $sign <= 0} {
            lusna::fail "$deck: $name is zero or changes sign ($value)"
        }
        lappend result [expr {abs($value)}]
    }
    return $result
}

proc lusna::devices::tables {devices vectors deck} {
    variable width
    variable step
    variable columns
    variable points

    set sweep [dict get $vectors v-sweep]
    for {set index 0} {$index < $points} {incr index} {
        if {abs([lindex $sweep $index] - $index * $step) > 1e-6} {
            lusna::fail "$deck: sweep point $index is at [lindex $sweep $index] V"
        }
    }

    set tables [dict create]
    foreach device $devices {
        set model [dict get $device model]
        set vds [dict get $device vds]
        set l [dict get $device l]
        set probes [dict get $device probes]
        set values [dict create]
        foreach parameter {id gm gds cgg} {
            dict set values $parameter [magnitudes $vectors [dict get $probes $parameter] $deck]
        }
        set name [dict get $probes vth]
        if {![dict exists $vectors $name]} {
            lusna::fail "$deck: ngspice gave no $name"
        }
        dict set values vth [dict get $vectors $name]

        if {![dict exists $tables $model]} {
            dict set tables $model "# written by lusna devices (lib/lusna/devices.tcl)\n[join $columns]\n"
        }
        set rows {}
        for {set index 0} {$index < $points} {incr index} {
            foreach parameter {id gm gds vth cgg} {
                set $parameter [lindex [dict get $values $parameter] $index]
            }
            set vgs [expr {round($index * $step * 1000) / 1000.0}]
            lappend rows [format "%g %g %g %.6e %.6g %.6g %.6g %.6e" $vds $l $vgs \
                [expr {$id / $width}] [expr {$gm / $id}] [expr {$gds / $id}] \
                [expr {abs($vth)}] [expr {$cgg / $width}]]
        }
        dict append tables $model [join $rows \n]\n
    }
    return $tables
}

proc lusna::devices::load {dir corner model} {
    variable columns
    regsub {^sky130_fd_pr__} $model {} model
    set path [file join $dir $corner $model.tbl]
    if {![file readable $path]} {
        lusna::fail "$path: no device table for $model at corner $corner (run 'lusna devices' first)"
    }
    set lines [split [lusna::files::slurp $path] \n]
    if {![string match "#*" [lindex $lines 0]]} {
        lusna::fail "$path line 1: expected the generator comment"
    }
    if {[regexp -all -inline {\S+} [lindex $lines 1]] ne $columns} {
        lusna::fail "$path line 2: expected the header '[join $columns]'"
    }

    set data [dict create]
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            lusna::fail "$path line $line_number: [llength $fields] fields, expected [llength $columns]"
        }
        foreach column $columns field $fields {
            if {![number $field]} {
                lusna::fail "$path line $line_number: $column '$field' is not a number"
            }
        }
        lassign $fields vds l vgs
        set key [list [expr {double($vds)}] [expr {double($l)}]]
        if {[dict exists $data $key]} {
            set last [lindex [dict get $data $key] end 2]
            if {$vgs <= $last} {
                lusna::fail "$path line $line_number: vgs $vgs does not follow $last"
            }
        }
        dict lappend data $key $fields
    }
    if {[dict size $data] == 0} {
        lusna::fail "$path: no rows"
    }
    foreach key [dict keys $data] {
        if {[llength [dict get $data $key]] < 2} {
            lusna::fail "$path: only one row for vds [lindex $key 0], L [lindex $key 1]"
        }
    }
    return [dict create path $path corner $corner model $model data $data]
}

# every column at the point where column key equals value, for one swept length and drain voltage
proc lusna::devices::at {table l vds key value} {
    variable columns
    set model [dict get $table model]
    set corner [dict get $table corner]
    set where "$model at $corner, L=$l"
    if {$key ni {gm_id vgs}} {
        lusna::fail "$where: cannot look up by '$key' (gm_id or vgs)"
    }
    if {![string is double -strict $value]} {
        lusna::fail "$where: $key '$value' is not a number"
    }

    set lengths {}
    set drains {}
    set rows {}
    dict for {pair block} [dict get $table data] {
        lassign $pair swept_vds swept_l
        lappend lengths $swept_l
        lappend drains $swept_vds
        if {abs($swept_l - $l) < 1e-9 && abs($swept_vds - $vds) < 1e-9} {
            set rows $block
        }
    }
    if {$rows eq ""} {
        if {![same_as_any $l $lengths]} {
            lusna::fail "$where: length $l was not swept (lengths [listing $lengths])"
        }
        lusna::fail "$where: vds $vds was not swept (vds [listing $drains])"
    }

    # above threshold gm/Id falls with vgs, so walk down from the strongest
    # inversion while it still rises and search only that branch
    set index [lsearch -exact $columns $key]
    if {$key eq "gm_id"} {
        set first [expr {[llength $rows] - 1}]
        while {$first > 0 && [lindex $rows $first-1 $index] > [lindex $rows $first $index]} {
            incr first -1
        }
        if {$first == [llength $rows] - 1} {
            lusna::fail "$where, vds $vds: gm_id does not fall with vgs at the top of the table"
        }
        set rows [lreverse [lrange $rows $first end]]
    }

    set low [lindex $rows 0 $index]
    set high [lindex $rows end $index]
    if {$value < $low || $value > $high} {
        lusna::fail "$where, vds $vds: $key $value is outside the table ($low to $high)"
    }
    for {set row 1} {$row < [llength $rows]} {incr row} {
        if {$value <= [lindex $rows $row $index]} {
            break
        }
    }
    set before [lindex $rows $row-1]
    set after [lindex $rows $row]
    set span [expr {[lindex $after $index] - [lindex $before $index]}]
    set fraction [expr {$span == 0 ? 0.0 : ($value - [lindex $before $index]) / double($span)}]
    set result [dict create]
    foreach column $columns a $before b $after {
        dict set result $column [expr {$a + $fraction * ($b - $a)}]
    }
    dict set result $key [expr {double($value)}]
    return $result
}

proc lusna::devices::listing {values} {
    set result {}
    foreach value [lsort -real -unique $values] {
        lappend result [format %g $value]
    }
    return [join $result {, }]
}

proc lusna::devices::same_as_any {value list} {
    foreach item $list {
        if {abs($item - $value) < 1e-9} {
            return 1
        }
    }
    return 0
}

# lusna devices ?SPEC? ?--corners LIST? ?--out DIR? ?--jobs N?
proc lusna::command::devices {args} {
    set out build/devices
    set jobs 2
    set spec ""
    set corners ""
    set given 0
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            --corners - --out - --jobs {
                if {[llength $args] == 0} {
                    lusna::fail "$option needs a value"
                }
                set args [lassign $args value]
                switch -- $option {
                    --corners {set corners $value; set given 1}
                    --out {set out $value}
                    --jobs {set jobs $value}
                }
            }
            default {
                if {[string match -* $option] || $spec ne ""} {
                    lusna::fail "unexpected argument '$option' (usage: lusna devices ?SPEC? ?--corners LIST? ?--out DIR? ?--jobs N?)"
                }
                set spec $option
            }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        lusna::fail "--jobs '$jobs' is not a positive whole number"
    }

    if {$spec ne "" && $given} {
        lusna::fail "give either a spec or --corners, not both"
    }
    if {$spec ne ""} {
        if {[namespace which -command ::lusna::spec::load] eq ""} {
            lusna::fail "$spec: the spec reader is not available, pass --corners instead"
        }
        set loaded [lusna::spec::load $spec]
        if {![dict exists $loaded corners]} {
            lusna::fail "$spec: spec has no 'corners'"
        }
        set corners {}
        dict for {name corner} [dict get $loaded corners] {
            lappend corners [dict merge $corner [dict create name $name]]
        }
    } elseif {!$given} {
        lusna::fail "no corners (give a spec or --corners)"
    }
    if {[llength $corners] == 0} {
        lusna::fail "no corners to sweep"
    }

    set names {}
    foreach corner $corners {
        lusna::devices::check_corner $corner
        if {[dict get $corner name] in $names} {
            lusna::fail "corner [dict get $corner name] is given twice"
        }
        lappend names [dict get $corner name]
    }
    set prepared {}
    foreach corner $corners {
        lappend prepared [lusna::devices::prepare $corner $out]
    }
    lusna::devices::run_jobs $prepared $jobs
    set count [llength $corners]
    puts "lusna devices: tables of $count corner[expr {$count == 1 ? "" : "s"}] written to $out"
}
