package require tcltest
namespace import tcltest::*
package require lusna

set cases [file join [file dirname [file normalize [info script]]] cases]
set good [lusna::files::slurp [file join $cases good.spec]]

# a copy of the good specification with one line replaced
proc variant {pattern replacement} {
    set text [regsub -line $pattern $::good $replacement]
    if {$text eq $::good} {
        error "variant: '$pattern' matched nothing"
    }
    set path [makeFile $text variant.spec]
    return $path
}

proc load_error {path} {
    if {![catch {lusna::spec::load $path} message options]} {
        return "loaded"
    }
    return [list [dict get $options -errorcode] $message]
}

test spec-good "the good specification loads with units stripped" -body {
    set spec [lusna::spec::load [file join $cases good.spec]]
    list [dict get $spec inductance] [dict get $spec supply] [dict keys [dict get $spec corners]]
} -result {4 1.8 {tt ss_125 ff_m40 ff_125}}

test spec-missing-file "a missing file names the path" -body {
    load_error [file join $cases no_such.spec]
} -match glob -result {LUSNA {*no_such.spec: cannot read*}}

test spec-missing-key "a missing key is named" -body {
    load_error [variant {^inductance .*$} {}]
} -match glob -result {LUSNA {*variant.spec: key 'inductance' is missing}}

test spec-unknown-key "an unknown key is named" -body {
    load_error [variant {^supply .*$} "supply {1.8 V}\ninductence {4 uH}"]
} -match glob -result {LUSNA {*: unknown key 'inductence'}}

test spec-garbled-number "a value that is not a number fails" -body {
    load_error [variant {^inductance .*$} {inductance {4u uH}}]
} -match glob -result {LUSNA {*key 'inductance': '4u' is not a number}}

test spec-garbled-list "an unbalanced brace fails before anything else" -body {
    load_error [variant {^inductance .*$} "inductance \{4 uH"]
} -match glob -result {LUSNA {*not a list of keys and values}}

test spec-no-unit "a bare number fails" -body {
    load_error [variant {^inductance .*$} {inductance 4}]
} -match glob -result {LUSNA {*key 'inductance': expected {value uH}*}}

test spec-wrong-unit "a wrong unit fails" -body {
    load_error [variant {^inductance .*$} {inductance {4 nH}}]
} -match glob -result {LUSNA {*key 'inductance': unit 'nH', expected 'uH'}}

test spec-supply-top-inside "the highest supply loads" -body {
    dict get [lusna::spec::load [variant {^supply .*$} {supply {1.95 V}}]] supply
} -result 1.95

test spec-supply-top-outside "just above the highest supply fails" -body {
    load_error [variant {^supply .*$} {supply {1.96 V}}]
} -match glob -result {LUSNA {*key 'supply': 1.96 V is outside 1.6 to 1.95 V}}

test spec-supply-bottom-inside "the lowest supply loads" -body {
    dict get [lusna::spec::load [variant {^supply .*$} {supply {1.6 V}}]] supply
} -result 1.6

test spec-supply-bottom-outside "just below the lowest supply fails" -body {
    load_error [variant {^supply .*$} {supply {1.59 V}}]
} -match glob -result {LUSNA {*key 'supply': 1.59 V is outside*}}

test spec-blocker-order "a highest blocker below the binding level fails" -body {
    load_error [variant {^blocker_power_max .*$} {blocker_power_max {-21 dBm}}]
} -match glob -result {LUSNA {*key 'blocker_power_max': below blocker_power}}

test spec-wrong-kit "a kit the tool does not know fails" -body {
    load_error [variant {^kit .*$} {kit nokit}]
} -match glob -result {LUSNA {*key 'kit': 'nokit' is not a kit*}}

test spec-bad-process "a corner with an unknown process fails" -body {
    load_error [variant {^    ss_125 .*$} {    ss_125 {process xx temp 125 res high cap high}}]
} -match glob -result {LUSNA {*key 'corners ss_125': process 'xx'*}}

test spec-bad-temperature "a corner above 150 C fails" -body {
    load_error [variant {^    ss_125 .*$} {    ss_125 {process ss temp 151 res high cap high}}]
} -match glob -result {LUSNA {*key 'corners ss_125': temp '151'*}}

test spec-corner-field "a corner without its resistor corner fails" -body {
    load_error [variant {^    ss_125 .*$} {    ss_125 {process ss temp 125 cap high}}]
} -match glob -result {LUSNA {*key 'corners ss_125': field 'res' is missing}}

test spec-no-typical "corners without tt fail" -body {
    load_error [variant {^    tt .*$} {}]
} -match glob -result {LUSNA {*no typical corner 'tt'}}

test spec-not-evaluated "a command in a value is data, not run" -body {
    set marker [file join [temporaryDirectory] evaluated]
    file delete $marker
    load_error [variant {^inductance .*$} "inductance \{\[exec touch $marker\] uH\}"]
    file exists $marker
} -result 0

cleanupTests
