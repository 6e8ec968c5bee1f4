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
        ideal_resistor  {ideal_resistor {p n}}
        ideal_capacitor {ideal_capacitor {p n}}
    }

    # elements of the schematic alone, with the letter SPICE reads their kind from
    variable ideal {ideal_resistor R ideal_capacitor C}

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

# the cell description is a dict written as text and read as data, never evaluated; a composed
# cell comes back with two keys of its own: the cells of its instances and its merged layout.
# The chain holds the names of the cells that are being loaded around this one.
proc lusna::cell::load {path {parent ""} {chain {}}} {
    if {![file readable $path]} {
        lusna::fail "$path: no cell description"
    }
    set text [lusna::files::slurp $path]
    if {[catch {dict size $text}]} {
        lusna::fail "$path: not a cell description (not a list of keys and values)"
    }
    set known {name description sizes ports topology schematic layout}
    if {![dict exists $text layout]} {
        set known [lrange $known 0 end-1]
    }
    if {[dict exists $text instances]} {
        set own [file rootname [file tail $path]]
        if {$own in $chain} {
            lusna::fail "$parent: $own holds an instance of itself through [join [concat $chain [list $own]] { > }]"
        }
        lappend known instances
    }
    set cell [table $path {} $text $known]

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
    set own $devices
    if {[dict exists $cell instances]} {
        dict set cell subcells [check_instances $path $cell $devices [concat $chain [list $name]]]
        set devices [dict create]
        foreach device [flatten $cell] {
            dict set devices [dict get $device name] [list [dict get $device model] [dict get $device terminals]]
        }
    }
    check_ideal $path $cell $own
    check_port_nets $path $cell $devices
    check_schematic $path $cell $own
    if {![dict exists $cell layout]} {
        return $cell
    }
    set layout [check_layout $path $cell $devices]
    if {[dict exists $cell instances]} {
        dict set cell flat_layout $layout
    }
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
    set needed [expr {[dict exists $cell instances] ? 0 : 1}]
    if {[catch {llength $topology} count] || $count < $needed || $count % 3 != 0} {
        lusna::fail "$path: key 'topology': not a list of name, model and terminals"
    }
    set devices [dict create]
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
        }
        dict set devices $name [list $model [lrange $terminals 0 end]]
    }
    return $devices
}

proc lusna::cell::check_port_nets {path cell devices} {
    set nets [dict create]
    foreach {name entry} $devices {
        foreach net [lindex $entry 1] {
            dict set nets $net 1
        }
    }
    # the substrate port may only tap the ring, as in a cell of capacitors alone
    set substrate ""
    if {[dict exists $cell layout substrate]} {
        set substrate [dict get $cell layout substrate]
    }
    foreach port [dict keys [dict get $cell ports]] {
        if {![dict exists $nets $port] && $port ne $substrate} {
            lusna::fail "$path: key 'ports': port $port is not a terminal of any device"
        }
    }
}

# SPICE reads an element's kind from the first letter of its name, and an ideal element is
# netlisted bare; nothing ideal is laid out, nor is a cell placed that has no layout
proc lusna::cell::check_ideal {path cell devices} {
    variable ideal
    set drawn [dict exists $cell layout]
    foreach {name entry} $devices {
        set model [lindex $entry 0]
        if {![dict exists $ideal $model]} {
            continue
        }
        set letter [dict get $ideal $model]
        if {[string index $name 0] ne $letter} {
            lusna::fail "$path: key 'topology': $name is an $model, so its name must begin with $letter"
        }
        if {$drawn} {
            lusna::fail "$path: key 'layout': $name is an $model, and an ideal element has no layout"
        }
    }
    if {!$drawn || ![dict exists $cell instances]} {
        return
    }
    dict for {instance entry} [dict get $cell instances] {
        if {![dict exists $cell subcells [dict get $entry cell] layout]} {
            lusna::fail "$path: key 'layout': instance $instance is a [dict get $entry cell], which has no layout"
        }
    }
}

proc lusna::cell::is_ideal {model} {
    variable ideal
    return [dict exists $ideal $model]
}

# the file that find reads for a name
proc lusna::cell::file_of {name} {
    variable folder
    if {[file extension $name] eq ".cell"} {
        return $name
    }
    return [file join $folder $name.cell]
}

# an instance's cell is looked for beside the file that names it, then in the package's cells folder
proc lusna::cell::locate {path name} {
    variable folder
    foreach place [list [file dirname $path] $folder] {
        set candidate [file join $place $name.cell]
        if {[file readable $candidate]} {
            return $candidate
        }
    }
    return ""
}

# each instance names a cell and maps some of its ports to nets of this cell; returns the cells by name
proc lusna::cell::check_instances {path cell devices chain} {
    variable folder
    set instances [table $path instances [dict get $cell instances]]
    set subcells [dict create]
    dict for {instance entry} $instances {
        if {![regexp {^[A-Z]+$} $instance]} {
            lusna::fail "$path: key 'instances': '$instance' is not an instance name (upper-case letters)"
        }
        if {[dict exists $devices $instance]} {
            lusna::fail "$path: key 'instances': $instance is also the name of a device"
        }
        set entry [table $path "instances $instance" $entry {cell nets}]
        set name [dict get $entry cell]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            lusna::fail "$path: key 'instances $instance cell': '$name' is not a cell name"
        }
        if {![dict exists $subcells $name]} {
            set file [locate $path $name]
            if {$file eq ""} {
                lusna::fail "$path: key 'instances $instance cell': no cell $name beside this file or in $folder"
            }
            dict set subcells $name [load $file "$path: key 'instances $instance cell'" $chain]
        }
        set ports [dict get $subcells $name ports]
        dict for {port net} [table $path "instances $instance nets" [dict get $entry nets]] {
            if {![dict exists $ports $port]} {
                lusna::fail "$path: key 'instances $instance nets': $name has no port $port"
            }
            net_name $path "instances $instance nets" $net
        }
    }

    # nets the cell names itself, which no inner net of an instance may take
    set named [dict create]
    foreach port [dict keys [dict get $cell ports]] {
        dict set named $port 1
    }
    foreach {name entry} $devices {
        foreach net [lindex $entry 1] {
            dict set named $net 1
        }
    }
    dict for {instance entry} $instances {
        set ports [dict get $subcells [dict get $entry cell] ports]
        foreach port [dict keys $ports] {
            set net [expr {[dict exists $entry nets $port] ? [dict get $entry nets $port] : $port}]
            dict set named $net 1
        }
    }

    set owners [dict create]
    foreach name [dict keys $devices] {
        dict set owners $name "a device of the cell"
    }
    dict for {instance entry} $instances {
        set subcell [dict get $subcells [dict get $entry cell]]
        foreach {name model terminals} [flat_topology $subcell] {
            if {[dict exists $owners $instance$name]} {
                lusna::fail "$path: key 'instances $instance': device $name becomes $instance$name,\
                    which is also [dict get $owners $instance$name]"
            }
            dict set owners $instance$name "device $name of instance $instance"
        }
        foreach net [inner_nets $subcell] {
            if {[dict exists $named ${instance}_$net]} {
                lusna::fail "$path: key 'instances $instance': net $net becomes ${instance}_$net, which the cell names already"
            }
        }
    }
    return $subcells
}

# name, model and terminals of every device, a composed cell's flattened
proc lusna::cell::flat_topology {cell} {
    if {![dict exists $cell instances]} {
        return [dict get $cell topology]
    }
    set result {}
    foreach device [flatten $cell] {
        lappend result [dict get $device name] [dict get $device model] [dict get $device terminals]
    }
    return $result
}

# nets of a cell that are not ports, in the order of the topology, those inside its instances
# included; with a kind, only the nets on a device of that kind
proc lusna::cell::inner_nets {cell {kind ""}} {
    set ports [dict get $cell ports]
    set nets {}
    foreach {name model terminals} [flat_topology $cell] {
        if {$kind ne "" && [kind $model] ne $kind} {
            continue
        }
        foreach net $terminals {
            if {![dict exists $ports $net] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# the net of the cell that a net inside one of its instances becomes
proc lusna::cell::net_of {cell instance net} {
    set entry [dict get $cell instances $instance]
    if {[dict exists $entry nets $net]} {
        return [dict get $entry nets $net]
    }
    if {[dict exists $cell subcells [dict get $entry cell] ports $net]} {
        return $net
    }
    return ${instance}_$net
}

# the nets inside an instance that are one net of the cell
proc lusna::cell::nets_inside {cell instance net} {
    set subcell [dict get $cell subcells [dict get $cell instances $instance cell]]
    set inside {}
    foreach port [dict keys [dict get $subcell ports]] {
        if {[net_of $cell $instance $port] eq $net} {
            lappend inside $port
        }
    }
    set prefix ${instance}_
    if {[string match $prefix* $net]} {
        set inner [string range $net [string length $prefix] end]
        if {![dict exists $subcell ports $inner]} {
            lappend inside $inner
        }
    }
    return $inside
}

# the devices with a terminal on a net, at any depth, flattened as by flatten; each also keeps
# its terminals in its own cell (local) and names the terminals on the net (pins)
proc lusna::cell::on_net {cell net} {
    set result {}
    foreach {name model terminals} [dict get $cell topology] {
        set pins {}
        foreach pin [terminals $model] terminal $terminals {
            if {$terminal eq $net} {
                lappend pins $pin
            }
        }
        if {[llength $pins] > 0} {
            lappend result [dict create name $name model $model terminals $terminals local $terminals \
                pins $pins instance "" source [concat [dict get $cell sizes] [list $name]]]
        }
    }
    if {![dict exists $cell instances]} {
        return $result
    }
    dict for {instance entry} [dict get $cell instances] {
        set subcell [dict get $cell subcells [dict get $entry cell]]
        foreach inner [nets_inside $cell $instance $net] {
            foreach device [on_net $subcell $inner] {
                dict set device name $instance[dict get $device name]
                dict set device terminals [lmap terminal [dict get $device terminals] {net_of $cell $instance $terminal}]
                dict set device instance $instance
                lappend result $device
            }
        }
    }
    return $result
}

# the output ports of instances, at any depth, that drive a net, as CELL.PORT
proc lusna::cell::drivers {cell net} {
    set result {}
    if {![dict exists $cell instances]} {
        return $result
    }
    dict for {instance entry} [dict get $cell instances] {
        set subcell [dict get $cell subcells [dict get $entry cell]]
        foreach inner [nets_inside $cell $instance $net] {
            if {[dict exists $subcell ports $inner] && [dict get $subcell ports $inner direction] eq "out"} {
                lappend result [dict get $subcell name].$inner
            }
            lappend result {*}[drivers $subcell $inner]
        }
    }
    return $result
}

# the devices of a cell and of its instances, each with the record entry that sizes it
proc lusna::cell::flatten {cell} {
    set result {}
    foreach {name model terminals} [dict get $cell topology] {
        lappend result [dict create name $name model $model terminals $terminals instance "" \
            source [concat [dict get $cell sizes] [list $name]]]
    }
    if {![dict exists $cell instances]} {
        return $result
    }
    dict for {instance entry} [dict get $cell instances] {
        foreach device [flatten [dict get $cell subcells [dict get $entry cell]]] {
            set nets [lmap net [dict get $device terminals] {net_of $cell $instance $net}]
            lappend result [dict create name $instance[dict get $device name] model [dict get $device model] \
                terminals $nets instance $instance source [dict get $device source]]
        }
    }
    return $result
}

# the devices that belong to the cell itself, not to an instance
proc lusna::cell::own {devices} {
    set result {}
    foreach device $devices {
        if {![dict exists $device instance] || [dict get $device instance] eq ""} {
            lappend result $device
        }
    }
    return $result
}

# an instance's devices under their names, nets and instances in its own cell
proc lusna::cell::local_devices {cell devices instance} {
    set subcell [dict get $cell subcells [dict get $cell instances $instance cell]]
    set inside [dict create]
    foreach device [flatten $subcell] {
        dict set inside [dict get $device name] $device
    }
    set result {}
    foreach device $devices {
        if {[dict exists $device instance] && [dict get $device instance] eq $instance} {
            set name [string range [dict get $device name] [string length $instance] end]
            set local [dict get $inside $name]
            foreach key {name terminals instance} {
                dict set device $key [dict get $local $key]
            }
            lappend result $device
        }
    }
    return $result
}

# every cell below a composed one, each once, those deeper in first
proc lusna::cell::descendants {cell} {
    set result [dict create]
    if {![dict exists $cell subcells]} {
        return $result
    }
    dict for {name subcell} [dict get $cell subcells] {
        set result [dict merge $result [descendants $subcell]]
        dict set result $name $subcell
    }
    return $result
}

# the layout keys the engine draws from: merged ones for a composed cell
proc lusna::cell::layout_of {cell} {
    if {[dict exists $cell flat_layout]} {
        return [dict get $cell flat_layout]
    }
    return [dict get $cell layout]
}

# a pair of nets added to the mirror pairs, unless it is there already
proc lusna::cell::pair_up {path pairs left right} {
    if {$left eq $right || [mirror $pairs $left] eq $right} {
        return $pairs
    }
    foreach net [list $left $right] other [list $right $left] {
        set twin [mirror $pairs $net]
        if {$twin ne $net} {
            lusna::fail "$path: key 'layout pairs': $net is paired with $twin, and an instance pairs it with $other"
        }
    }
    return [concat $pairs [list $left $right]]
}

# rows of an instance's floorplan region under the names of the cell; with a right instance, each
# row of the left one is drawn whole on the left and the right one's devices mirror it
proc lusna::cell::expand_rows {entries left right region} {
    set result {}
    foreach entry $entries {
        set groups [lrange $entry 1 end]
        if {$right eq ""} {
            set row [list [lindex $entry 0]]
            foreach group $groups {
                lappend row [lmap name $group {string cat $left $name}]
            }
            lappend result $row
            continue
        }
        set names [concat {*}$groups]
        if {$region eq "capacitors"} {
            foreach name $names {
                lappend result [list side $left$name $right$name]
            }
        } else {
            lappend result [list side [lmap name $names {string cat $left $name}] \
                [lmap name $names {string cat $right $name}]]
        }
    }
    return $result
}

# the layout of a composed cell: its own keys merged with its instances', and their rows in place
proc lusna::cell::compose_layout {path cell} {
    set layout [dict get $cell layout]
    set instances [dict get $cell instances]
    set regions {edge p n resistors capacitors}

    # how each instance is drawn: on its own, or as the left or right half of a mirrored pair
    set roles [dict create]
    dict for {region entries} [dict get $layout floorplan] {
        set key "layout floorplan $region"
        if {[catch {llength $entries}]} {
            lusna::fail "$path: key '$key': not a list of rows"
        }
        foreach entry $entries {
            if {[catch {llength $entry}]} {
                lusna::fail "$path: key '$key': '$entry' is not a row"
            }
            if {[lindex $entry 0] ne "rows"} {
                continue
            }
            if {[llength $entry] ni {3 4}} {
                lusna::fail "$path: key '$key': '$entry' needs an instance, one of its regions and, to mirror it, a second instance"
            }
            lassign $entry - left from right
            foreach instance [list $left $right] {
                if {$instance ne "" && ![dict exists $instances $instance]} {
                    lusna::fail "$path: key '$key': '$entry': $instance is not an instance"
                }
            }
            if {$from ni $regions} {
                lusna::fail "$path: key '$key': '$entry': '$from' is not one of $regions"
            }
            set wanted [list $left [list alone ""]]
            if {$right ne ""} {
                set cells [list [dict get $instances $left cell] [dict get $instances $right cell]]
                if {$left eq $right || [lindex $cells 0] ne [lindex $cells 1]} {
                    lusna::fail "$path: key '$key': '$entry': $left and $right are not two instances of one cell"
                }
                set wanted [list $left [list left $right] $right [list right $left]]
            }
            foreach {instance role} $wanted {
                if {[dict exists $roles $instance] && [lindex [dict get $roles $instance] 0] ne $role} {
                    lusna::fail "$path: key '$key': '$entry' draws $instance otherwise than\
                        '[lindex [dict get $roles $instance] 1]'"
                }
                dict set roles $instance [list $role $entry]
            }
        }
    }

    # well and substrate
    dict for {instance entry} $instances {
        set sublayout [layout_of [dict get $cell subcells [dict get $entry cell]]]
        foreach key [supply_keys $sublayout] {
            set net [net_of $cell $instance [dict get $sublayout $key]]
            if {$net ne [dict get $layout $key]} {
                lusna::fail "$path: key 'instances $instance': the $key net of [dict get $entry cell]\
                    becomes $net, not the cell's [dict get $layout $key]"
            }
        }
    }

    # pairs, wide nets and the channel's left half
    set pairs [dict get $layout pairs]
    set wide [dict get $layout wide]
    set channel [dict get $layout channel]
    dict for {instance entry} $instances {
        set subcell [dict get $cell subcells [dict get $entry cell]]
        set sublayout [layout_of $subcell]
        set role [expr {[dict exists $roles $instance] ? [lindex [dict get $roles $instance] 0] : {alone ""}}]
        lassign $role side twin
        switch -- $side {
            alone {
                foreach {left right} [dict get $sublayout pairs] {
                    set pairs [pair_up $path $pairs [net_of $cell $instance $left] [net_of $cell $instance $right]]
                }
            }
            left {
                foreach net [concat [inner_nets $subcell] [dict keys [dict get $subcell ports]]] {
                    set pairs [pair_up $path $pairs [net_of $cell $instance $net] [net_of $cell $twin $net]]
                }
            }
        }
        foreach net [dict get $sublayout wide] {
            set net [net_of $cell $instance $net]
            if {$net ni $wide} {
                lappend wide $net
            }
        }
        if {$side eq "right"} {
            continue
        }
        set inner_pairs [dict get $sublayout pairs]
        dict for {net width} [dict get $sublayout channel] {
            set nets [list $net]
            if {$side eq "left" && [mirror $inner_pairs $net] ne $net} {
                lappend nets [mirror $inner_pairs $net]
            }
            foreach net $nets {
                set net [net_of $cell $instance $net]
                if {![dict exists $channel $net] || $width > [dict get $channel $net]} {
                    dict set channel $net $width
                }
            }
        }
    }

    # an instance's net that lands on the right half of a pair (a bank wired across the axis) takes
    # its twin's trunk, which the mirror gives it
    set own [dict keys [dict get $layout channel]]
    set rights [lmap {left right} $pairs {set right}]
    dict for {net width} $channel {
        if {$net in $own || $net ni $rights} {
            continue
        }
        set twin [mirror $pairs $net]
        if {![dict exists $channel $twin] || $width > [dict get $channel $twin]} {
            dict set channel $twin $width
        }
        dict unset channel $net
    }

    # the floorplan with every instance's rows in place
    set floorplan [dict create]
    foreach region $regions {
        set rows {}
        foreach entry [dict get $layout floorplan $region] {
            if {[lindex $entry 0] ne "rows"} {
                lappend rows $entry
                continue
            }
            lassign $entry - left from right
            set sublayout [layout_of [dict get $cell subcells [dict get $instances $left cell]]]
            lappend rows {*}[expand_rows [dict get $sublayout floorplan $from] $left $right $from]
        }
        dict set floorplan $region $rows
    }
    return [dict create well [dict get $layout well] substrate [dict get $layout substrate] \
        pairs $pairs wide $wide channel $channel floorplan $floorplan]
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
    set instances [expr {[dict exists $cell instances] ? [dict keys [dict get $cell instances]] : {}}]
    set taken [dict create]
    dict for {name place} $placement {
        if {![dict exists $devices $name] && $name ni $instances} {
            set where [expr {[llength $instances] ? "the topology or the instances" : "the topology"}]
            lusna::fail "$path: key 'schematic placement': $name is not in $where"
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
    foreach name $instances {
        if {![dict exists $placement $name]} {
            lusna::fail "$path: key 'schematic placement': instance $name has no place"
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

# the side a capacitor without a twin is drawn on: left, unless a net of it is on the right only.
# A capacitor across the axis (a net on each side only) is drawn on its first net's side, and its
# other plate's strap crosses the channel to the far trunk.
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
    foreach net $nets {
        if {[llength [trunk_sides $layout $net]] == 0} {
            return ""
        }
    }
    return [lindex [trunk_sides $layout [lindex $nets 0]] 0]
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
    if {[dict exists $cell instances]} {
        table $path "layout floorplan" [dict get $layout floorplan] {edge p n resistors capacitors}
        set layout [compose_layout $path $cell]
        set rights [lmap {left right} [dict get $layout pairs] {set right}]
        foreach net [dict keys [dict get $layout channel]] {
            if {$net in $rights} {
                lusna::fail "$path: key 'layout channel': $net is a right-hand name once the instances' pairs are added; the channel lists the left half"
            }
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

    set floorplan [table $path "layout floorplan" [dict get $layout floorplan] {edge p n resistors capacitors}]
    if {"well" in $supplies && [llength [dict get $floorplan p]] == 0} {
        lusna::fail "$path: key 'layout floorplan p': no row; the n-well and its ring are drawn round the p rows"
    }
    if {"well" ni $supplies && [llength [dict get $floorplan p]] > 0} {
        lusna::fail "$path: key 'layout well': empty, but p rows need an n-well"
    }
    set placed {}
    foreach region {edge p n resistors capacitors} {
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
    return $layout
}

# the supply keys the layout draws; a cell without p rows may leave its well empty
proc lusna::cell::supply_keys {layout} {
    if {[dict get $layout well] eq ""} {
        return substrate
    }
    return {well substrate}
}

# the region an edge row is drawn as, from its kind and its first device
proc lusna::cell::edge_region {entry devices} {
    set first [lindex $entry 1 0]
    set model [expr {[dict exists $devices $first] ? [lindex [dict get $devices $first] 0] : ""}]
    if {[lindex $entry 0] eq "single"} {
        return capacitors
    }
    if {$model eq ""} {
        return n
    }
    if {[lindex $entry 0] in {side cross} && [kind $model] eq "capacitor"} {
        return capacitors
    }
    if {[lindex $entry 0] in {side center} && [kind $model] eq "resistor"} {
        return resistors
    }
    return n
}

# one row of a region: its devices exist, belong there, mirror their twins and reach their trunks
proc lusna::cell::check_entry {path key region entry layout devices} {
    set kinds {edge {side center quad cross single} p {side center quad cross} n {side center quad cross}
        resistors {side center string} capacitors {side cross single}}
    set kind [lindex $entry 0]
    if {$kind ni [dict get $kinds $region]} {
        lusna::fail "$path: key '$key': '$entry' is not a row of [join [dict get $kinds $region] {, }]"
    }

    # the edge holds n rows, resistor rows and the capacitors beside them
    if {$region eq "edge"} {
        set region [edge_region $entry $devices]
    }
    set lefts {}
    set rights {}
    set centers {}
    switch -- $kind {
        side - cross {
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

    # side rows wire each half to its own trunks; other rows, and a cross row's nets without a
    # trunk on their own side, reach the trunks on either side. Only a capacitor's bottom plate
    # may cross, since its top strap runs level with its twin's. A net without any trunk is
    # local to one bus of one row, which the planner checks once the rows are packed.
    set own [expr {$kind eq "side"}]
    foreach name $names {
        lassign [dict get $devices $name] model terminals
        set nets [wired_nets $model $terminals]
        if {$kind eq "cross" && $region eq "capacitors"} {
            set sides [trunk_sides $layout [lindex $nets 0]]
            if {$name in $lefts && "L" ni $sides || $name in $rights && "R" ni $sides} {
                lusna::fail "$path: key 'layout channel': the top plate of $name, on [lindex $nets 0], has no trunk on its side"
            }
        }
        if {$kind eq "single"} {
            if {[capacitor_side $layout $nets] eq ""} {
                lusna::fail "$path: key 'layout channel': $name has no side with a trunk for each of [join $nets {, }]"
            }
            continue
        }
        foreach net $nets {
            set sides [trunk_sides $layout $net]
            if {[llength $sides] == 0 && $region ne "capacitors"} {
                continue
            }
            if {$own && ($name in $lefts && "L" ni $sides || $name in $rights && "R" ni $sides) || [llength $sides] == 0} {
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

# reference netlist of the cell, the one the xschem netlist must equal; a composed cell's
# instances call the subcircuits of their cells, which follow it
proc lusna::cell::spice {cell devices} {
    set lines [list ".subckt [dict get $cell name] [join [dict keys [dict get $cell ports]]]"]
    foreach device [own $devices] {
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
                ideal_resistor - ideal_capacitor {
                    lappend lines "$name [join $terminals] $value m=1"
                }
                default {
                    set total [expr {$w * $nf}]
                    lappend lines "X$name [join $terminals] sky130_fd_pr__$model W=$total L=$l nf=$nf m=$m"
                }
            }
        }
    }
    if {![dict exists $cell instances]} {
        lappend lines ".ends"
        return [join $lines \n]\n
    }

    set first [dict create]
    dict for {instance entry} [dict get $cell instances] {
        set subcell [dict get $cell subcells [dict get $entry cell]]
        set nets [lmap port [dict keys [dict get $subcell ports]] {net_of $cell $instance $port}]
        lappend lines "X$instance [join $nets] [dict get $entry cell]"
        if {![dict exists $first [dict get $entry cell]]} {
            dict set first [dict get $entry cell] $instance
        }
    }
    lappend lines ".ends"
    set text [join $lines \n]\n

    # each subcircuit once, though cells at two depths may call it
    set written [dict create]
    dict for {name instance} $first {
        set inner [spice [dict get $cell subcells $name] [local_devices $cell $devices $instance]]
        foreach block [regexp -all -inline {\.subckt \S+[^\n]*\n(?:[^\n]*\n)*?\.ends\n} $inner] {
            regexp {^\.subckt (\S+)} $block -> called
            if {![dict exists $written $called]} {
                dict set written $called 1
                append text \n $block
            }
        }
    }
    return $text
}
