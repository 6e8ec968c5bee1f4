namespace eval lusna::layout {
    variable library [file join [file dirname [file normalize [info script]]] magic]

    # the layout part of the cell description being planned
    variable layout {}

    # sizes the generators and this floorplan accept; a finger wider than 25 um would
    # leave its middle beyond the 15 um latch-up distance from both tap strips.
    # The kit's res_high_po generator draws the body 0.16 um shorter than l, so at its
    # own least l of 0.5 um the body breaks Magic's 0.35 um rule (P+ poly.1a).
    variable limits {
        mos {w {0.42 25} l {0.15 10} nf {1 16} m {1 100}}
        capacitor {w {2 30} l {2 30} m {1 400}}
        resistor {w {0.35 5.73} l {0.51 100} m {1 100}}
    }
    variable lmin {pfet_01v8_lvt 0.35}

    # the kit draws res_high_po in five widths, each by a generator of its own
    variable resistor_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

    # rule values shared by the planner, in um
    variable rules {
        side_width 40 center_width 80 device_gap 1.0 row_gap 0.8
        bus_gap 0.4 bus 0.5 trunk_gap 0.6 ring 0.8 tap 0.5 tall 8
    }
}

proc lusna::command::layout {args} {
    set usage "usage: lusna layout RECORD ?--out DIR? ?--cell NAME|FILE.cell?"
    if {[llength $args] < 1 || [llength $args] % 2 != 1} {
        lusna::fail $usage
    }
    set record_path [lindex $args 0]
    set options [dict create --out build/layout --cell lusna_opamp]
    foreach {option value} [lrange $args 1 end] {
        if {![dict exists $options $option] || $value eq ""} {
            lusna::fail "bad option '$option'\n$usage"
        }
        dict set options $option $value
    }

    set cell [lusna::cell::find [dict get $options --cell]]
    lusna::layout::check_drawn [lusna::cell::file_of [dict get $options --cell]] $cell
    set devices [lusna::layout::devices_of $record_path $cell]
    set text [lusna::layout::script $cell $devices $record_path]
    set out [dict get $options --out]
    set name [dict get $cell name]
    set script [lusna::files::write [file join $out $name.tcl] $text]
    set gds [lusna::layout::run_magic $script $out]
    puts "wrote $script, [file join $out $name.mag] and $gds"
}

# a cell of the schematic alone is refused before the record is read
proc lusna::layout::check_drawn {path cell} {
    foreach device [lusna::cell::flatten $cell] {
        if {[lusna::cell::is_ideal [dict get $device model]]} {
            lusna::fail "$path: [dict get $device name] is an [dict get $device model], and an ideal element has no layout"
        }
    }
    if {![dict exists $cell layout]} {
        lusna::fail "$path: key 'layout' is missing, so the cell is drawn at schematic level only"
    }
}

# devices of the record, each size present, numeric and inside the generators' range
proc lusna::layout::devices_of {record_path cell} {
    variable limits
    variable lmin
    variable resistor_widths
    set devices [lusna::record::devices $record_path $cell]

    # an instance's device is named as in its own cell's block of the record
    foreach device $devices {
        set block [join [lrange [dict get $device source] 0 end-1]]
        set name [lindex [dict get $device source] end]
        set model [dict get $device model]
        set kind [lusna::cell::kind $model]
        dict for {key range} [dict get $limits $kind] {
            if {![dict exists $device $key]} {
                lusna::fail "$record_path: $block $name has no '$key'"
            }
            set value [dict get $device $key]
            lassign $range low high
            if {$key eq "l" && [dict exists $lmin $model]} {
                set low [dict get $lmin $model]
            }
            if {$key in {nf m}} {
                if {![string is entier -strict $value]} {
                    lusna::fail "$record_path: $block $name $key is '$value', not an integer"
                }
            } elseif {![string is double -strict $value]} {
                lusna::fail "$record_path: $block $name $key is '$value', not a number"
            } elseif {abs($value * 100 - round($value * 100)) > 1e-6} {
                lusna::fail "$record_path: $block $name $key is $value, off the 0.01 um grid"
            }
            if {$value < $low || $value > $high} {
                lusna::fail "$record_path: $block $name $key is $value, outside $low to $high"
            }
        }
        if {$kind eq "resistor" && [resistor_tag [dict get $device w]] eq ""} {
            set widths [join [dict keys $resistor_widths] {, }]
            lusna::fail "$record_path: $block $name w is [dict get $device w], not one of the kit's res_high_po widths ($widths)"
        }
    }
    check_twins $record_path $cell $devices
    check_strings $record_path $cell $devices
    return $devices
}

# the name part of the res_high_po generator for a width, empty for a width the kit has none for
proc lusna::layout::resistor_tag {width} {
    variable resistor_widths
    dict for {fixed tag} $resistor_widths {
        if {abs($width - $fixed) < 1e-6} {
            return $tag
        }
    }
    return ""
}

# mirrored devices of equal size; the cell description has placed every device once
proc lusna::layout::check_twins {record_path cell devices} {
    set named [by_name $devices]
    set keys {mos {model w l nf m} capacitor {w l m} resistor {w l m}}
    dict for {region entries} [dict get [lusna::cell::layout_of $cell] floorplan] {
        foreach entry $entries {
            if {[lindex $entry 0] ni {side quad cross}} {
                continue
            }
            lassign $entry - lefts rights
            foreach left $lefts right $rights {
                set kind [lusna::cell::kind [dict get $named $left model]]
                same $record_path $named $left $right [dict get $keys $kind]
            }
        }
    }
}

# every segment of a resistor string, over all its rows, has the size of its first one
proc lusna::layout::check_strings {record_path cell devices} {
    set named [by_name $devices]
    set names {}
    foreach entry [dict get [lusna::cell::layout_of $cell] floorplan resistors] {
        if {[lindex $entry 0] eq "string"} {
            lappend names {*}[lindex $entry 1]
        }
    }
    set first [lindex $names 0]
    foreach name [lrange $names 1 end] {
        foreach key {w l m} {
            if {[dict get $named $first $key] != [dict get $named $name $key]} {
                lusna::fail "$record_path: $name $key differs from $first;\
                    the layout draws one resistor string of equal segments"
            }
        }
    }
}

proc lusna::layout::same {record_path named left right keys} {
    foreach key $keys {
        if {[dict get $named $left $key] != [dict get $named $right $key]} {
            lusna::fail "$record_path: $right $key differs from $left;\
                the layout draws $right as the mirror image of $left"
        }
    }
}

proc lusna::layout::by_name {devices} {
    set named [dict create]
    foreach device $devices {
        dict set named [dict get $device name] $device
    }
    return $named
}

proc lusna::layout::mirror {net} {
    variable layout
    return [lusna::cell::mirror [dict get $layout pairs] $net]
}

# the net of the well or the substrate, the one a row's sources tie its tap strip to
proc lusna::layout::supply {region} {
    variable layout
    return [dict get $layout [expr {$region eq "p" ? "well" : "substrate"}]]
}

proc lusna::layout::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc lusna::layout::bus_width {net} {
    variable layout
    return [expr {$net in [dict get $layout wide] ? 2.0 : [rule bus]}]
}

# finger geometry of a generated mosfet, in the cell's own coordinates
proc lusna::layout::finger {device fingers} {
    set model [dict get $device model]
    set w [dict get $device w]
    set l [dict get $device l]
    set polarity [string index $model 0]
    set poly_contact [expr {$polarity eq "p" ? 0.325 : 0.275}]
    set half [expr {$l / 2.0}]
    if {$fingers > 1 && $half < 0.095} {
        set half 0.095
    }
    set pitch [expr {2 * $half + 0.29}]
    set first [expr {-($fingers - 1) * $pitch / 2.0}]
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$first + $i * $pitch}]
    }
    set contacts {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend contacts [expr {$first - $half - 0.145 + $k * $pitch}]
    }
    set pad [expr {max($l - 0.16, 0.17)}]
    return [dict create polarity $polarity w $w l $l fingers $fingers \
        poly_contact $poly_contact gates $gates contacts $contacts \
        half_width [expr {($fingers - 1) * $pitch / 2.0 + $half + 0.29}] \
        center_y [expr {-($poly_contact + 0.035) / 2.0}] \
        metal_pad [expr {$pad / 2.0 + 0.06}] \
        poly_pad [expr {max($l, 0.33) / 2.0}]]
}

# a generated res_high_po about its own centre, as the kit's generator draws it: the metal of
# each end contact spans l/2 to l/2 + 2 um, and its p-well w/2 + 0.83 um across and l/2 + 2.91 um along
proc lusna::layout::resistor {device} {
    set w [dict get $device w]
    set l [dict get $device l]
    return [dict create w $w l $l contact [expr {$l / 2.0 + 1.0}] \
        half_width [expr {$w / 2.0 + 0.83}] half_height [expr {$l / 2.0 + 2.91}]]
}

proc lusna::layout::resistive {device} {
    return [expr {[lusna::cell::kind [dict get $device model]] eq "resistor"}]
}

# finger counts of one device split into rows no wider than the limit; a resistor is one a copy
proc lusna::layout::chunks {device limit} {
    if {[resistive $device]} {
        return [lrepeat [dict get $device m] 1]
    }
    set total [expr {[dict get $device nf] * [dict get $device m]}]
    set pitch [expr {2 * ([dict get [finger $device 2] half_width] - [dict get [finger $device 1] half_width])}]
    set edge [expr {2 * [dict get [finger $device 1] half_width]}]
    set most [expr {max(1, int(($limit - $edge) / $pitch) + 1)}]
    set rows [expr {($total + $most - 1) / $most}]
    set result {}
    for {set i 0} {$i < $rows} {incr i} {
        lappend result [expr {$total / $rows + ($i < $total % $rows ? 1 : 0)}]
    }
    return $result
}

proc lusna::layout::instance {name device fingers nets} {
    set geometry [expr {[resistive $device] ? [resistor $device] : [finger $device $fingers]}]
    return [dict create name $name device $device fingers $fingers nets $nets \
        geometry $geometry x 0 orient N side C]
}

proc lusna::layout::nets_of {device} {
    if {[resistive $device]} {
        lassign [dict get $device terminals] p n
        return [dict create p $p n $n]
    }
    lassign [dict get $device terminals] d g s
    return [dict create d $d g $g s $s]
}

# instances placed left to right from x, with a gap between diffusions
proc lusna::layout::line_up {instances x} {
    set result {}
    foreach instance $instances {
        set half [dict get $instance geometry half_width]
        dict set instance x [expr {$x + $half}]
        lappend result $instance
        set x [expr {$x + 2 * $half + [rule device_gap]}]
    }
    return $result
}

proc lusna::layout::line_width {instances} {
    set width [expr {-[rule device_gap]}]
    foreach instance $instances {
        set width [expr {$width + 2 * [dict get $instance geometry half_width] + [rule device_gap]}]
    }
    return $width
}

# group rows: chunks of the devices packed in order under the width limit
proc lusna::layout::pack {named names limit} {
    set rows {}
    set row {}
    foreach name $names {
        set device [dict get $named $name]
        set index 0
        foreach fingers [chunks $device $limit] {
            set candidate [instance ${name}_$index $device $fingers [nets_of $device]]
            incr index
            if {[llength $row] > 0 && [line_width [concat $row [list $candidate]]] > $limit} {
                lappend rows $row
                set row {}
            }
            lappend row $candidate
        }
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

proc lusna::layout::mirrored {instance name device} {
    set nets [dict create]
    dict for {terminal net} [dict get $instance nets] {
        dict set nets $terminal [mirror $net]
    }
    dict set instance name $name
    dict set instance device $device
    dict set instance nets $nets
    dict set instance x [expr {-[dict get $instance x]}]
    dict set instance orient h
    dict set instance side R
    return $instance
}

proc lusna::layout::center {instances} {
    set placed [line_up $instances [expr {-[line_width $instances] / 2.0}]]
    set result {}
    foreach instance $placed {
        if {[dict get $instance x] > 1e-6} {
            dict set instance orient h
        }
        lappend result $instance
    }
    return $result
}

# common-centroid row: dummies, then A B B A for each pair of copies, then dummies
proc lusna::layout::quad_row {named a b dummy} {
    set copies [dict get $named $a m]
    set order {}
    for {set i 0} {$i < $copies} {incr i} {
        if {$i % 2 == 0} {
            lappend order $a $b
        } else {
            lappend order $b $a
        }
    }
    set dummies [dict get $named $dummy m]
    set left [expr {($dummies + 1) / 2}]
    set sequence [concat [lrepeat $left $dummy] $order [lrepeat [expr {$dummies - $left}] $dummy]]
    set instances {}
    set count [dict create]
    foreach name $sequence {
        dict incr count $name
        set device [dict get $named $name]
        lappend instances [instance ${name}_[expr {[dict get $count $name] - 1}] \
            $device [dict get $device nf] [nets_of $device]]
    }
    return [center $instances]
}

# one resistor row in the order given, never split and never flipped, so that every segment
# keeps one orientation and the string its dummies at both ends. Every other segment is wired
# end for end, so each joint between neighbours lies on one side of the row and needs no trunk.
proc lusna::layout::string_row {named names} {
    set instances {}
    set turn 0
    foreach name $names {
        set device [dict get $named $name]
        set nets [nets_of $device]
        if {$turn} {
            set nets [dict create p [dict get $nets n] n [dict get $nets p]]
        }
        set turn [expr {!$turn}]
        set index 0
        foreach fingers [chunks $device 0] {
            lappend instances [instance ${name}_$index $device $fingers $nets]
            incr index
        }
    }
    return [line_up $instances [expr {-[line_width $instances] / 2.0}]]
}

# every row of the regions from the top: by default p rows, n rows, then resistor rows
proc lusna::layout::rows {named edge {regions {p n resistors}}} {
    variable layout
    set result {}
    foreach region $regions {
        foreach entry [dict get $layout floorplan $region] {
            set kind [lindex $entry 0]
            if {$kind eq "single" || [lusna::cell::kind [dict get $named [lindex $entry 1 0] model]] eq "capacitor"} {
                continue
            }
            set drawn $region
            if {$region eq "edge"} {
                set drawn [lusna::cell::edge_region $entry \
                    [dict map {name device} $named {list [dict get $device model]}]]
            }
            switch -- $kind {
                side - cross {
                    lassign $entry - left right
                    foreach group [pack $named $left [rule side_width]] {
                        set placed [line_up $group [expr {-$edge - [line_width $group]}]]
                        set instances {}
                        foreach instance $placed {
                            dict set instance side L
                            lappend instances $instance
                        }
                        foreach instance $placed {
                            set name [dict get $instance name]
                            set index [lsearch -exact $left [dict get $instance device name]]
                            set twin [lindex $right $index]
                            regsub {^[^_]+} $name $twin name
                            lappend instances [mirrored $instance $name [dict get $named $twin]]
                        }
                        lappend result [dict create kind $kind region $drawn instances $instances]
                    }
                }
                center {
                    foreach group [pack $named [lindex $entry 1] [rule center_width]] {
                        lappend result [dict create kind center region $drawn \
                            instances [center $group]]
                    }
                }
                quad {
                    lassign $entry - a b dummy
                    set gates [lmap name [list $a $b] {lindex [dict get $named $name terminals] 1}]
                    lappend result [dict create kind center region $drawn \
                        instances [quad_row $named $a $b $dummy] matched $gates]
                }
                string {
                    lappend result [dict create kind center region $drawn \
                        instances [string_row $named [lindex $entry 1]]]
                }
            }
        }
    }
    return $result
}

# a centre row that fits inside the channel joins the earliest side row of its region still
# alone in its band, between that row's two halves
proc lusna::layout::bands {rows edge} {
    set result {}
    set open {}
    foreach row $rows {
        set region [dict get $row region]
        set fits [expr {[dict get $row kind] eq "center" && ![dict exists $row matched] \
            && [extent [dict get $row instances]] <= $edge - [rule device_gap]}]
        set host [lsearch -exact -index 1 $open $region]
        if {$fits && $host >= 0} {
            set index [lindex $open $host 0]
            set band [lindex $result $index]
            dict set band instances [concat [dict get $band instances] [dict get $row instances]]
            lset result $index $band
            set open [lreplace $open $host $host]
            continue
        }
        if {[dict get $row kind] eq "side"} {
            lappend open [list [llength $result] $region]
        }
        lappend result $row
    }
    return $result
}

# the key of a net's level on the instance's side: levels use left names, and in a cross row the
# right half's buses that cross the axis have levels of their own, keyed R:NAME
proc lusna::layout::level_net {row instance part net} {
    if {[dict get $instance side] ne "R"} {
        return $net
    }
    set name [mirror $net]
    if {[dict exists $row levels $part R:$name]} {
        return R:$name
    }
    return $name
}

# a net of a cross row's left half whose only trunk is on the right, so that its bus crosses the axis
proc lusna::layout::crosses {row net} {
    variable layout
    return [expr {[dict get $row kind] eq "cross" && "L" ni [lusna::cell::trunk_sides $layout $net]}]
}

# via positions of a row's wires by side and net, as the drawing places them
proc lusna::layout::via_positions {row} {
    set vias [dict create]
    set resistors [expr {[dict get $row region] eq "resistors"}]
    foreach instance [dict get $row instances] {
        set x [dict get $instance x]
        set side [dict get $instance side]
        set nets [dict get $instance nets]
        if {$resistors} {
            foreach terminal {p n} {
                dict lappend vias $side,[dict get $nets $terminal] $x
            }
            continue
        }
        set geometry [dict get $instance geometry]
        set sign [expr {[dict get $instance orient] eq "h" ? -1 : 1}]
        foreach gate [dict get $geometry gates] {
            dict lappend vias $side,[dict get $nets g] [expr {$x + $sign * $gate}]
        }
        set k 0
        foreach contact [dict get $geometry contacts] {
            set terminal [expr {$k % 2 == 0 ? "d" : "s"}]
            dict lappend vias $side,[dict get $nets $terminal] [expr {$x + $sign * $contact}]
            incr k
        }
    }
    return $vias
}

# the x span of every bus of a row and the trunks it lands on; keys are the level names of
# levels, so a shared net's g and sd buses both span all its vias
proc lusna::layout::bus_spans {row keys vias trunks} {
    set spans {}
    foreach {part name} $keys {
        set crossing [crosses $row [regsub {^R:} $name {}]]
        foreach side {L R C} {
            if {$crossing && ($side eq "R") != [string match R:* $name]} {
                continue
            }
            set net [expr {$side eq "R" ? [mirror [regsub {^R:} $name {}]] : $name}]
            if {![dict exists $vias $side,$net]} {
                continue
            }
            set xs [dict get $vias $side,$net]
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            set landings {}
            set index 0
            foreach trunk $trunks {
                set reach [expr {$side eq "C" || [dict get $trunk side] eq $side || $crossing}]
                if {[dict get $trunk net] eq $net && $reach} {
                    set tx [dict get $trunk x]
                    set half [expr {[dict get $trunk width] / 2.0}]
                    set low [expr {min($low, $tx - $half)}]
                    set high [expr {max($high, $tx + $half)}]
                    lappend landings $index
                }
                incr index
            }
            lappend spans [list $part $name $net $low $high $landings]
        }
    }

    # the gate buses of a common-centroid pair span the same length, the inner one carried out
    # to the outer one's ends, so the two inputs see equal wire
    set matched [expr {[dict exists $row matched] ? [dict get $row matched] : {}}]
    set outer {}
    foreach span $spans {
        lassign $span part name net low high
        if {$part eq "g" && $net in $matched} {
            lappend outer $low $high
        }
    }
    set result {}
    foreach span $spans {
        lassign $span part name net low high landings
        if {$part eq "g" && $net in $matched} {
            set low [tcl::mathfunc::min {*}$outer]
            set high [tcl::mathfunc::max {*}$outer]
        }
        lappend result [list $part $name $net $low $high $landings]
    }
    return $result
}

# buses of one part packed on levels: a bus takes the first level whose buses it clears by the
# bus gap, so nets that never overlap share a level. Returns each name's level and the widths.
proc lusna::layout::pack_levels {names spans} {
    set gap [rule bus_gap]
    set taken {}
    set widths {}
    set result [dict create]
    foreach name $names {
        set own [lmap span $spans {
            if {[lindex $span 1] ne $name} continue
            lrange $span 3 4
        }]
        set width [bus_width [regsub {^R:} $name {}]]
        set level 0
        foreach intervals $taken {
            set clear 1
            foreach a $own {
                foreach b $intervals {
                    if {[lindex $a 0] < [lindex $b 1] + $gap && [lindex $b 0] < [lindex $a 1] + $gap} {
                        set clear 0
                    }
                }
            }
            if {$clear} {
                break
            }
            incr level
        }
        if {$level == [llength $taken]} {
            lappend taken {}
            lappend widths 0
        }
        lset taken $level [concat [lindex $taken $level] $own]
        lset widths $level [expr {max([lindex $widths $level], $width)}]
        dict set result $name $level
    }
    return [list $result $widths]
}

# a net with a trunk on both sides has its two trunks joined on met4 across the axis at its top
# connection, so two such nets never share a level: each gets a span over the axis for packing
proc lusna::layout::link_guards {spans} {
    variable layout
    set result $spans
    foreach span $spans {
        lassign $span part name net
        if {[mirror $net] eq $net && [llength [lusna::cell::trunk_sides $layout $net]] == 2} {
            lappend result [list $part $name $net -0.5 0.5 {}]
        }
    }
    return $result
}

# levels stacked from start in direction (1 up, -1 down); returns each name's centre and width
# and the far edge of the last level
proc lusna::layout::stack_levels {names spans start direction} {
    lassign [pack_levels $names $spans] level_of widths
    set centres {}
    set cursor $start
    foreach width $widths {
        lappend centres [expr {$cursor + $direction * $width / 2.0}]
        set cursor [expr {$cursor + $direction * ($width + [rule bus_gap])}]
    }
    set result [dict create]
    dict for {name level} $level_of {
        dict set result $name [list [lindex $centres $level] [bus_width [regsub {^R:} $name {}]]]
    }
    return [list $result [expr {$cursor - $direction * [rule bus_gap]}]]
}

# a crossing net's right-hand bus is keyed R:NAME next to the left one's
proc lusna::layout::level_names {row nets} {
    set result {}
    foreach net $nets {
        lappend result $net
        if {[crosses $row $net]} {
            lappend result R:$net
        }
    }
    return $result
}

# bus levels of a row: gate nets above the gate bar, drain and source nets below the diffusion
proc lusna::layout::levels {row trunks} {
    if {[dict get $row region] eq "resistors"} {
        return [resistor_levels $row $trunks]
    }
    set gate {}
    set channel {}
    set tallest 0
    foreach instance [dict get $row instances] {
        if {[dict get $instance side] eq "R"} {
            continue
        }
        set nets [dict get $instance nets]
        if {[dict get $nets g] ni $gate} {
            lappend gate [dict get $nets g]
        }
        foreach terminal {d s} {
            if {[dict get $nets $terminal] ni $channel} {
                lappend channel [dict get $nets $terminal]
            }
        }
        set tallest [expr {max($tallest, [dict get $instance geometry w])}]
    }
    set geometry [dict get [lindex [dict get $row instances] 0] geometry]
    set bar [expr {[dict get $geometry poly_contact] + 0.115}]
    set gate [level_names $row $gate]
    set channel [level_names $row $channel]
    set keys [concat [lmap net $gate {list g $net}] [lmap net $channel {list sd $net}]]
    set spans [link_guards [bus_spans $row [concat {*}$keys] [via_positions $row] $trunks]]

    # tall devices get a second tap strip above the gate contacts
    set cursor [expr {$bar + [rule bus_gap]}]
    set taps {}
    if {$tallest > [rule tall]} {
        set above [expr {$bar + 0.05 + 0.3 + [rule tap] / 2.0}]
        lappend taps $above
        set cursor [expr {$above + [rule tap] / 2.0 + [rule bus_gap]}]
    }
    set levels [dict create]
    lassign [stack_levels $gate [lsearch -all -inline -index 0 $spans g] $cursor 1] placed top
    dict set levels g $placed

    # a tap strip under the diffusion keeps every device within the latch-up distance
    set tap [expr {-$tallest - 0.13 - 0.3 - [rule tap] / 2.0}]
    lappend taps $tap
    set cursor [expr {$tap - [rule tap] / 2.0 - [rule bus_gap]}]
    lassign [stack_levels $channel [lsearch -all -inline -index 0 $spans sd] $cursor -1] placed bottom
    dict set levels sd $placed
    dict set row levels $levels
    dict set row taps $taps
    dict set row top $top
    dict set row bottom $bottom
    return $row
}

# bus levels of a resistor row about its centre line: nets of the first ends above the row,
# nets of the second ends below it; the generator's own guard ring taps the substrate
proc lusna::layout::resistor_levels {row trunks} {
    set above {}
    set below {}
    set tallest 0
    foreach instance [dict get $row instances] {
        if {[dict get $instance side] eq "R"} {
            continue
        }
        set nets [dict get $instance nets]
        if {[dict get $nets p] ni $above} {
            lappend above [dict get $nets p]
        }
        if {[dict get $nets n] ni $below} {
            lappend below [dict get $nets n]
        }
        set tallest [expr {max($tallest, [dict get $instance geometry half_height])}]
    }
    set above [level_names $row $above]
    set below [level_names $row $below]
    set keys [concat [lmap net $above {list p $net}] [lmap net $below {list n $net}]]
    set spans [link_guards [bus_spans $row [concat {*}$keys] [via_positions $row] $trunks]]

    set levels [dict create]
    lassign [stack_levels $above [lsearch -all -inline -index 0 $spans p] \
        [expr {$tallest + [rule bus_gap]}] 1] placed top
    dict set levels p $placed
    lassign [stack_levels $below [lsearch -all -inline -index 0 $spans n] \
        [expr {-$tallest - [rule bus_gap]}] -1] placed bottom
    dict set levels n $placed
    dict set row levels $levels
    dict set row taps {}
    dict set row top $top
    dict set row bottom $bottom
    return $row
}

# trunk positions: the left list from the axis outward, mirrored on the right
proc lusna::layout::trunks {} {
    variable layout
    set result {}
    set cursor [rule trunk_gap]
    foreach {net width} [dict get $layout channel] {
        set x [expr {$cursor + $width / 2.0}]
        lappend result [dict create net $net x [expr {-$x}] width $width side L]
        lappend result [dict create net [mirror $net] x $x width $width side R]
        set cursor [expr {$cursor + $width + [rule trunk_gap]}]
    }
    return [list $result $cursor]
}

# channel entries (a left trunk and its right twin) sharing tracks: an entry takes the innermost
# track whose entries all end above the row where it starts, so nets that never meet in the
# stack share a track. Spans are by row tag, so they hold when the rows move in the second
# pass. An entry without a span keeps a track of its own. Returns the trunks and the half width.
proc lusna::layout::share {trunks spans} {
    set order {}
    for {set entry 0} {$entry < [llength $trunks] / 2} {incr entry} {
        set tags {}
        foreach index [list [expr {2 * $entry}] [expr {2 * $entry + 1}]] {
            if {[dict exists $spans $index]} {
                lappend tags {*}[dict get $spans $index]
            }
        }
        if {[llength $tags] == 0} {
            lappend order [list $entry Inf Inf]
            continue
        }
        lappend order [list $entry [tcl::mathfunc::min {*}$tags] [tcl::mathfunc::max {*}$tags]]
    }

    set ends {}
    set widths {}
    set track_of [dict create]
    foreach item [lsort -real -index 1 $order] {
        lassign $item entry first last
        set width [dict get [lindex $trunks [expr {2 * $entry}]] width]
        set track [llength $ends]
        if {$first ne "Inf"} {
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] < $first} {
                    set track $k
                    break
                }
            }
        }
        if {$track == [llength $ends]} {
            lappend ends $last
            lappend widths $width
        } else {
            lset ends $track $last
            lset widths $track [expr {max([lindex $widths $track], $width)}]
        }
        dict set track_of $entry $track
    }

    set centres {}
    set cursor [rule trunk_gap]
    foreach width $widths {
        lappend centres [expr {$cursor + $width / 2.0}]
        set cursor [expr {$cursor + $width + [rule trunk_gap]}]
    }
    set result {}
    set index 0
    foreach trunk $trunks {
        set x [lindex $centres [dict get $track_of [expr {$index / 2}]]]
        dict set trunk x [expr {[dict get $trunk side] eq "L" ? -$x : $x}]
        lappend result $trunk
        incr index
    }
    return [list $result $cursor]
}

# tags of the rows where a net's two trunks are joined on met4, at the left one's top connection
proc lusna::layout::link_tags {trunks connections} {
    set result {}
    set index 0
    foreach trunk $trunks {
        set net [dict get $trunk net]
        if {[dict get $trunk side] eq "L" && [mirror $net] eq $net \
                && [dict exists $connections $index] && [dict exists $connections [expr {$index + 1}]]} {
            set top [lindex [lsort -real -index 1 [dict get $connections $index]] end]
            lappend result {*}[lindex $top 2]
        }
        incr index
    }
    return $result
}

# trunks that share an x must keep the metal spacing in y
proc lusna::layout::check_shared {cell trunks connections} {
    set drawn {}
    dict for {index spans} $connections {
        set low [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
        set high [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
        lappend drawn [list [dict get [lindex $trunks $index] x] $low $high [dict get [lindex $trunks $index] net]]
    }
    foreach a $drawn {
        foreach b $drawn {
            lassign $a ax alow ahigh anet
            lassign $b bx blow bhigh bnet
            if {$anet ne $bnet && $ax == $bx && $alow < $bhigh + 0.5 && $blow < $ahigh + 0.5} {
                lusna::fail "[dict get $cell name]: trunks of $anet and $bnet share a track and meet"
            }
        }
    }
}

namespace eval lusna::layout::draw {
    namespace path ::lusna::layout
    variable shapes {}
    variable devices {}
    variable connections {}

    # place of what is being drawn in the stack from the top: 0 the edge, then each row
    variable tag 0
}

proc lusna::layout::draw::reset {} {
    variable shapes {}
    variable devices {}
    variable connections [dict create]
    variable tag 0
}

proc lusna::layout::draw::rect {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc lusna::layout::draw::centered {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# a trunk index and the y span it must reach, with the tag of the row that reaches it
proc lusna::layout::draw::connect {trunk y half} {
    variable connections
    variable tag
    dict lappend connections $trunk [list [expr {$y - $half}] [expr {$y + $half}] $tag]
}

proc lusna::layout::draw::via1 {x y height} {
    centered via1 $x $y 0.26 $height
    centered metal1 $x $y 0.26 [expr {$height + 0.1}]
}

proc lusna::layout::draw::via2 {x y width height} {
    centered via2 $x $y [expr {max($width, 0.28)}] [expr {max($height, 0.28)}]
}

proc lusna::layout::draw::via3 {x y width height} {
    centered via3 $x $y [expr {max($width, 0.32)}] [expr {max($height, 0.32)}]
}

# one row: devices, gate bars and stubs, drain and source strips, and the met2 buses
proc lusna::layout::draw::row {row trunks} {
    variable devices
    set top [dict get $row ytop]
    set levels [dict get $row levels]
    set straps [dict create]
    set spans [dict create]
    set supply [supply [dict get $row region]]

    foreach instance [dict get $row instances] {
        set geometry [dict get $instance geometry]
        set device [dict get $instance device]
        set x [dict get $instance x]
        set sign [expr {[dict get $instance orient] eq "h" ? -1 : 1}]
        set w [dict get $geometry w]
        set side [dict get $instance side]
        set origin_y [expr {$top - $w / 2.0 - [dict get $geometry center_y]}]
        lappend devices [list [dict get $instance name] [dict get $device model] \
            [list w [dict get $device w] l [dict get $device l] \
                nf [dict get $instance fingers] poly_contact [dict get $geometry poly_contact]] \
            $x $origin_y [dict get $instance orient]]

        set half [dict get $geometry half_width]
        dict lappend spans $side [expr {$x - $half}] [expr {$x + $half}]

        # gate bar over the poly contacts, merging pads that sit closer than their spacing
        set gates [dict get $geometry gates]
        set gate_y [expr {$top + [dict get $geometry poly_contact]}]
        set first [expr {$x + [lindex $gates 0]}]
        set last [expr {$x + [lindex $gates end]}]
        set metal [dict get $geometry metal_pad]
        rect metal1 [expr {$first - $metal}] [expr {$gate_y - 0.115}] \
            [expr {$last + $metal}] [expr {$gate_y + 0.115}]
        if {[dict get $instance fingers] > 1} {
            set pad [dict get $geometry poly_pad]
            rect poly [expr {$first - $pad}] [expr {$gate_y - 0.165}] \
                [expr {$last + $pad}] [expr {$gate_y + 0.165}]
            rect locali [expr {$first - $pad}] [expr {$gate_y - 0.085}] \
                [expr {$last + $pad}] [expr {$gate_y + 0.085}]
        }

        # gate stubs up to the gate net's bus
        set net [level_net $row $instance g [dict get $instance nets g]]
        lassign [dict get $levels g $net] level width
        set level [expr {$top + $level}]
        set height [expr {max(0.26, $width - 0.2)}]
        foreach gate $gates {
            set gx [expr {$x + $sign * $gate}]
            rect metal1 [expr {$gx - 0.13}] $gate_y [expr {$gx + 0.13}] $level
            via1 $gx $level $height
        }

        # drain (even contacts) and source strips down to their buses
        set k 0
        foreach contact [dict get $geometry contacts] {
            set terminal [expr {$k % 2 == 0 ? "d" : "s"}]
            set net [level_net $row $instance sd [dict get $instance nets $terminal]]
            lassign [dict get $levels sd $net] level width
            set level [expr {$top + $level}]
            set height [expr {max(0.26, $width - 0.2)}]
            set cx [expr {$x + $sign * $contact}]
            if {[dict get $instance nets $terminal] eq $supply} {
                dict lappend straps $side $cx
            }
            rect metal1 [expr {$cx - 0.13}] $level [expr {$cx + 0.13}] [expr {$top - $w + 0.05}]
            via1 $cx $level $height
            incr k
        }
    }

    # tap strips on li, tied to the supply strips that cross them
    set diffusion [expr {[dict get $row region] eq "p" ? "nsd" : "psd"}]
    set contact [expr {[dict get $row region] eq "p" ? "nsc" : "psc"}]
    foreach tap [dict get $row taps] {
        set tap_y [expr {$top + $tap}]
        dict for {side xs} $spans {
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            rect $diffusion $low [expr {$tap_y - [rule tap] / 2.0}] $high [expr {$tap_y + [rule tap] / 2.0}]
            rect $contact [expr {$low + 0.2}] [expr {$tap_y - 0.085}] [expr {$high - 0.2}] [expr {$tap_y + 0.085}]
            rect locali [expr {$low + 0.1}] [expr {$tap_y - 0.165}] [expr {$high - 0.1}] [expr {$tap_y + 0.165}]
            if {$tap < 0 && [dict exists $straps $side]} {
                foreach cx [dict get $straps $side] {
                    centered mcon $cx $tap_y 0.17 0.17
                }
            }
        }
    }

    buses $row $trunks
}

# buses reach from their vias to the trunks of their net; a side row's stay on their side
proc lusna::layout::draw::buses {row trunks} {
    set top [dict get $row ytop]
    set keys {}
    dict for {part nets} [dict get $row levels] {
        foreach name [dict keys $nets] {
            lappend keys $part $name
        }
    }
    foreach span [bus_spans $row $keys [via_positions $row] $trunks] {
        lassign $span part name net low high landings
        lassign [dict get $row levels $part $name] y width
        set y [expr {$top + $y}]
        foreach index $landings {
            set trunk [lindex $trunks $index]
            via2 [dict get $trunk x] $y [expr {[dict get $trunk width] - 0.2}] [expr {$width - 0.2}]
            connect $index $y [expr {$width / 2.0}]
        }
        rect metal2 $low [expr {$y - $width / 2.0}] $high [expr {$y + $width / 2.0}]
    }
}

# one resistor row: devices about the row's centre line, and met1 straps from both ends to their buses
proc lusna::layout::draw::resistors {row trunks} {
    variable devices
    set center [dict get $row ytop]
    set levels [dict get $row levels]
    foreach instance [dict get $row instances] {
        set geometry [dict get $instance geometry]
        set device [dict get $instance device]
        set x [dict get $instance x]
        set w [dict get $device w]
        lappend devices [list [dict get $instance name] res_high_po_[resistor_tag $w] \
            [list w $w l [dict get $device l] m 1 nx 1 guard 1] $x $center [dict get $instance orient]]
        foreach terminal {p n} sign {1 -1} {
            set net [level_net $row $instance $terminal [dict get $instance nets $terminal]]
            lassign [dict get $levels $terminal $net] level width
            set level [expr {$center + $level}]
            set height [expr {max(0.26, $width - 0.2)}]
            set end [expr {$center + $sign * [dict get $geometry contact]}]
            rect metal1 [expr {$x - 0.13}] $end [expr {$x + 0.13}] $level
            via1 $x $level $height
        }
    }
    buses $row $trunks
}

# rows and columns of a capacitor array: near square, or as many columns as the planner set
proc lusna::layout::cap_grid {device} {
    set m [dict get $device m]
    if {[dict exists $device columns]} {
        set columns [expr {min($m, [dict get $device columns])}]
        return [list [expr {($m + $columns - 1) / $columns}] $columns]
    }
    set rows [expr {int(ceil(sqrt($m)))}]
    return [list $rows [expr {($m + $rows - 1) / $rows}]]
}

# height below its top and width of a capacitor array as draw::caps lays it out
proc lusna::layout::cap_size {device} {
    lassign [cap_grid $device] rows columns
    set half_x [expr {[dict get $device w] / 2.0 + 0.93}]
    return [list [expr {$rows * ([dict get $device l] + 1.6) + 1.9}] \
        [expr {2 * $half_x * $columns + 1.2 * ($columns - 1)}]]
}

# the most columns, up to the near-square count, whose array fits in room, and at least one
proc lusna::layout::fit_columns {device room} {
    set most [lindex [cap_grid [dict remove $device columns]] 1]
    for {set columns $most} {$columns > 1} {incr columns -1} {
        if {[lindex [cap_size [dict replace $device columns $columns]] 1] <= $room} {
            break
        }
    }
    return $columns
}

# a band of capacitors packed outward from inner on both sides. Each side's bottom straps run one
# under another below its tallest array, and its top straps one over another, so an outer
# array's straps pass its inner ones, and all its top straps stand lift higher. Returns the
# band's lowest edge and its reach.
proc lusna::layout::draw::band {band named inner top trunks {lift 0.0}} {
    set lowest $top
    set reach 0.0
    foreach side {L R} sign {1 -1} {
        set members [dict get $band $side]
        if {[llength $members] == 0} {
            continue
        }
        set natural [tcl::mathfunc::min {*}[lmap member $members {
            lassign $member name - columns
            expr {$top - [lindex [cap_size [dict replace [dict get $named $name] columns $columns]] 0] + 1.0}
        }]]
        set level 0
        foreach member $members {
            lassign $member name offset columns
            lassign [caps [dict replace [dict get $named $name] columns $columns] $sign \
                [expr {$inner - $offset}] $top $trunks \
                $side [expr {$natural - 2.6 * $level}] [expr {1.6 * $level + $lift}]] strap_bottom extent
            set reach [expr {max($reach, $extent + 0.5)}]
            set lowest [expr {min($lowest, $strap_bottom - 1.0)}]
            incr level
        }
    }
    return [list $lowest $reach]
}

# capacitor array of one side: generator columns, top plates strapped above, bottom plates below,
# the bottom strap no higher than low when it is given and the top one raised by raise
proc lusna::layout::draw::caps {device sign right top trunks side {low ""} {raise 0.0}} {
    variable devices
    set w [dict get $device w]
    set l [dict get $device l]
    set m [dict get $device m]
    lassign [dict get $device terminals] top_net bottom_net
    lassign [cap_grid $device] rows columns
    set pitch_y [expr {$l + 1.6}]
    set half_x [expr {$w / 2.0 + 0.93}]
    set pitch_x [expr {2 * $half_x + 1.2}]
    set strap_top [expr {$top + 1.6 + $raise}]
    set bottom [expr {$top - ($rows * $pitch_y - 1.2)}]
    set strap_bottom [expr {$bottom - 2.1}]
    if {$low ne "" && $low < $strap_bottom} {
        set strap_bottom $low
    }
    set top_xs {}
    set bottom_xs {}
    for {set j 0} {$j < $columns} {incr j} {
        set units [expr {$j < $columns - 1 ? $rows : $m - ($columns - 1) * $rows}]
        set x [expr {$sign * ($right - $half_x - $j * $pitch_x)}]
        set y [expr {$top - ($units * $pitch_y - 1.2) / 2.0}]
        lappend devices [list [dict get $device name]_$j cap_mim_m3_1 \
            [list w $w l $l nx 1 ny $units] $x $y [expr {$sign < 0 ? "h" : "N"}]]
        set first [expr {$top - $l / 2.0 - 0.2}]
        set last [expr {$first - ($units - 1) * $pitch_y}]
        set plate [expr {$x - $sign * 0.73}]
        set contact [expr {$x + $sign * ($w / 2.0 + 0.67)}]
        rect metal4 [expr {$plate - 0.26}] $first [expr {$plate + 0.26}] [expr {$strap_top + 0.4}]
        rect metal4 [expr {$contact - 0.26}] $last [expr {$contact + 0.26}] [expr {$strap_bottom - 1.0}]
        lappend top_xs $plate
        lappend bottom_xs $contact
    }
    foreach net [list $top_net $bottom_net] xs [list $top_xs $bottom_xs] \
            y [list $strap_top $strap_bottom] height {0.8 2.0} {
        set index [trunk_of $trunks $net $side]
        set trunk [lindex $trunks $index]
        set tx [dict get $trunk x]
        set half [expr {[dict get $trunk width] / 2.0}]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.26}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.26}]
        rect metal4 [expr {min($low, $tx - $half)}] [expr {$y - $height / 2.0}] \
            [expr {max($high, $tx + $half)}] [expr {$y + $height / 2.0}]
        via3 $tx $y [expr {2 * $half - 0.2}] [expr {$height - 0.2}]
        connect $index $y [expr {$height / 2.0}]
    }
    return [list $strap_bottom [expr {-$right + 2 * $half_x * $columns + 1.2 * ($columns - 1)}]]
}

proc lusna::layout::draw::trunk_of {trunks net {side L}} {
    set index 0
    set found -1
    foreach trunk $trunks {
        if {[dict get $trunk net] eq $net} {
            if {$found < 0 || [dict get $trunk side] eq $side} {
                set found $index
            }
        }
        incr index
    }
    if {$found < 0} {
        error "net $net has no trunk"
    }
    return $found
}

# met1 ring to met3 trunk
proc lusna::layout::draw::ring_tap {trunks net y} {
    set index 0
    foreach trunk $trunks {
        if {[dict get $trunk net] eq $net} {
            set x [dict get $trunk x]
            set width [expr {[dict get $trunk width] - 0.2}]
            centered via1 $x $y $width 0.5
            centered metal2 $x $y [dict get $trunk width] 0.8
            via2 $x $y $width 0.5
            connect $index $y 0.4
        }
        incr index
    }
}

# trunks over their connections, shared nets' two trunks joined on met4 at their top
proc lusna::layout::draw::trunks {trunks} {
    variable connections
    set tops [dict create]
    dict for {index spans} $connections {
        set trunk [lindex $trunks $index]
        set low Inf
        set high -Inf
        set top {}
        foreach span $spans {
            lassign $span a b
            set low [expr {min($low, $a)}]
            if {$b > $high} {
                set high $b
                set top $span
            }
        }
        set x [dict get $trunk x]
        set half [expr {[dict get $trunk width] / 2.0}]
        rect metal3 [expr {$x - $half}] [expr {$low - 0.1}] [expr {$x + $half}] [expr {$high + 0.1}]
        dict set tops $index $top
    }
    return $tops
}

proc lusna::layout::draw::links {trunks tops} {
    set index 0
    foreach trunk $trunks {
        set net [dict get $trunk net]
        if {[dict get $trunk side] eq "L" && [lusna::layout::mirror $net] eq $net \
                && [dict exists $tops $index] && [dict exists $tops [expr {$index + 1}]]} {
            lassign [dict get $tops $index] low high
            set x [dict get $trunk x]
            set half [expr {[dict get $trunk width] / 2.0}]
            rect metal4 [expr {$x - $half}] $low [expr {-$x + $half}] $high
            set y [expr {($low + $high) / 2.0}]
            via3 $x $y [expr {2 * $half - 0.2}] [expr {$high - $low - 0.2}]
            via3 [expr {-$x}] $y [expr {2 * $half - 0.2}] [expr {$high - $low - 0.2}]
        }
        incr index
    }
}

proc lusna::layout::extent {instances} {
    set most 0
    foreach instance $instances {
        set most [expr {max($most, abs([dict get $instance x]) \
            + [dict get $instance geometry half_width] + 0.5)}]
    }
    return $most
}

# the bottom edge of the n-well ring under the last row inside it, and where the next row starts
proc lusna::layout::leave_well {cursor} {
    set ring [rule ring]
    set ring_bottom [expr {$cursor + [rule row_gap] - 1.5 - $ring / 2.0}]
    return [list $ring_bottom [expr {$ring_bottom - $ring / 2.0 - 0.5 - 2.5}]]
}

# the n-well and its tap ring round the p rows, tied to the well net; returns the ring's centre
# lines and the least half width it leaves the substrate ring, or nothing and 0 without a well
proc lusna::layout::n_well {trunks ring_bottom reach} {
    variable layout
    if {[dict get $layout well] eq ""} {
        return {{} 0}
    }
    set ring [rule ring]
    set n_half [expr {$reach + 1.0 + $ring / 2.0}]
    set well [expr {$ring / 2.0 + 0.5}]
    draw::rect nwell [expr {-$n_half - $well}] [expr {$ring_bottom - $well}] \
        [expr {$n_half + $well}] $well
    draw::ring_tap $trunks [dict get $layout well] $ring_bottom
    return [list [list [expr {-$n_half}] $ring_bottom $n_half 0.0] [expr {$n_half + $well + 1.5}]]
}

# the edge region above the n-well from base up: its rows under a band for the capacitors' top
# straps, its capacitors beside them, and the trunks of its one-sided ports carried up to the top.
# widest is the cell's reach below the edge and rest its height there. Returns the block's top
# and its reach from the axis, or nothing and 0 for an empty edge.
proc lusna::layout::edge_block {named trunks base ports widest rest} {
    variable layout
    set entries [dict get $layout floorplan edge]
    if {[llength $entries] == 0} {
        return {{} 0}
    }
    set caps {}
    set nets {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "single" || [lusna::cell::kind [dict get $named [lindex $entry 1 0] model]] eq "capacitor"} {
            lappend caps $entry
        }
        foreach name [concat {*}[lrange $entry 1 end]] {
            lappend nets {*}[lrange [dict get $named $name terminals] 0 2]
        }
    }

    # only the trunks of the edge's own nets reach up here, so its rows and capacitors close in
    # on those and keep the switch and coupling wires short
    set local 0
    foreach trunk $trunks {
        if {[dict get $trunk net] in $nets} {
            set local [expr {max($local, abs([dict get $trunk x]) + [dict get $trunk width] / 2.0)}]
        }
    }
    set edge [expr {$local + [rule trunk_gap] + [rule device_gap]}]
    set rows {}
    foreach row [rows $named $edge edge] {
        lappend rows [levels $row $trunks]
    }

    # heights of both stacks, the top strap band of 2 um included
    set band 2.0
    set rows_height $band
    foreach row $rows {
        set rows_height [expr {$rows_height + [dict get $row top] - [dict get $row bottom] + [rule row_gap]}]
    }

    # the capacitors take the column count that gives the least area with the rest of the cell
    set reach [expr {$edge - [rule device_gap]}]
    foreach row $rows {
        set reach [expr {max($reach, [extent [dict get $row instances]])}]
    }
    set names [concat {*}[lmap entry $caps {lrange $entry 1 end}]]
    set most 1
    foreach name $names {
        set most [expr {max($most, [lindex [cap_grid [dict get $named $name]] 1])}]
    }
    set best {}
    for {set columns 1} {$columns <= $most} {incr columns} {
        set caps_height 0
        set far $widest
        foreach entry $caps {
            set device [dict replace [dict get $named [lindex $entry 1 0]] columns $columns]
            lassign [cap_size $device] below width
            set crossing [expr {[lindex $entry 0] eq "cross" ? 2.6 : 0.0}]
            set caps_height [expr {$caps_height + $band + $below + $crossing + 1.0}]
            set far [expr {max($far, $reach + 2.0 + $width + 0.5)}]
        }
        set area [expr {($rest + max($rows_height, $caps_height)) * $far}]
        if {$best eq "" || $area < [lindex $best 0]} {
            set best [list $area $columns $caps_height]
        }
    }
    lassign $best - columns caps_height
    foreach name $names {
        dict set named $name columns $columns
    }
    set top [expr {$base + max($rows_height, $caps_height)}]

    set cursor [expr {$top - $band}]
    set reach [expr {$edge - [rule device_gap]}]
    foreach row $rows {
        dict set row ytop [expr {$cursor - [dict get $row top]}]
        set cursor [expr {[dict get $row ytop] + [dict get $row bottom] - [rule row_gap]}]
        set reach [expr {max($reach, [extent [dict get $row instances]])}]
        if {[dict get $row region] eq "resistors"} {
            draw::resistors $row $trunks
        } else {
            draw::row $row $trunks
        }
    }

    # the last capacitors' bottom strap runs under the rows, clear of the rows' own met4 links
    set inner [expr {-$reach - 2.0}]
    set cap_top [expr {$top - $band}]
    set most $reach
    set index 0
    foreach entry $caps {
        set low [expr {[incr index] == [llength $caps] ? $base - 1.0 : ""}]
        if {[lindex $entry 0] in {side cross}} {
            lassign [cap_pair $entry $named $inner $cap_top $trunks $low] strap_bottom extent
        } else {
            set device [dict get $named [lindex $entry 1]]
            set side [lusna::cell::capacitor_side $layout [dict get $device terminals]]
            lassign [draw::caps $device [expr {$side eq "L" ? 1 : -1}] $inner $cap_top $trunks $side $low] \
                strap_bottom extent
        }
        set most [expr {max($most, $extent + 0.5)}]
        set cap_top [expr {$strap_bottom - 1.0 - 1.0 - $band}]
    }

    # a port net with a trunk on one side only enters at the top edge
    set index 0
    foreach trunk $trunks {
        set net [dict get $trunk net]
        if {$net in $ports && [dict exists $draw::connections $index]
                && [llength [lusna::cell::trunk_sides $layout $net]] == 1} {
            set spans [dict get $draw::connections $index]
            set high [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
            if {$high > $base - 2.5} {
                draw::connect $index [expr {$top + 1.5}] 0.5
            }
        }
        incr index
    }
    return [list [expr {$top + 2.0}] $most]
}

# a mirrored pair of capacitor arrays from their inner edge; in a cross pair the right one's bottom
# strap runs below the left one's, since both cross the axis. Returns the lower strap and the reach.
proc lusna::layout::cap_pair {entry named inner top trunks {low ""}} {
    variable layout
    lassign $entry kind left right
    lassign [draw::caps [dict get $named $left] 1 $inner $top $trunks L $low] strap_bottom extent
    if {$kind eq "cross" && "L" ni [lusna::cell::trunk_sides $layout [lindex [dict get $named $left terminals] 1]]} {
        set low [expr {$strap_bottom - 2.6}]
    }
    lassign [draw::caps [dict get $named $right] -1 $inner $top $trunks R $low] strap_bottom
    return [list $strap_bottom $extent]
}

# the arrays of a capacitor entry by side, or nothing for a cross pair or a capacitor whose straps
# cross the axis, which must stand alone
proc lusna::layout::cap_members {entry named} {
    variable layout
    switch -- [lindex $entry 0] {
        side {
            return [dict create L [lindex $entry 1] R [lindex $entry 2]]
        }
        single {
            set name [lindex $entry 1]
            set nets [dict get $named $name terminals]
            set side [lusna::cell::capacitor_side $layout $nets]
            foreach net $nets {
                if {$side ni [lusna::cell::trunk_sides $layout $net]} {
                    return {}
                }
            }
            return [dict create $side $name]
        }
    }
    return {}
}

# capacitor entries packed into bands below the rows: an entry joins the first band with room
# on its sides within room of the channel, a pair at the same offset on both sides; a cross
# pair, or a capacitor whose straps cross the axis, takes a band alone. Each band gives its
# members by side as name, offset from the channel and columns, inner first, and its top strap
# levels; an array takes as many columns as fit the room.
proc lusna::layout::cap_bands {entries named room} {
    set gap 2.0
    set bands {}
    foreach entry $entries {
        set members [cap_members $entry $named]
        if {[llength $members] == 0} {
            lappend bands [dict create alone 1 entry $entry levels 0]
            continue
        }
        set columns [dict map {side name} $members {fit_columns [dict get $named $name] $room}]
        set widths [dict map {side name} $members {
            lindex [cap_size [dict replace [dict get $named $name] columns [dict get $columns $side]]] 1
        }]
        set place -1
        set index 0
        foreach band $bands {
            if {![dict get $band alone]} {
                set offset [tcl::mathfunc::max {*}[lmap side [dict keys $members] {dict get $band used $side}]]
                set fits 1
                dict for {side width} $widths {
                    if {$offset > 0 && $offset + $width > $room} {
                        set fits 0
                    }
                }
                if {$fits} {
                    set place $index
                    break
                }
            }
            incr index
        }
        if {$place < 0} {
            lappend bands [dict create alone 0 used {L 0 R 0} L {} R {} levels 0]
            set place [expr {[llength $bands] - 1}]
        }
        set band [lindex $bands $place]
        set offset [tcl::mathfunc::max {*}[lmap side [dict keys $members] {dict get $band used $side}]]
        dict for {side name} $members {
            dict lappend band $side [list $name $offset [dict get $columns $side]]
            dict set band used $side [expr {$offset + [dict get $widths $side] + $gap}]
            dict set band levels [expr {max([dict get $band levels], [llength [dict get $band $side]] - 1)}]
        }
        lset bands $place $band
    }
    return $bands
}

# capacitors in the room beside the rows outside the well, clear of the channel and within the
# rows' own reach: each entry in order goes as high on its sides as the rows beside it leave room
# for its array, and never beside a row that holds a trunk join on met4, which its straps would
# cross. Rows are {top bottom reach tag} from the top. Returns the placed arrays as {name side
# inner top columns tags} and the entries left for the bands below.
proc lusna::layout::beside_caps {entries named rows channel widest avoid} {
    if {[llength $rows] == 0} {
        return [list {} $entries]
    }
    set cursor(L) [lindex $rows 0 0]
    set cursor(R) [lindex $rows 0 0]
    set floor [lindex $rows end 1]
    set placed {}
    set left {}
    foreach entry $entries {
        set members [cap_members $entry $named]
        if {[llength $members] == 0} {
            lappend left $entry
            continue
        }
        set top [tcl::mathfunc::min {*}[lmap {side name} $members {set cursor($side)}]]
        set found {}
        while {$found eq ""} {
            set fits 1
            set arrays {}
            set lowest $top
            foreach {side name} $members {
                set device [dict get $named $name]
                set columns [lindex [cap_grid $device] 1]
                for {set round 0} {$round < 3} {incr round} {
                    set below [lindex [cap_size [dict replace $device columns $columns]] 0]
                    set inner [expr {max($channel, [beside_reach $rows [expr {$top + 2.5}] [expr {$top - $below - 1.0}]]) + 2.0}]
                    set columns [fit_columns $device [expr {$widest - $inner}]]
                }
                lassign [cap_size [dict replace $device columns $columns]] below width
                if {$inner + $width > $widest} {
                    set fits 0
                }
                set lowest [expr {min($lowest, $top - $below - 1.0)}]
                lappend arrays [list $name $side $inner $top $columns]
            }
            if {$lowest < $floor} {
                break
            }
            set tags {}
            set blocked {}
            foreach row $rows {
                lassign $row high low - tag
                if {$low < $top + 2.5 && $high > $lowest} {
                    lappend tags $tag
                    if {$tag in $avoid || !$fits} {
                        lappend blocked $low
                    }
                }
            }
            if {[llength $blocked] == 0} {
                set found [list $arrays $tags $lowest]
                break
            }
            set top [expr {[tcl::mathfunc::min {*}$blocked] - 3.0}]
        }
        if {$found eq ""} {
            lappend left $entry
            continue
        }
        lassign $found arrays tags lowest
        foreach array $arrays {
            lappend placed [concat $array [list $tags]]
        }
        foreach {side name} $members {
            set cursor($side) [expr {$lowest - 4.0}]
        }
    }
    return [list $placed $left]
}

# the widest reach of the rows that overlap a span of y
proc lusna::layout::beside_reach {rows high low} {
    set reach 0.0
    foreach row $rows {
        lassign $row top bottom extent
        if {$bottom < $high && $top > $low} {
            set reach [expr {max($reach, $extent)}]
        }
    }
    return $reach
}

# height of the capacitor bands from the top of the first to the bottom of the last
proc lusna::layout::bands_height {bands named} {
    set height 0.0
    foreach band $bands {
        if {[dict get $band alone]} {
            set entry [dict get $band entry]
            set below [lindex [cap_size [dict get $named [lindex $entry 1]]] 0]
            set height [expr {$height + 4.0 + $below + ([lindex $entry 0] eq "cross" ? 2.6 : 0.0)}]
            continue
        }
        set tallest 0.0
        foreach side {L R} {
            foreach member [dict get $band $side] {
                lassign $member name - columns
                set below [lindex [cap_size [dict replace [dict get $named $name] columns $columns]] 0]
                set tallest [expr {max($tallest, $below + 2.6 * ([llength [dict get $band $side]] - 1))}]
            }
        }
        set height [expr {$height + 4.0 + 1.6 * [dict get $band levels] + $tallest}]
    }
    return $height
}

# the bands whose room beside the channel gives the least area with the rows above them: a
# wider room than the rows' own reach pays in width what it saves in height
proc lusna::layout::cheapest_bands {entries named inner widest above} {
    set rooms [list [expr {$widest - $inner}]]
    foreach entry $entries {
        foreach name [lrange $entry 1 end] {
            set device [dict get $named $name]
            set most [lindex [cap_grid [dict remove $device columns]] 1]
            for {set columns 1} {$columns <= $most} {incr columns} {
                lappend rooms [lindex [cap_size [dict replace $device columns $columns]] 1]
            }
        }
    }
    set best {}
    foreach room [lsort -real -unique $rooms] {
        set bands [cap_bands $entries $named $room]
        set reach [expr {$inner + $room}]
        foreach band $bands {
            if {![dict get $band alone]} {
                set reach [expr {max($reach, $inner + max([dict get $band used L], [dict get $band used R]))}]
            }
        }
        set area [expr {($above + [bands_height $bands $named]) * max($widest, $reach)}]
        if {$best eq "" || $area < [lindex $best 0]} {
            set best [list $area $bands]
        }
    }
    return [lindex $best 1]
}

# a net without a trunk is wired by one bus alone, so it must lie on one side of one row
proc lusna::layout::check_local {cell rows} {
    variable layout
    set seen [dict create]
    set index 0
    foreach row $rows {
        dict for {part nets} [dict get $row levels] {
            foreach name [dict keys $nets] {
                set net [regsub {^R:} $name {}]
                set wired [list $net]
                if {[dict get $row kind] in {side cross}} {
                    lappend wired [mirror $net]
                }
                foreach net [lsort -unique $wired] {
                    if {[llength [lusna::cell::trunk_sides $layout $net]] == 0} {
                        dict lappend seen $net $index,$part
                    }
                }
            }
        }
        incr index
    }
    dict for {net places} $seen {
        set rows [lsort -unique [lmap place $places {lindex [split $place ,] 0}]]
        if {[llength $rows] > 1} {
            lusna::fail "[dict get $cell name].cell: key 'layout channel': net $net has no trunk\
                and is wired in [llength $rows] rows"
        }
        if {[llength $places] > 1} {
            lusna::fail "[dict get $cell name].cell: key 'layout channel': net $net has no trunk\
                and is wired both above and below its row"
        }
    }
}

# the whole cell as devices, shapes, rings and ports, in um. Each pass finds which rows every
# trunk reaches and closes the trunks in on shared tracks for the next; a centre row that no
# longer fits the narrower channel leaves its band, so the rows are drawn again until they
# stay as the pass before them found them.
proc lusna::layout::plan {cell devices} {
    variable layout [lusna::cell::layout_of $cell]
    lassign [trunks] first channel_half
    set trunks $first
    set fit Inf
    set rows {}
    set avoid none
    for {set pass 0} {$pass < 8} {incr pass} {
        set fit [expr {min($fit, $channel_half + [rule device_gap])}]
        set plan [place $cell $devices $trunks $channel_half $fit $avoid]
        if {$pass > 1 && [dict get $plan rows] eq $rows} {
            check_shared $cell $trunks $draw::connections
            return [dict remove $plan rows]
        }
        set rows [dict get $plan rows]
        set spans [dict map {index reached} $draw::connections {concat {*}[lmap span $reached {lindex $span 2}]}]
        set avoid [lsort -unique [concat [expr {$avoid eq "none" ? {} : $avoid}] [link_tags $first $draw::connections]]]
        lassign [share $first $spans] trunks channel_half
    }
    lusna::fail "[dict get $cell name]: the rows still change after $pass passes of closing the trunks in"
}

proc lusna::layout::place {cell devices trunks channel_half fit {avoid none}} {
    variable layout
    set named [by_name $devices]
    set edge [expr {$channel_half + [rule device_gap]}]
    set rows {}
    foreach row [bands [rows $named $edge] $fit] {
        lappend rows [levels $row $trunks]
    }
    set edge_rows [lmap row [rows $named $edge edge] {levels $row $trunks}]
    check_local $cell [concat $rows $edge_rows]
    draw::reset

    # rows stacked from the top, p rows inside the n-well ring
    set ring [rule ring]
    set cursor [expr {-$ring / 2.0 - 1.5}]
    set where [expr {[dict get $layout well] eq "" ? "outside" : "inside"}]
    set ring_bottom {}
    set reach(inside) $channel_half
    set reach(outside) $channel_half
    set placed {}
    foreach row $rows {
        if {$where eq "inside" && [dict get $row region] ne "p"} {
            lassign [leave_well $cursor] ring_bottom cursor
            set where outside
        }
        dict set row ytop [expr {$cursor - [dict get $row top]}]
        set cursor [expr {[dict get $row ytop] + [dict get $row bottom] - [rule row_gap]}]
        set reach($where) [expr {max($reach($where), [extent [dict get $row instances]])}]
        lappend placed $row
    }
    if {$where eq "inside"} {
        lassign [leave_well $cursor] ring_bottom cursor
    }
    set ordinal 0
    set well_tag 0
    set outside {}
    foreach row $placed {
        set draw::tag [incr ordinal]
        if {[dict get $row region] ne "p"} {
            lappend outside [list [expr {[dict get $row ytop] + [dict get $row top]}] \
                [expr {[dict get $row ytop] + [dict get $row bottom]}] [extent [dict get $row instances]] $ordinal]
        }
        if {[dict get $row region] eq "p"} {
            set well_tag [expr {$ordinal + 0.5}]
        }
        if {[dict get $row region] eq "resistors"} {
            draw::resistors $row $trunks
        } else {
            draw::row $row $trunks
        }
    }
    set draw::tag [incr ordinal]

    # capacitors below the rows, outside the channel
    set start [expr {$cursor + [rule row_gap]}]
    set inner [expr {-$edge - 2.0}]
    set widest [expr {max($reach(inside), $reach(outside))}]
    set above [expr {-$start}]
    foreach row $edge_rows {
        set above [expr {$above + [dict get $row top] - [dict get $row bottom] + [rule row_gap]}]
    }
    set entries [dict get $layout floorplan capacitors]
    set beside {}
    if {$avoid ne "none"} {
        lassign [beside_caps $entries $named $outside $edge $widest $avoid] beside entries
    }
    foreach array $beside {
        lassign $array name side from top columns tags
        set draw::tag $tags
        lassign [draw::caps [dict replace [dict get $named $name] columns $columns] \
            [expr {$side eq "L" ? 1 : -1}] [expr {-$from}] $top $trunks $side] - extent
        set reach(outside) [expr {max($reach(outside), $extent + 0.5)}]
    }
    set draw::tag $ordinal

    # capacitors whose bottom plate is the substrate go last, over the channel, since only the
    # substrate's own trunk runs on below them; their top straps stand higher, so that the
    # trunks that end on them keep the capacitor's spacing to unrelated met3
    set substrate [dict get $layout substrate]
    set grounded [lmap entry $entries {
        if {[lindex $entry 0] ne "single" \
                || [lindex [dict get $named [lindex $entry 1] terminals] 1] ne $substrate} continue
        set entry
    }]
    set centre [lrange [cap_bands $grounded $named [expr {$widest - 1.0}]] 0 0]
    set centred [lmap member [concat {*}[lmap band $centre {concat [dict get $band L] [dict get $band R]}]] {
        lindex $member 0
    }]
    set rest [lmap entry $entries {expr {[lindex $entry 1] in $centred ? [continue] : $entry}}]
    set bands [cheapest_bands $rest $named [expr {$edge + 2.0}] $widest $above]
    set last [llength $bands]
    foreach band [concat $bands $centre] {
        set lift [expr {[incr last -1] < 0 ? 2.0 : 0.0}]
        set top [expr {$start - 4.0 - 1.6 * [dict get $band levels] - $lift}]
        if {[dict get $band alone]} {
            set entry [dict get $band entry]
            if {[lindex $entry 0] eq "cross"} {
                lassign [cap_pair $entry $named $inner $top $trunks] strap_bottom extent
            } else {
                set device [dict get $named [lindex $entry 1]]
                set side [lusna::cell::capacitor_side $layout [dict get $device terminals]]
                lassign [draw::caps $device [expr {$side eq "L" ? 1 : -1}] $inner $top $trunks $side] \
                    strap_bottom extent
            }
            set reach(outside) [expr {max($reach(outside), $extent + 0.5)}]
            set start [expr {$strap_bottom - 1.0}]
            continue
        }
        set from [expr {$lift > 0 ? -1.0 : $inner}]
        lassign [draw::band $band $named $from $top $trunks $lift] lowest extent
        set reach(outside) [expr {max($reach(outside), $extent)}]
        set start [expr {min($start, $lowest)}]
    }
    set lowest $start

    # guard rings, by their centre lines
    set well [expr {$ring / 2.0 + 0.5}]
    set draw::tag 0
    lassign [edge_block $named $trunks [expr {$well + 4.0}] [dict keys [dict get $cell ports]] \
        [expr {max($reach(inside), $reach(outside))}] [expr {$well + 4.0 - $lowest}]] highest edge_reach
    set reach(outside) [expr {max($reach(outside), $edge_reach)}]
    set draw::tag $well_tag
    lassign [n_well $trunks $ring_bottom $reach(inside)] n_ring inner
    set p_half [expr {max($inner, $reach(outside) + 1.5) + $ring / 2.0}]
    set p_bottom [expr {$lowest - 1.5 - $ring / 2.0}]
    set p_top [expr {($highest eq "" ? $well : $highest) + 1.5 + $ring / 2.0}]
    set p_ring [list [expr {-$p_half}] $p_bottom $p_half $p_top]
    set substrate [dict get $layout substrate]
    set draw::tag [incr ordinal]
    draw::ring_tap $trunks $substrate $p_bottom

    set tops [draw::trunks $trunks]
    draw::links $trunks $tops

    # ports on the left trunk of each net, the right one for right-only nets; the substrate's
    # sits on the guard ring so that a cell drawn without the ring loses that port in LVS
    set ports {}
    foreach net [dict keys [dict get $cell ports]] {
        set index [draw::trunk_of $trunks $net]
        set trunk [lindex $trunks $index]
        set x [dict get $trunk x]
        set half [expr {[dict get $trunk width] / 2.0}]
        if {$net eq $substrate} {
            lappend ports [list $net metal1 [expr {$x - $half - 3.0}] [expr {$p_bottom - 0.3}] \
                [expr {$x - $half - 1.0}] [expr {$p_bottom + 0.3}]]
            continue
        }
        lassign [dict get $tops $index] low high
        lappend ports [list $net metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high]
    }
    return [dict create devices $draw::devices shapes $draw::shapes \
        p_ring $p_ring n_ring $n_ring ports $ports \
        rows [list [lmap row $placed {lmap instance [dict get $row instances] {dict get $instance name}}] \
            [lmap array $beside {lreplace $array 2 3}]]]
}

proc lusna::layout::unit {value} {
    return [expr {int(round($value * 200.0))}]
}

proc lusna::layout::units {values} {
    set result {}
    foreach value $values {
        lappend result [unit $value]
    }
    return $result
}

# generator parameters of a placed device
proc lusna::layout::parameters {model sizes} {
    if {$model eq "cap_mim_m3_1"} {
        return [dict merge $sizes {dummy 0 bconnect 1 tconnect 1}]
    }
    if {[string match res_high_po_* $model]} {
        return $sizes
    }
    set poly_contact [dict get $sizes poly_contact]
    set sizes [dict remove $sizes poly_contact]
    # one row of fingers with the gate contacts on top only; on-grid offsets keep the
    # cell origin where the planner expects it, and no interleaved contacts at short l
    return [dict merge $sizes [list m 1 guard 0 topc 1 botc 0 min_allc 0 \
        min_effl 0.19 gate_to_polycont $poly_contact]]
}

# the Magic script that draws the cell; coordinates in Magic's internal units (5 nm)
proc lusna::layout::script {cell devices record_path} {
    variable library
    set plan [plan $cell $devices]
    set cell_name [dict get $cell name]
    set lines [list "# written by lusna layout from $record_path" \
        [list source [file join $library cell.tcl]] "" "proc draw_$cell_name {} \{" \
        "    cell_begin $cell_name"]

    lappend lines "" "    # devices"
    foreach device [dict get $plan devices] {
        lassign $device name model sizes x y orient
        lappend lines "    [list cell_device $name sky130::sky130_fd_pr__$model \
            [parameters $model $sizes] [unit $x] [unit $y] $orient]"
    }

    lappend lines "" "    # wiring"
    set order {nwell nsd psd poly locali metal1 metal2 metal3 metal4 nsc psc mcon via1 via2 via3}
    foreach layer $order {
        foreach shape [dict get $plan shapes] {
            if {[lindex $shape 0] eq $layer} {
                lappend lines "    cell_paint $layer [units [lrange $shape 1 end]]"
            }
        }
    }

    lappend lines "" "    # guard rings"
    lappend lines "    guard_ring_p [units [dict get $plan p_ring]]"
    if {[llength [dict get $plan n_ring]] > 0} {
        lappend lines "    guard_ring_n [units [dict get $plan n_ring]]"
    }

    lappend lines "" "    # ports"
    set index 0
    foreach port [dict get $plan ports] {
        lappend lines "    cell_port [lindex $port 0] [incr index] [lindex $port 1] [units [lrange $port 2 end]]"
    }
    lappend lines "\}" "" "cell_run draw_$cell_name $cell_name" ""
    return [join $lines \n]
}

# Magic in batch on the script, run from the output folder so that its cells land there
proc lusna::layout::run_magic {script out {limit 900}} {
    set cell [file rootname [file tail $script]]
    if {![info exists ::env(PDK_ROOT)]} {
        lusna::fail "PDK_ROOT is not set; Magic needs \$PDK_ROOT/sky130A"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        lusna::fail "$rcfile: no Magic startup file for sky130A"
    }
    if {[auto_execok magic] eq ""} {
        lusna::fail "magic is not on PATH"
    }
    set out [file normalize $out]
    set script [file normalize $script]
    set log [file join $out $cell.log]
    set gds [file join $out $cell.gds]
    # cells of an earlier run would be read back instead of drawn afresh
    foreach old [glob -nocomplain -directory $out $cell.mag $cell.gds sky130_fd_pr__*.mag] {
        file delete $old
    }
    set command [list magic -dnull -noconsole -rcfile $rcfile $script]
    set timeout [auto_execok timeout]
    if {$timeout ne ""} {
        set command [list {*}$timeout $limit {*}$command]
    }
    set here [pwd]
    cd $out
    set status [catch {exec {*}$command < /dev/null > $log 2>@1} message options]
    cd $here
    set code [expr {$status ? [dict get $options -errorcode] : {}}]
    if {$status && [lindex $code 0] ne "CHILDSTATUS"} {
        lusna::fail "magic did not run: $message (log $log)"
    }
    if {$status && [lindex $code 2] == 124 && $timeout ne ""} {
        lusna::fail "magic did not finish $script within $limit s, see $log"
    }
    set text [lusna::files::slurp $log]
    if {$status} {
        lusna::fail "magic failed on $script, see $log"
    }
    foreach pattern {{lusna layout error:} {Error parsing}} {
        if {[string first $pattern $text] >= 0} {
            lusna::fail "magic stopped with a Tcl error in $script, see $log"
        }
    }
    if {![file exists $gds] || ![file exists [file join $out $cell.mag]]} {
        lusna::fail "magic wrote no $gds, see $log"
    }
    return $gds
}
