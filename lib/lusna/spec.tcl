namespace eval lusna::spec {
    # key {unit least greatest}
    variable schema {
        clock_frequency       {MHz 100 1000}
        desired_frequency     {MHz 100 1000}
        desired_power         {dBm -100 0}
        blocker_power         {dBm -60 0}
        blocker_power_max     {dBm -60 0}
        port_resistance       {ohm 10 1000}
        port_turns_ratio      {ratio 1 10}
        supply                {V 1.6 1.95}
        common_mode           {V 0.2 0.9}
        inductance            {uH 0.1 100}
        inductance_tolerance  {% 1 50}
        inductance_frequency  {MHz 0.01 100}
        series_loss_max       {ohm 1 1000}
        loss_frequency        {kHz 1 10000}
        trim_bits             {bit 1 6}
        trim_span_min         {ratio 1 10}
        attenuation_min       {dB 1 60}
        desired_loss_max      {dB 0.1 20}
        quiescent_current_max {mA 0.1 50}
        offset_sigma_max      {mV 0.05 20}
        phase_margin_min      {deg 30 90}
        swing_margin          {mV 0 500}
        baseband_capacitance  {pF 0 20}
        baseband_wiring       {pF 0 20}
        coupling_capacitance  {pF 1 200}
        bias_current          {uA 1 200}
        mixer_lo_frequency    {MHz 100 1000}
        mixer_input           {ohm 10 10000}
        mixer_pole            {MHz 1 2000}
        attenuation_margin    {dB 0 10}
        clock_edge            {ps 10 500}
        clock_overlap         {ps 0 500}
        clock_lead            {deg 0 90}
    }
    variable kits {sky130A}
    variable processes {tt ss ff sf fs}
    variable rc_corners {low nom high}
}

# read as data: the file is one Tcl dict and is never evaluated
proc lusna::spec::load {path} {
    variable schema
    if {![file readable $path]} {
        lusna::fail "$path: cannot read the specification"
    }
    set text [lusna::files::slurp $path]
    if {[catch {dict size $text}]} {
        lusna::fail "$path: not a list of keys and values"
    }

    set spec [dict create]
    foreach {key value} $text {
        if {[dict exists $spec $key]} {
            lusna::fail "$path: key '$key' is set twice"
        }
        switch -- $key {
            design {
                if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                    lusna::fail "$path: key 'design': '$value' is not a lower-case name"
                }
                dict set spec design $value
            }
            kit {
                dict set spec kit [check_kit $path $value]
            }
            corners {
                dict set spec corners [check_corners $path $value]
            }
            default {
                if {![dict exists $schema $key]} {
                    lusna::fail "$path: unknown key '$key'"
                }
                dict set spec $key [check_quantity $path $key $value]
            }
        }
    }

    foreach key [concat design kit corners [dict keys $schema]] {
        if {![dict exists $spec $key]} {
            lusna::fail "$path: key '$key' is missing"
        }
    }
    if {[dict get $spec blocker_power_max] < [dict get $spec blocker_power]} {
        lusna::fail "$path: key 'blocker_power_max': below blocker_power"
    }
    dict set spec path $path
    return $spec
}

proc lusna::spec::check_kit {path value} {
    variable kits
    if {$value ni $kits} {
        lusna::fail "$path: key 'kit': '$value' is not a kit this tool knows ([join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $value]]} {
        lusna::fail "$path: key 'kit': $value is not installed under \$PDK_ROOT"
    }
    return $value
}

proc lusna::spec::check_quantity {path key value} {
    variable schema
    lassign [dict get $schema $key] unit least greatest
    if {[catch {llength $value} count] || $count != 2} {
        lusna::fail "$path: key '$key': expected {value $unit}, got '$value'"
    }
    lassign $value number given
    check_number "$path: key '$key':" $number
    if {$given ne $unit} {
        lusna::fail "$path: key '$key': unit '$given', expected '$unit'"
    }
    if {$number < $least || $number > $greatest} {
        lusna::fail "$path: key '$key': $number $unit is outside $least to $greatest $unit"
    }
    return $number
}

# plain decimals only, where Tcl would also take hex, exponents, Inf and NaN
proc lusna::spec::check_number {where number} {
    if {[regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $number]} {
        return
    }

    # 08 is bad octal to Tcl 8.6 and 1_000 a number only to Tcl 9, so both are tidied first
    set tidied [string map {_ {}} [regsub {^([-+]?)0+([0-9])} $number {\1\2}]]
    if {[string is double -strict $tidied] && ![regexp -nocase {inf|nan} $number]} {
        lusna::fail "$where '$number' is not a plain decimal number"
    }
    lusna::fail "$where '$number' is not a number"
}

proc lusna::spec::check_corners {path value} {
    variable processes
    variable rc_corners
    if {[catch {dict size $value} count] || $count == 0} {
        lusna::fail "$path: key 'corners': expected a dict of named corners"
    }
    set corners [dict create]
    foreach {name corner} $value {
        set where "$path: key 'corners $name'"
        if {[dict exists $corners $name]} {
            lusna::fail "$path: key 'corners': corner '$name' is set twice"
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            lusna::fail "$where: not a lower-case name"
        }
        if {[catch {dict size $corner}]} {
            lusna::fail "$where: not a dict"
        }
        set fields {}
        foreach {field -} $corner {
            if {$field ni {process temp res cap}} {
                lusna::fail "$where: unknown field '$field'"
            }
            if {$field in $fields} {
                lusna::fail "$where: field '$field' is set twice"
            }
            lappend fields $field
        }
        foreach field {process temp res cap} {
            if {![dict exists $corner $field]} {
                lusna::fail "$where: field '$field' is missing"
            }
        }
        if {[dict get $corner process] ni $processes} {
            lusna::fail "$where: process '[dict get $corner process]' is not one of $processes"
        }
        set temp [dict get $corner temp]
        check_number "$where: temp" $temp
        if {$temp < -55 || $temp > 150} {
            lusna::fail "$where: temp '$temp' is not a temperature from -55 to 150 C"
        }
        foreach field {res cap} {
            if {[dict get $corner $field] ni $rc_corners} {
                lusna::fail "$where: $field '[dict get $corner $field]' is not one of $rc_corners"
            }
        }
        dict set corner name $name
        dict set corners $name $corner
    }
    if {![dict exists $corners tt]} {
        lusna::fail "$path: key 'corners': no typical corner 'tt'"
    }
    return $corners
}
