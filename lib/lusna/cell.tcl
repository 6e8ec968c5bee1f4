namespace eval lusna::cell {
    variable folder [file join [file dirname [file normalize [info script]]] cells]

    # kit models a cell may use: kind and terminals in topology order
    variable models {
        nfet_01v8     {mos {d g s b}}
        nfet_01v8_lvt {mos {d g s b}}
        pfet_01v8     {mos {d g s b}}
        pfet_01v8_lvt {mos {d g s b}}
        cap_mim_m3_1  {capacitor {c1 c2}}
        res_high_po   {resistor {p n b}}
    }

    # terminals the layout wires to the trunks; a mosfet's body is its well or the substrate
    variable wired {mos {d g s} capacitor {c1 c2} resistor {p n}}

    variable pin_kinds {ipin opin iopin}
    variable directions {in out inout}
}

proc lusna::cell::kind {model} {
    variable models
    return [lindex [dict get $models $model] 0]
}

proc lusna::cell::terminals {model} {
    variable models
    return [lindex [dict get $models $model] 1]
}

# a name finds lib/lusna/cells/NAME.cell; a path ending in .cell is read as it is
proc lusna::cell::find {name} {
    variable folder
    if {[file extension $name] eq ".cell"} {
        return [load $name]
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        lusna::fail "'$name' is not a cell name"
    }
    return [load [file join $folder $name.cell]]
}

# the cell description is a dict written as text and read as data, never evaluated
proc lusna::cell::load {path} {
    if {![file readable $path]} {
        lusna::fail "$path: no cell description"
    }
    set text [lusna::files::slurp $path]
    if {[catch {dict size $text}]} {
        lusna::fail "$path: not a cell description (not a list of keys and values)"
    }
    set cell [table $path {} $text {name description sizes ports topology schematic layout}]

    set name [dict get $cell name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        lusna::fail "$path: key 'name': '$name' is not a lower-case name"
    }
    if {$name ne [file rootname [file tail $path]]} {
        lusna::fail "$path: key 'name': '$name' differs from the file's name"
    }
    if {[string trim [dict get $cell description]] eq "" || [string first \n [dict get $cell description]] >= 0} {
        lusna::fail "$path: key 'description': not one line of text"
    }
    set sizes [dict get $cell sizes]
    if {[catch {llength $sizes} count] || $count == 0} {
        lusna::fail "$path: key 'sizes': not the keys of a block of the sizing record"
    }
    foreach word $sizes {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            lusna::fail "$path: key 'sizes': '$word' is not a key of the sizing record"
        }
    }

    check_ports $path $cell
    set devices [check_topology $path $cell]
    check_schematic $path $cell $devices
    check_layout $path $cell $devices
    return $cell
}

# a dict with every key once, and with exactly the known keys when they are given
proc lusna::cell::table {path key text {known {}}} {
    set where [expr {$key eq "" ? "" : "key '$key': "}]
    if {[catch {dict size $text} size]} {
        lusna::fail "$path: ${where}not a list of keys and values"
    }
    if {2 * $size != [llength $text]} {
        set seen {}
        foreach {entry -} $text {
            if {$entry in $seen} {
                lusna::fail "$path: ${where}'$entry' is listed twice"
            }
            lappend seen $entry
        }
    }
    if {[llength $known] == 0} {
        return $text
    }
    foreach entry [dict keys $text] {
        if {$entry ni $known} {
            lusna::fail "$path: unknown key '[string trim "$key $entry"]'"
        }
    }
    foreach entry $known {
        if {![dict exists $text $entry]} {
            lusna::fail "$path: key '[string trim "$key $entry"]' is missing"
        }
    }
    return $text
}

proc lusna::cell::net_name {path key net} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        lusna::fail "$path: key '$key': '$net' is not a net name"
    }
}

proc lusna::cell::check_ports {path cell} {
    variable pin_kinds
    variable directions
    set ports [table $path ports [dict get $cell ports]]
    if {[dict size $ports] == 0} {
        lusna::fail "$path: key 'ports': no port"
    }
    dict for {port entry} $ports {
        net_name $path ports $port
        table $path "ports $port" $entry {pin direction symbol}
        if {[dict get $entry pin] ni $pin_kinds} {
            lusna::fail "$path: key 'ports $port pin': '[dict get $entry pin]' is not one of $pin_kinds"
        }
        if {[dict get $entry direction] ni $directions} {
            lusna::fail "$path: key 'ports $port direction': '[dict get $entry direction]' is not one of $directions"
        }
        set place [dict get $entry symbol]
        if {[catch {llength $place} count] || $count != 4 || ![numbers $place]} {
            lusna::fail "$path: key 'ports $port symbol': not the four numbers x y inner_x inner_y"
        }
    }
}

proc lusna::cell::numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}

# name model terminals, in the order of the netlist; returns name {model terminals}
proc lusna::cell::check_topology {path cell} {
    variable models
    set topology [dict get $cell topology]
    if {[catch {llength $topology} count] || $count == 0 || $count % 3 != 0} {
        lusna::fail "$path: key 'topology': not a list of name, model and terminals"
    }
    set devices [dict create]
    set nets {}
    foreach {name model terminals} $topology {
        # the layout names a device's pieces NAME_INDEX, so a name holds no underscore
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            lusna::fail "$path: key 'topology': '$name' is not a device name (letters and digits)"
        }
        if {[dict exists $devices $name]} {
            lusna::fail "$path: key 'topology': device $name is listed twice"
        }
        if {![dict exists $models $model]} {
            lusna::fail "$path: key 'topology': $name has model '$model', not one of [dict keys $models]"
        }
        set expected [terminals $model]
        if {[catch {llength $terminals} count] || $count != [llength $expected]} {
            lusna::fail "$path: key 'topology': $name needs the terminals {$expected}"
        }
        foreach net $terminals {
            net_name $path topology $net
            lappend nets $net
        }
        dict set devices $name [list $model [lrange $terminals 0 end]]
    }
    foreach port [dict keys [dict get $cell ports]] {
        if {$port ni $nets} {
            lusna::fail "$path: key 'ports': port $port is not a terminal of any device"
        }
    }
    return $devices
}

proc lusna::cell::check_schematic {path cell devices} {
    set schematic [table $path schematic [dict get $cell schematic] {rows groups placement}]

    set rows [table $path "schematic rows" [dict get $schematic rows]]
    dict for {row y} $rows {
        if {![string is entier -strict $y]} {
            lusna::fail "$path: key 'schematic rows': row $row is at '$y', not a whole number"
        }
    }
    dict for {column title} [table $path "schematic groups" [dict get $schematic groups]] {
        if {![string is entier -strict $column] || $column < 0} {
            lusna::fail "$path: key 'schematic groups': '$column' is not a column"
        }
    }

    set placement [table $path "schematic placement" [dict get $schematic placement]]
    set taken [dict create]
    dict for {name place} $placement {
        if {![dict exists $devices $name]} {
            lusna::fail "$path: key 'schematic placement': $name is not in the topology"
        }
        if {[catch {llength $place} count] || $count != 2} {
            lusna::fail "$path: key 'schematic placement': $name needs a column and a row"
        }
        lassign $place column row
        if {![string is entier -strict $column] || $column < 0} {
            lusna::fail "$path: key 'schematic placement': $name has column '$column', not a whole number"
        }
        if {![dict exists $rows $row]} {
            lusna::fail "$path: key 'schematic placement': $name has row '$row', not one of [dict keys $rows]"
        }
        if {[dict exists $taken $place]} {
            lusna::fail "$path: key 'schematic placement': $name and [dict get $taken $place] share one place"
        }
        dict set taken $place $name
    }
    foreach name [dict keys $devices] {
        if {![dict exists $placement $name]} {
            lusna::fail "$path: key 'schematic placement': device $name has no place"
        }
    }
}

proc lusna::cell::mirror {pairs net} {
    foreach {left right} $pairs {
        if {$net eq $left} {
            return $right
        }
        if {$net eq $right} {
            return $left
        }
    }
    return $net
}

# sides on which a net has a trunk: the channel lists the left half, mirrored on the right
proc lusna::cell::trunk_sides {layout net} {
    set channel [dict get $layout channel]
    set twin [mirror [dict get $layout pairs] $net]
    set sides {}
    if {[dict exists $channel $net]} {
        lappend sides L
    }
    if {[dict exists $channel $twin]} {
        lappend sides R
    }
    return $sides
}

# the side a capacitor without a twin is drawn on: left, unless a net of it is on the right only
proc lusna::cell::capacitor_side {layout nets} {
    foreach side {L R} {
        set reached 1
        foreach net $nets {
            if {$side ni [trunk_sides $layout $net]} {
                set reached 0
            }
        }
        if {$reached} {
            return $side
        }
    }
    return ""
}

proc lusna::cell::check_layout {path cell devices} {
    set layout [table $path layout [dict get $cell layout] {well substrate pairs wide channel floorplan}]
    set ports [dict get $cell ports]
    set supplies [supply_keys $layout]
    foreach key $supplies {
        set net [dict get $layout $key]
        if {![dict exists $ports $net]} {
            lusna::fail "$path: key 'layout $key': '$net' is not a port"
        }
    }

    set pairs [dict get $layout pairs]
    if {[catch {llength $pairs} count] || $count % 2 != 0 || [llength [lsort -unique $pairs]] != $count} {
        lusna::fail "$path: key 'layout pairs': not a list of left and right names, each once"
    }
    foreach net $pairs {
        net_name $path "layout pairs" $net
    }
    if {[catch {llength [dict get $layout wide]}]} {
        lusna::fail "$path: key 'layout wide': not a list of nets"
    }
    foreach net [dict get $layout wide] {
        net_name $path "layout wide" $net
    }
    set rights [lmap {left right} $pairs {set right}]
    dict for {net width} [table $path "layout channel" [dict get $layout channel]] {
        if {$net in $rights} {
            lusna::fail "$path: key 'layout channel': $net is a right-hand name; the channel lists the left half"
        }
        if {![string is double -strict $width] || $width <= 0} {
            lusna::fail "$path: key 'layout channel': $net has width '$width', not a positive number"
        }
    }
    foreach key $supplies {
        if {![dict exists $layout channel [dict get $layout $key]]} {
            lusna::fail "$path: key 'layout channel': the $key net [dict get $layout $key] has no trunk"
        }
    }
    foreach port [dict keys $ports] {
        if {[llength [trunk_sides $layout $port]] == 0} {
            lusna::fail "$path: key 'layout channel': port $port has no trunk"
        }
    }

    set floorplan [table $path "layout floorplan" [dict get $layout floorplan] {p n resistors capacitors}]
    if {"well" in $supplies && [llength [dict get $floorplan p]] == 0} {
        lusna::fail "$path: key 'layout floorplan p': no row; the n-well and its ring are drawn round the p rows"
    }
    if {"well" ni $supplies && [llength [dict get $floorplan p]] > 0} {
        lusna::fail "$path: key 'layout well': empty, but p rows need an n-well"
    }
    set placed {}
    foreach region {p n resistors capacitors} {
        set key "layout floorplan $region"
        foreach entry [dict get $floorplan $region] {
            lappend placed {*}[check_entry $path $key $region $entry $layout $devices]
        }
    }
    foreach name [dict keys $devices] {
        set count [llength [lsearch -all -exact $placed $name]]
        if {$count == 0} {
            lusna::fail "$path: key 'layout floorplan': device $name has no place"
        }
        if {$count > 1} {
            lusna::fail "$path: key 'layout floorplan': device $name is placed $count times"
        }
    }
}

# the supply keys the layout draws; a cell without p rows may leave its well empty
proc lusna::cell::supply_keys {layout} {
    if {[dict get $layout well] eq ""} {
        return substrate
    }
    return {well substrate}
}

# one row of a region: its devices exist, belong there, mirror their twins and reach their trunks
proc lusna::cell::check_entry {path key region entry layout devices} {
    set kinds {p {side center quad} n {side center quad} resistors {side center string} capacitors {side single}}
    set kind [lindex $entry 0]
    if {$kind ni [dict get $kinds $region]} {
        lusna::fail "$path: key '$key': '$entry' is not a row of [join [dict get $kinds $region] {, }]"
    }
    set lefts {}
    set rights {}
    set centers {}
    switch -- $kind {
        side {
            if {[llength $entry] != 3 || [llength [lindex $entry 1]] != [llength [lindex $entry 2]]} {
                lusna::fail "$path: key '$key': '$entry' needs a left group and its mirror image"
            }
            lassign $entry - lefts rights
            if {$region eq "capacitors" && [llength $lefts] != 1} {
                lusna::fail "$path: key '$key': '$entry' needs one capacitor on each side"
            }
        }
        center - single - string {
            if {[llength $entry] != 2 || [llength [lindex $entry 1]] == 0} {
                lusna::fail "$path: key '$key': '$entry' needs a list of devices"
            }
            set centers [lindex $entry 1]
            if {$kind eq "single" && [llength $centers] != 1} {
                lusna::fail "$path: key '$key': '$entry' needs one capacitor"
            }
        }
        quad {
            if {[llength $entry] != 4} {
                lusna::fail "$path: key '$key': '$entry' needs a device, its mirror image and a dummy"
            }
            lassign $entry - left right dummy
            set lefts [list $left]
            set rights [list $right]
            set centers [list $dummy]
        }
    }

    set names [concat $lefts $rights $centers]
    foreach name $names {
        if {![dict exists $devices $name]} {
            lusna::fail "$path: key '$key': $name is not in the topology"
        }
        set model [lindex [dict get $devices $name] 0]
        set belongs [switch -- $region {
            p {expr {[kind $model] eq "mos" && [string index $model 0] eq "p"}}
            n {expr {[kind $model] eq "mos" && [string index $model 0] eq "n"}}
            resistors {expr {[kind $model] eq "resistor"}}
            capacitors {expr {[kind $model] eq "capacitor"}}
        }]
        if {!$belongs} {
            lusna::fail "$path: key '$key': $name ($model) does not belong in this region"
        }
        set body [dict get {p well n substrate resistors substrate capacitors {}} $region]
        if {$body ne ""} {
            set net [lindex [dict get $devices $name] 1 end]
            if {$net ne [dict get $layout $body]} {
                lusna::fail "$path: key '$key': $name has its body on $net, not on the $body net [dict get $layout $body]"
            }
        }
    }

    set pairs [dict get $layout pairs]
    foreach left $lefts right $rights {
        lassign [dict get $devices $left] model terminals
        set image [lmap net $terminals {mirror $pairs $net}]
        if {[dict get $devices $right] ne [list $model $image]} {
            lusna::fail "$path: key '$key': $right is not the mirror image of $left ($model {$image})"
        }
    }

    # side rows wire each half to its own trunks; other rows reach the trunks on either side
    foreach name $names {
        lassign [dict get $devices $name] model terminals
        set nets [wired_nets $model $terminals]
        if {$kind eq "single"} {
            if {[capacitor_side $layout $nets] eq ""} {
                lusna::fail "$path: key 'layout channel': $name has no side with a trunk for each of [join $nets {, }]"
            }
            continue
        }
        foreach net $nets {
            set sides [trunk_sides $layout $net]
            if {$name in $lefts && "L" ni $sides || $name in $rights && "R" ni $sides || [llength $sides] == 0} {
                lusna::fail "$path: key 'layout channel': net $net of $name has no trunk on its side"
            }
        }
    }
    return $names
}

proc lusna::cell::wired_nets {model terminals} {
    variable wired
    set nets {}
    foreach terminal [terminals $model] net $terminals {
        if {$terminal in [dict get $wired [kind $model]]} {
            lappend nets $net
        }
    }
    return $nets
}

# one dict a device: name, model, terminals and its sizes from the record
proc lusna::cell::devices {cell sizes} {
    set result {}
    foreach {name model terminals} [dict get $cell topology] {
        if {![dict exists $sizes $name]} {
            error "sizing record has no size for $name"
        }
        lappend result [dict merge [dict get $sizes $name] \
            [dict create name $name model $model terminals $terminals]]
    }
    return $result
}

# reference netlist of the cell, the one the xschem netlist must equal
proc lusna::cell::spice {cell devices} {
    set lines [list ".subckt [dict get $cell name] [join [dict keys [dict get $cell ports]]]"]
    foreach device $devices {
        dict with device {
            switch -- [kind $model] {
                capacitor {
                    lappend lines "X$name [join $terminals] sky130_fd_pr__$model W=$w L=$l MF=$m m=$m"
                }
                resistor {
                    # the kit's symbol lists its pins as M P B
                    lassign $terminals p n b
                    lappend lines "X$name $n $p $b sky130_fd_pr__$model W=$w L=$l mult=$m m=$m"
                }
                default {
                    set total [expr {$w * $nf}]
                    lappend lines "X$name [join $terminals] sky130_fd_pr__$model W=$total L=$l nf=$nf m=$m"
                }
            }
        }
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}
