namespace eval lusna::size {
    # the notch's design figures
    variable notch {
        switch_length  0.15
        width_first    300
    }
}

# switch quad, coupling capacitors and the mixer neighbour
proc lusna::size::notch {spec tables opamp bank cells} {
    variable notch
    set switch [switch_fingers [dict get $notch width_first]]
    dict set switch l [dict get $notch switch_length]
    set quad [dict create sizes [by_kind [dict get $cells quad] [dict create nfet $switch]] switch $switch \
        why [dict create width [format "first width %.0f um, before the depth model" [dict get $notch width_first]]]]

    set coupling_f [expr {[dict get $spec coupling_capacitance] * 1e-12}]
    set units [mim_units $coupling_f]
    set coupling [dict create sizes [by_kind [dict get $cells coupling] [dict create capacitor [dict remove $units value]]] \
        why [dict create value [format "%.2f pF a side, the specification's value" [expr {[dict get $units value] * 1e12}]]]]

    return [dict create quad $quad coupling $coupling notch [dict create sizes {}]]
}

# mixer neighbour: the notch's switches, and a resistor and capacitor a side for the filter input
proc lusna::size::mixer {spec switch cell} {
    variable pi
    set input [dict get $spec mixer_input]
    set resistance [expr {$input / 2.0}]
    set capacitance [expr {1.0 / (2 * $pi * [dict get $spec mixer_pole] * 1e6 * $resistance)}]
    set sizes [by_kind $cell [dict create nfet $switch \
        ideal_resistor [dict create value [format %.1f $resistance]] \
        ideal_capacitor [dict create value [format %.4g $capacitance]]]]
    return [dict create sizes $sizes why [dict create load [format "first load %.1f ohm a side, before the input model" $resistance]]]
}

# a switch of a total width in copies of at most 16 fingers, which the layout draws a row each
proc lusna::size::switch_fingers {total} {
    variable kit
    set copies [expr {max(1, int(ceil($total / (16.0 * [dict get $kit finger_width_max]))))}]
    return [fingers $total $copies]
}
