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

test spec-wiring-missing "a specification without the baseband wiring fails naming the key" -body {
    load_error [variant {^baseband_wiring .*$} {}]
} -match glob -result {LUSNA {*variant.spec: key 'baseband_wiring' is missing}}

test spec-wiring-garbled "baseband wiring that is not a number fails naming the key" -body {
    load_error [variant {^baseband_wiring .*$} {baseband_wiring {0.o9 pF}}]
} -match glob -result {LUSNA {*variant.spec: key 'baseband_wiring': '0.o9' is not a number}}

test spec-wiring-unit "baseband wiring in fF fails naming the unit" -body {
    load_error [variant {^baseband_wiring .*$} {baseband_wiring {90 fF}}]
} -match glob -result {LUSNA {*key 'baseband_wiring': unit 'fF', expected 'pF'}}

test spec-wiring-range "baseband wiring at 20 pF loads and just past it fails" -body {
    list [dict get [lusna::spec::load [variant {^baseband_wiring .*$} {baseband_wiring {20 pF}}]] baseband_wiring] \
        [load_error [variant {^baseband_wiring .*$} {baseband_wiring {20.01 pF}}]] \
        [load_error [variant {^baseband_wiring .*$} {baseband_wiring {-0.01 pF}}]]
} -match glob -result {20 {LUSNA {*key 'baseband_wiring': 20.01 pF is outside 0 to 20 pF}} {LUSNA {*key 'baseband_wiring': -0.01 pF is outside 0 to 20 pF}}}

test spec-lead-range "a clock lead of 90 degrees loads and just past either end fails" -body {
    list [dict get [lusna::spec::load [variant {^clock_lead .*$} {clock_lead {90 deg}}]] clock_lead] \
        [load_error [variant {^clock_lead .*$} {clock_lead {90.01 deg}}]] \
        [load_error [variant {^clock_lead .*$} {clock_lead {-0.01 deg}}]]
} -match glob -result {90 {LUSNA {*key 'clock_lead': 90.01 deg is outside 0 to 90 deg}} {LUSNA {*key 'clock_lead': -0.01 deg is outside 0 to 90 deg}}}

test spec-lead-missing "a specification without the clock lead fails naming it" -body {
    load_error [variant {^clock_lead .*$} {}]
} -match glob -result {LUSNA {*variant.spec: key 'clock_lead' is missing}}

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

test spec-twice-key "a key set twice fails" -body {
    load_error [variant {^supply .*$} "supply {1.8 V}\nsupply {1.9 V}"]
} -match glob -result {LUSNA {*variant.spec: key 'supply' is set twice}}

test spec-twice-same "a key set twice to the same value fails" -body {
    load_error [variant {^inductance .*$} "inductance {4 uH}\ninductance {4 uH}"]
} -match glob -result {LUSNA {*variant.spec: key 'inductance' is set twice}}

test spec-twice-design "the design name set twice fails" -body {
    load_error [variant {^design .*$} "design notch433\ndesign other"]
} -match glob -result {LUSNA {*variant.spec: key 'design' is set twice}}

test spec-twice-corners "the corners set twice fail" -body {
    load_error [variant {^kit .*$} "kit sky130A\ncorners {tt {process tt temp 27 res nom cap nom}}"]
} -match glob -result {LUSNA {*variant.spec: key 'corners' is set twice}}

test spec-twice-corner "a corner named twice fails" -body {
    load_error [variant {^    ss_125 .*$} {    tt {process ss temp 125 res high cap high}}]
} -match glob -result {LUSNA {*variant.spec: key 'corners': corner 'tt' is set twice}}

test spec-twice-field "a corner field given twice fails" -body {
    load_error [variant {^    tt .*$} {    tt {process tt temp 27 res nom cap nom temp 30}}]
} -match glob -result {LUSNA {*variant.spec: key 'corners tt': field 'temp' is set twice}}

test spec-inf "infinity is not a number" -body {
    load_error [variant {^inductance .*$} {inductance {Inf uH}}]
} -match glob -result {LUSNA {*key 'inductance': 'Inf' is not a number}}

test spec-minus-inf "minus infinity is not a number" -body {
    load_error [variant {^desired_power .*$} {desired_power {-inf dBm}}]
} -match glob -result {LUSNA {*key 'desired_power': '-inf' is not a number}}

test spec-nan "NaN is not a number" -body {
    load_error [variant {^inductance .*$} {inductance {NaN uH}}]
} -match glob -result {LUSNA {*key 'inductance': 'NaN' is not a number}}

test spec-list-spaces "spaces between the list elements are fine" -body {
    dict get [lusna::spec::load [variant {^inductance .*$} {inductance {  4   uH }}]] inductance
} -result 4

test spec-number-spaces "spaces inside the number fail" -body {
    load_error [variant {^inductance .*$} {inductance {{ 4} uH}}]
} -match glob -result {LUSNA {*key 'inductance': ' 4' is not a plain decimal number}}

test spec-plain-integer "a plain integer loads" -body {
    dict get [lusna::spec::load [file join $cases good.spec]] clock_frequency
} -result 474

test spec-plain-negative "a negative plain integer loads" -body {
    dict get [lusna::spec::load [variant {^desired_power .*$} {desired_power {-40 dBm}}]] desired_power
} -result -40

test spec-plain-decimal "a plain decimal loads" -body {
    dict get [lusna::spec::load [variant {^common_mode .*$} {common_mode {0.35 V}}]] common_mode
} -result 0.35

test spec-plain-negative-decimal "a negative plain decimal loads" -body {
    dict get [lusna::spec::load [variant {^desired_power .*$} {desired_power {-50.5 dBm}}]] desired_power
} -result -50.5

test spec-plain-zero "a lone zero loads" -body {
    dict get [lusna::spec::load [variant {^swing_margin .*$} {swing_margin {0 mV}}]] swing_margin
} -result 0

test spec-hex "a hexadecimal number fails" -body {
    load_error [variant {^clock_frequency .*$} {clock_frequency {0x1DA MHz}}]
} -match glob -result {LUSNA {*variant.spec: key 'clock_frequency': '0x1DA' is not a plain decimal number}}

test spec-octal "an octal number fails" -body {
    load_error [variant {^inductance .*$} {inductance {0o4 uH}}]
} -match glob -result {LUSNA {*key 'inductance': '0o4' is not a plain decimal number}}

test spec-binary "a binary number fails" -body {
    load_error [variant {^inductance .*$} {inductance {0b100 uH}}]
} -match glob -result {LUSNA {*key 'inductance': '0b100' is not a plain decimal number}}

test spec-leading-zero "a leading zero fails" -body {
    load_error [variant {^inductance .*$} {inductance {010 uH}}]
} -match glob -result {LUSNA {*key 'inductance': '010' is not a plain decimal number}}

test spec-leading-zero-eight "a leading zero before 8 fails the same way" -body {
    load_error [variant {^inductance .*$} {inductance {08 uH}}]
} -match glob -result {LUSNA {*key 'inductance': '08' is not a plain decimal number}}

test spec-exponent "an exponent fails" -body {
    load_error [variant {^inductance .*$} {inductance {4e0 uH}}]
} -match glob -result {LUSNA {*key 'inductance': '4e0' is not a plain decimal number}}

test spec-plus "a leading plus fails" -body {
    load_error [variant {^inductance .*$} {inductance {+4 uH}}]
} -match glob -result {LUSNA {*key 'inductance': '+4' is not a plain decimal number}}

test spec-bare-fraction "a fraction without its zero fails" -body {
    load_error [variant {^common_mode .*$} {common_mode {.5 V}}]
} -match glob -result {LUSNA {*key 'common_mode': '.5' is not a plain decimal number}}

test spec-bare-point "a trailing point fails" -body {
    load_error [variant {^inductance .*$} {inductance {4. uH}}]
} -match glob -result {LUSNA {*key 'inductance': '4.' is not a plain decimal number}}

test spec-separator "a digit separator fails" -body {
    load_error [variant {^swing_margin .*$} {swing_margin {1_00 mV}}]
} -match glob -result {LUSNA {*key 'swing_margin': '1_00' is not a plain decimal number}}

test spec-temperature-plain "corner temperatures in plain decimals load" -body {
    set corners [dict get [lusna::spec::load [variant {^    tt .*$} {    tt {process tt temp 27.5 res nom cap nom}}]] corners]
    list [dict get $corners tt temp] [dict get $corners ff_m40 temp]
} -result {27.5 -40}

test spec-temperature-hex "a corner temperature in hexadecimal fails" -body {
    load_error [variant {^    ss_125 .*$} {    ss_125 {process ss temp 0x7D res high cap high}}]
} -match glob -result {LUSNA {*variant.spec: key 'corners ss_125': temp '0x7D' is not a plain decimal number}}

test spec-temperature-exponent "a corner temperature with an exponent fails" -body {
    load_error [variant {^    ss_125 .*$} {    ss_125 {process ss temp 1.25e2 res high cap high}}]
} -match glob -result {LUSNA {*key 'corners ss_125': temp '1.25e2' is not a plain decimal number}}

test spec-temperature-plus "a corner temperature with a leading plus fails" -body {
    load_error [variant {^    tt .*$} {    tt {process tt temp +27 res nom cap nom}}]
} -match glob -result {LUSNA {*key 'corners tt': temp '+27' is not a plain decimal number}}

test spec-temperature-nan "a corner temperature of NaN fails" -body {
    load_error [variant {^    tt .*$} {    tt {process tt temp NaN res nom cap nom}}]
} -match glob -result {LUSNA {*key 'corners tt': temp 'NaN' is not a number}}

test spec-temperature-bottom "just below the coldest corner temperature fails" -body {
    load_error [variant {^    ff_m40 .*$} {    ff_m40 {process ff temp -55.5 res low cap low}}]
} -match glob -result {LUSNA {*key 'corners ff_m40': temp '-55.5' is not a temperature from -55 to 150 C}}

cleanupTests
