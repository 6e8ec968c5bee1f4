namespace eval lusna::compare {
    # trim codes 0 to 7 of the 3-bit banks, and the model's allowed error as a fraction of the simulation
    variable codes 8
    variable tolerance 0.15
    variable header {row where value unit netlist}
    variable units {inductance uH series_loss ohm blocker_attenuation dB desired_loss dB}
    variable rows {inductance series_loss trim_code trim_bisection blocker_attenuation desired_loss}
    # the blocker power the notch's rows are judged at, as signoff names the point
    variable level pblk_dbm=-20
}

proc lusna::command::compare {args} {
    set usage "usage: lusna compare RECORD VALUES PENDING ?NOTCH_VALUES? ?--corners LIMITS?"
    set limits ""
    set at [lsearch -exact $args --corners]
    if {$at >= 0} {
        set limits [lindex $args $at+1]
        if {$limits eq ""} {
            lusna::fail $usage
        }
        set args [lreplace $args $at $at+1]
    }
    if {[llength $args] ni {3 4}} {
        lusna::fail $usage
    }
    lassign $args record values pending notch_values
    set result [lusna::compare::model $record $values $notch_values]
    if {$limits ne ""} {
        lusna::compare::require_corners $values [lmap corner [dict get $result corners] {dict get $corner name}] \
            $limits
    }

    set format "%-10s %4s  %11s %11s %6s  %14s %14s %6s"
    puts [format $format corner code "L predicted" "L simulated" ratio "loss predicted" "loss simulated" ratio]
    puts [string trimright [format $format "" "" uH uH "" ohm ohm ""]]
    foreach corner [dict get $result corners] {
        dict with corner {
            puts [format $format $name $code $l_predicted $l_simulated [lusna::compare::ratio $l_ratio] \
                $r_predicted $r_simulated [lusna::compare::ratio $r_ratio]]
        }
    }
    set counted "inductance at [lusna::compare::corners [llength [dict get $result corners]]]"

    set depths [dict get $result depths]
    puts ""
    if {[llength $depths] == 0} {
        puts "depth not compared: $record predicts no notch depth and [expr {$notch_values eq "" ? $values : $notch_values}] holds no blocker_attenuation"
    } else {
        set format "%-10s %15s %15s %6s  %22s %22s"
        puts [format $format corner "depth predicted" "depth simulated" ratio \
            "desired loss predicted" "desired loss simulated"]
        puts [string trimright [format $format "" dB dB "" dB dB]]
        foreach corner $depths {
            dict with corner {
                puts [format $format $name $depth_predicted $depth_simulated [lusna::compare::ratio $depth_ratio] \
                    $loss_predicted $loss_simulated]
            }
        }
        append counted " and depth at [lusna::compare::corners [llength $depths]]"
    }
    puts ""

    lusna::compare::report compare $pending {model:inductance_* model:series_loss_* model:depth_*} \
        [dict get $result disagreements] $counted
}

proc lusna::command::trim {args} {
    if {[llength $args] != 2} {
        lusna::fail "usage: lusna trim VALUES PENDING"
    }
    lassign $args values pending
    set result [lusna::compare::trim $values]

    set format "%-16s %9s %9s  %s"
    puts [string trimright [format $format where trim_code bisection ""]]
    foreach entry [dict get $result codes] {
        dict with entry {
            puts [format $format $where $code $bisection [expr {$code == $bisection ? "agree" : "differ"}]]
        }
    }
    lusna::compare::report trim $pending {trim:*} \
        [dict get $result disagreements] "[llength [dict get $result codes]] corners and samples"
}

proc lusna::compare::ratio {value} {
    if {$value eq ""} {
        return -
    }
    format %.3f $value
}

# the corners a limits file defines, as its [[corner]] tables name them
proc lusna::compare::corner_names {path} {
    if {![file readable $path]} {
        lusna::fail "$path: limits file not found"
    }
    set names {}
    set inside 0
    set number 0
    foreach line [split [lusna::files::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside && $name eq ""} {
                lusna::fail "$path: line $start: a \[\[corner\]\] table has no name"
            }
            set inside [expr {$line eq {[[corner]]}}]
            set name ""
            set start $number
            continue
        }
        if {$inside && [regexp {^name\s*=\s*(.*)$} $line -> text]} {
            if {![regexp {^"([^"]+)"$} $text -> name]} {
                lusna::fail "$path: line $number: the corner's name $text is not a quoted string"
            }
            lappend names $name
        }
    }
    if {$inside && $name eq ""} {
        lusna::fail "$path: line $start: a \[\[corner\]\] table has no name"
    }
    if {[llength $names] == 0} {
        lusna::fail "$path: no \[\[corner\]\] table, so no corner is required"
    }
    return $names
}

# every corner of the limits file must be among those compared, so that a corner the run left
# out does not pass unseen
proc lusna::compare::require_corners {values_path compared limits_path} {
    set missing [lmap name [corner_names $limits_path] {expr {$name in $compared ? [continue] : $name}}]
    if {[llength $missing] > 0} {
        lusna::fail "$values_path: no inductance, series_loss and trim_code lines at [join $missing {, }],\
            which $limits_path defines"
    }
}

proc lusna::compare::corners {count} {
    expr {$count == 1 ? "1 corner" : "$count corners"}
}

# disagreements against the pending list, then a summary or one failure naming every key
proc lusna::compare::report {command pending patterns disagreements counted} {
    foreach {key text} $disagreements {
        puts "$key: $text"
    }
    set problems [reconcile $pending $patterns $disagreements]
    if {[llength $problems] > 0} {
        lusna::fail "$pending does not match the disagreements:\n  [join $problems "\n  "]"
    }
    set count [expr {[llength $disagreements] / 2}]
    if {$count == 0} {
        puts "lusna $command: $counted compared, none disagreeing"
    } else {
        puts "lusna $command: $counted compared, $count disagreeing and listed in $pending"
    }
}

# predicted inductance and loss at the code that the bench chose, against the simulation
# the notch's depth is read from a second values file when one is given, since the notch
# testbench runs apart from the rest
proc lusna::compare::model {record_path values_path {notch_path ""}} {
    variable tolerance
    variable units
    set record [lusna::record::load $record_path]
    if {![dict exists $record inductor]} {
        lusna::fail "$record_path: sizing record has no 'inductor'"
    }
    if {![dict exists $record inductor predicted] || [catch {dict size [dict get $record inductor predicted]}]} {
        lusna::fail "$record_path: sizing record has no dict 'inductor predicted'"
    }
    set predicted [dict get $record inductor predicted]

    set values [values $values_path]
    set corners [wheres $values_path $values {inductance series_loss trim_code} corner]
    if {[llength $corners] == 0} {
        lusna::fail "$values_path: no corner has inductance, series_loss and trim_code lines, so nothing is compared"
    }

    set results {}
    set disagreements {}
    foreach name $corners {
        set code [code $values_path $values trim_code $name]
        if {![dict exists $predicted $name]} {
            set line [lindex [dict get $values trim_code $name] 0 1]
            lusna::fail "$values_path: line $line: corner '$name' has no prediction 'inductor predicted $name' in $record_path"
        }
        set corner [dict create name $name code $code]
        foreach {row figures prefix} {inductance l_codes_uh l series_loss r_codes_ohm r} {
            set key "inductor predicted $name $figures"
            if {![dict exists $predicted $name $figures]} {
                lusna::fail "$record_path: key '$key' is missing"
            }
            set expected [code_list $record_path $key [dict get $predicted $name $figures]]
            set shown [lindex $expected $code]
            set estimate [scan $shown %g]

            # the line farthest from the prediction stands for the corner
            set worst {}
            foreach entry [dict get $values $row $name] {
                lassign $entry simulated line text
                set excess [expr {abs($estimate - $simulated) - $tolerance * $simulated}]
                if {$worst eq "" || $excess > [lindex $worst 1]} {
                    set worst [list $simulated $excess $text]
                }
            }
            lassign $worst simulated excess text
            set ratio [expr {$simulated == 0 ? "" : $estimate / double($simulated)}]
            dict set corner ${prefix}_predicted $shown
            dict set corner ${prefix}_simulated $text
            dict set corner ${prefix}_ratio $ratio
            if {$excess > 0} {
                set unit [dict get $units $row]
                set message "predicted $shown $unit at code $code against $text $unit simulated"
                if {$ratio ne ""} {
                    append message [format " (%+.1f %%)" [expr {100 * ($ratio - 1)}]]
                }
                lappend disagreements model:${row}_$name $message
            }
        }
        lappend results $corner
    }

    if {$notch_path eq ""} {
        set depth [depth $record_path $record $values_path $values]
    } else {
        set depth [depth $record_path $record $notch_path [lusna::compare::values $notch_path]]
    }
    lappend disagreements {*}[dict get $depth disagreements]
    return [dict create corners $results depths [dict get $depth corners] disagreements $disagreements]
}

# predicted notch depth against the simulation, as the ratio of the blocker's residual amplitudes
proc lusna::compare::depth {record_path record values_path values} {
    variable tolerance
    variable level
    set corners {}
    set disagreements {}

    # a record from before the depth model is allowed only while no notch bench has run
    if {![dict exists $record notch predicted]} {
        if {[dict exists $values blocker_attenuation]} {
            set line [lindex [dict values [dict get $values blocker_attenuation]] 0 0 1]
            lusna::fail "$values_path: line $line: blocker_attenuation is simulated, but $record_path has no 'notch predicted' to compare it with"
        }
        return [dict create corners {} disagreements {}]
    }
    set predicted [notch_predictions $record_path [dict get $record notch predicted]]
    set values [at_level $values_path $values {blocker_attenuation desired_loss}]

    # the corners the run holds, as for the inductance; each must be predicted
    set simulated [wheres $values_path $values {blocker_attenuation desired_loss} corner]
    if {[llength $simulated] == 0} {
        lusna::fail "$values_path: no blocker_attenuation line at $level, while $record_path predicts the notch's depth"
    }
    foreach where $simulated {
        if {![dict exists $predicted $where]} {
            set line [lindex [dict get $values blocker_attenuation $where] 0 1]
            lusna::fail "$values_path: line $line: corner '$where' has no prediction 'notch predicted $where' in $record_path"
        }
    }

    foreach name $simulated {
        set figures [dict get $predicted $name]
        set estimate [scan [dict get $figures blocker_atten_db] %g]
        set loss [scan [dict get $figures desired_loss_db] %g]

        # the line farthest from the prediction stands for the corner
        set worst {}
        foreach entry [dict get $values blocker_attenuation $name] {
            lassign $entry simulated line text
            set ratio [expr {pow(10, ($simulated - $estimate) / 20.0)}]
            set excess [expr {abs($ratio - 1) - $tolerance}]
            if {$worst eq "" || $excess > [lindex $worst 1]} {
                set worst [list $ratio $excess $text]
            }
        }
        lassign $worst ratio excess text

        set farthest {}
        foreach entry [dict get $values desired_loss $name] {
            lassign $entry simulated line shown
            set distance [expr {abs($simulated - $loss)}]
            if {$farthest eq "" || $distance > [lindex $farthest 0]} {
                set farthest [list $distance $shown]
            }
        }

        lappend corners [dict create name $name \
            depth_predicted [dict get $figures blocker_atten_db] depth_simulated $text depth_ratio $ratio \
            loss_predicted [dict get $figures desired_loss_db] loss_simulated [lindex $farthest 1]]
        if {$excess > 0} {
            lappend disagreements model:depth_$name [format "predicted %s dB against %s dB simulated (residual %+.1f %%)" \
                [dict get $figures blocker_atten_db] $text [expr {100 * ($ratio - 1)}]]
        }
    }
    return [dict create corners $corners disagreements $disagreements]
}

# corner -> {blocker_atten_db X desired_loss_db Y}, every figure a number
proc lusna::compare::notch_predictions {path predicted} {
    if {[catch {dict size $predicted} size] || $size == 0} {
        lusna::fail "$path: key 'notch predicted' is not a dict of corners"
    }
    dict for {name figures} $predicted {
        if {[catch {dict size $figures}]} {
            lusna::fail "$path: key 'notch predicted $name' is not a dict"
        }
        foreach figure {blocker_atten_db desired_loss_db} {
            set key "notch predicted $name $figure"
            if {![dict exists $figures $figure]} {
                lusna::fail "$path: key '$key' is missing"
            }
            if {![number [dict get $figures $figure]]} {
                lusna::fail "$path: key '$key': '[dict get $figures $figure]' is not a number"
            }
        }
    }
    return $predicted
}

# the bench's code against the bisection's, at every corner and sample
proc lusna::compare::trim {values_path} {
    set values [values $values_path]
    set wheres [wheres $values_path $values {trim_code trim_bisection} sample]
    if {[llength $wheres] == 0} {
        lusna::fail "$values_path: no corner or sample has trim_code and trim_bisection lines, so nothing is compared"
    }
    set results {}
    set disagreements {}
    foreach where $wheres {
        set code [code $values_path $values trim_code $where]
        set bisection [code $values_path $values trim_bisection $where]
        lappend results [dict create where $where code $code bisection $bisection]
        if {$code != $bisection} {
            lappend disagreements trim:[string map {" " _} $where] "the bench chose code $code, the bisection $bisection"
        }
    }
    return [dict create codes $results disagreements $disagreements]
}

# the lines of VALUES as row -> where -> {{number line text} ...}, with every line's fields counted
proc lusna::compare::values {path} {
    variable header
    variable units
    variable rows
    if {![file readable $path]} {
        lusna::fail "$path: cannot read the sign-off values"
    }
    set values [dict create]
    set headed 0
    set number 0
    foreach line [split [lusna::files::slurp $path] \n] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} {
            continue
        }
        if {[catch {split_line $line} fields]} {
            lusna::fail "$path: line $number: $fields"
        }
        if {[llength $fields] != [llength $header]} {
            lusna::fail "$path: line $number: [llength $fields] fields, expected [llength $header] ([join $header ,])"
        }
        if {!$headed} {
            if {$fields ne $header} {
                lusna::fail "$path: line $number: header '$line', expected '[join $header ,]'"
            }
            set headed 1
            continue
        }

        lassign $fields row where value unit
        if {$row ni $rows} {
            continue
        }
        if {![number $value]} {
            lusna::fail "$path: line $number: $row at '$where': '$value' is not a number"
        }
        if {[dict exists $units $row] && $unit ne [dict get $units $row]} {
            lusna::fail "$path: line $number: $row at '$where' is in '$unit', expected '[dict get $units $row]'"
        }
        set entries {}
        if {[dict exists $values $row $where]} {
            set entries [dict get $values $row $where]
        }
        lappend entries [list [scan $value %g] $number $value]
        dict set values $row $where $entries
    }
    if {!$headed} {
        lusna::fail "$path: empty, expected the header '[join $header ,]'"
    }
    return $values
}

# one CSV line, quoted fields allowed, a stray quote refused
proc lusna::compare::split_line {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> quoted separator rest]} {
            lappend fields [string map {{""} {"}} $quoted]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> plain separator rest]} {
            lappend fields $plain
        } else {
            return -code error "a quote out of place in '$line'"
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# decimals with an optional exponent, as ngspice prints them; never hex, Inf or NaN.
# Values are read with scan, because expr would take 010 as octal.
proc lusna::compare::number {text} {
    expr {[regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs([scan $text %g]) != Inf}
}

# a run point such as pblk_dbm=-20.0 read as its name and number, so that -20 and -20.0 match
proc lusna::compare::at_point {point} {
    variable level
    lassign [split $level =] name value
    lassign [split $point =] own number
    return [expr {$own eq $name && [number $number] && [scan $number %g] == [scan $value %g]}]
}

# the corners (and samples, where allowed) that hold any of the rows, each of which must hold all of them
# the notch's lines at the judged blocker power, under their corner's name; other powers are left out
proc lusna::compare::at_level {path values rows} {
    variable level
    foreach row $rows {
        if {![dict exists $values $row]} {
            continue
        }
        set kept [dict create]
        dict for {where entries} [dict get $values $row] {
            if {[regexp {^([a-z][a-z0-9_]*) ([a-z_]+=\S+)$} $where -> corner point]} {
                if {[at_point $point]} {
                    dict set kept $corner $entries
                }
            } elseif {[regexp {^([a-z][a-z0-9_]*) ([a-z_]+=\S+) sample [1-9][0-9]*$} $where]} {
                continue
            } else {
                dict set kept $where $entries
            }
        }
        dict set values $row $kept
    }
    return $values
}

proc lusna::compare::wheres {path values rows allowed} {
    set wheres {}
    foreach row $rows {
        if {![dict exists $values $row]} {
            continue
        }
        dict for {where entries} [dict get $values $row] {
            set line [lindex $entries 0 1]
            if {[regexp {^[a-z][a-z0-9_]*$} $where]} {
                set kind corner
            } elseif {[regexp {^[a-z][a-z0-9_]* sample [1-9][0-9]*$} $where]} {
                set kind sample
            } else {
                lusna::fail "$path: line $line: $row at '$where' is neither a corner nor a sample"
            }
            if {$kind eq "sample" && $allowed ne "sample"} {
                continue
            }
            if {$where ni $wheres} {
                lappend wheres $where
            }
        }
    }
    foreach where $wheres {
        set present {}
        set missing {}
        foreach row $rows {
            if {[dict exists $values $row $where]} {
                lappend present $row
            } else {
                lappend missing $row
            }
        }
        if {[llength $missing] > 0} {
            set line [lindex [dict get $values [lindex $present 0] $where] 0 1]
            lusna::fail "$path: line $line: '$where' has [join $present { and }] but no [join $missing { or }]"
        }
    }
    return $wheres
}

# a code from 0 to 7; lines of one row at one place must name the same code
proc lusna::compare::code {path values row where} {
    variable codes
    set found {}
    foreach entry [dict get $values $row $where] {
        lassign $entry value line text
        if {$value != floor($value) || $value < 0 || $value > $codes - 1} {
            lusna::fail "$path: line $line: $row at '$where': '$text' is not a whole code from 0 to [expr {$codes - 1}]"
        }
        set code [expr {int($value)}]
        if {$found ne "" && $code != [lindex $found 0]} {
            lusna::fail "$path: line $line: $row at '$where' is $code, but [lindex $found 0] on line [lindex $found 1]"
        }
        set found [list $code $line]
    }
    return [lindex $found 0]
}

# a record list of one figure for every code
proc lusna::compare::code_list {path key list} {
    variable codes
    if {[catch {llength $list} count] || $count != $codes} {
        lusna::fail "$path: key '$key': expected $codes numbers, one for each code"
    }
    foreach item $list {
        if {![number $item]} {
            lusna::fail "$path: key '$key': '$item' is not a number"
        }
    }
    return $list
}

# rows as {key reason line}; blank lines are allowed
proc lusna::compare::pending {path} {
    if {![file readable $path]} {
        lusna::fail "$path: cannot read the pending list"
    }
    set rows {}
    set number 0
    foreach line [split [lusna::files::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        lappend rows [list $key $reason $number]
    }
    return $rows
}

# every disagreement needs its row, and every row of these keys a disagreement under it
proc lusna::compare::reconcile {path patterns disagreements} {
    set own {}
    set problems {}
    foreach row [pending $path] {
        lassign $row key reason line
        foreach pattern $patterns {
            if {[string match $pattern $key]} {
                lappend own $row
                if {$reason eq ""} {
                    lappend problems "$key: line $line gives no reason"
                }
                break
            }
        }
    }
    foreach {key text} $disagreements {
        set listed 0
        foreach row $own {
            if {[string match [lindex $row 0] $key]} {
                set listed 1
            }
        }
        if {!$listed} {
            lappend problems "$key: $text, with no row"
        }
    }
    foreach row $own {
        lassign $row key reason line
        set under 0
        foreach {disagreement -} $disagreements {
            if {[string match $key $disagreement]} {
                set under 1
            }
        }
        if {!$under} {
            lappend problems "$key: line $line stands with no disagreement under it"
        }
    }
    return $problems
}
