namespace eval lusna::wiring {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# wiring capacitance of nets in an extracted netlist: every capacitor line with a terminal on a
# piece of the net, whose name is the net's followed by "__" and the piece, in either case
proc lusna::command::wiring {args} {
    if {[llength $args] < 2} {
        lusna::fail "usage: lusna wiring NETLIST NET ?NET ...?"
    }
    set path [lindex $args 0]
    set nets [lrange $args 1 end]
    set totals [lusna::wiring::totals $path $nets]
    foreach net $nets {
        puts [format "%s_wiring_pf = %.5f" [string tolower $net] [expr {[dict get $totals $net] * 1e12}]]
    }
}

proc lusna::wiring::totals {path nets} {
    if {![file readable $path]} {
        lusna::fail "$path: netlist not found"
    }
    set totals [dict create]
    set counts [dict create]
    foreach net $nets {
        dict set totals $net 0.0
        dict set counts $net 0
    }
    set channel [open $path]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            close $channel
            lusna::fail "$path line $number: capacitor '[lindex $fields 0]' has no value"
        }
        lassign $fields - first second text
        if {[catch {value $text} farad]} {
            close $channel
            lusna::fail "$path line $number: capacitor [lindex $fields 0] has the value '$text', not a number"
        }
        foreach net $nets {
            if {[on_net $first $net] || [on_net $second $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $farad}]
                dict incr counts $net
            }
        }
    }
    close $channel
    foreach net $nets {
        if {[dict get $counts $net] == 0} {
            lusna::fail "$path: no capacitor on net $net"
        }
    }
    return $totals
}

proc lusna::wiring::on_net {node net} {
    set node [string tolower $node]
    set net [string tolower $net]
    return [expr {$node eq $net || [string match "${net}__*" $node]}]
}

# a SPICE number with an optional scale suffix; letters after it that are no suffix are a unit,
# as SPICE reads them
proc lusna::wiring::value {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa tail]} {
        error "not a number"
    }
    set tail [string tolower $tail]
    foreach {suffix scale} $suffixes {
        if {[string match $suffix* $tail]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}
