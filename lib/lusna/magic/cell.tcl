# coordinates here and in the calls are Magic's internal units of 5 nm
proc cell_begin {name} {
    global cell_defs
    array unset cell_defs
    drc off
    units internal
    snap internal
    cellname create $name
    load $name
}

proc cell_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# one generated device, placed by its own origin; equal parameters share one cell
proc cell_device {name gencell parameters x y orient} {
    global cell_defs
    set key [list $gencell $parameters]
    if {![info exists cell_defs($key)]} {
        box values 0 0 0 0
        magic::gencell $gencell $name {*}$parameters
        set def [instance list celldef $name]
        if {$def eq ""} {
            error "device $name: $gencell placed no cell"
        }
        select cell $name
        set size [box size]
        if {[lindex $size 0] <= 0 || [lindex $size 1] <= 0} {
            error "device $name: $gencell drew nothing for $parameters"
        }
        delete
        set cell_defs($key) $def
    }
    box values 0 0 0 0
    if {$orient eq "h"} {
        getcell $cell_defs($key) h child 0 0 parent $x $y
    } else {
        getcell $cell_defs($key) child 0 0 parent $x $y
    }
    identify $name
}

# a ring band of tap diffusion with contacts, li, mcon and met1, by its centre lines
proc cell_ring {diffusion contact x1 y1 x2 y2} {
    set half 80
    set inset 100
    foreach side [list \
            [list $x1 $y1 $x2 $y1 h] [list $x1 $y2 $x2 $y2 h] \
            [list $x1 $y1 $x1 $y2 v] [list $x2 $y1 $x2 $y2 v]] {
        lassign $side a b c d direction
        foreach layer [list $diffusion locali metal1] {
            cell_paint $layer [expr {$a - $half}] [expr {$b - $half}] \
                [expr {$c + $half}] [expr {$d + $half}]
        }
        if {$direction eq "h"} {
            set strip [list [expr {$a + $inset}] [expr {$b - 17}] [expr {$c - $inset}] [expr {$d + 17}]]
        } else {
            set strip [list [expr {$a - 17}] [expr {$b + $inset}] [expr {$c + 17}] [expr {$d - $inset}]]
        }
        cell_paint $contact {*}$strip
        cell_paint mcon {*}$strip
    }
}

# substrate guard ring round the whole cell, tied to the substrate net through the trunks
proc guard_ring_p {x1 y1 x2 y2} {
    cell_ring psd psc $x1 $y1 $x2 $y2
}

# n-well tap ring round the p devices, tied to the well net through the trunks
proc guard_ring_n {x1 y1 x2 y2} {
    cell_ring nsd nsc $x1 $y1 $x2 $y2
}

proc cell_port {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# draw, then write the cell, its generated devices and the GDS into the current folder
proc cell_run {procedure name} {
    global cell_defs
    if {[catch {$procedure} message]} {
        puts stderr "lusna layout error: $message"
        puts stderr $::errorInfo
        exit 1
    }
    if {[catch {
        load $name
        select top cell
        set defs {}
        foreach key [array names cell_defs] {
            lappend defs $cell_defs($key)
        }
        writeall force $name {*}[lsort -unique $defs]
        gds write $name
    } message]} {
        puts stderr "lusna layout error: $message"
        exit 1
    }
    exit 0
}
