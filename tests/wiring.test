package require tcltest
namespace import tcltest::*
package require lusna

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc garbled {name line} {
    makeFile [string map [list "Cw4 bbn__z 0 85.1e-15" $line] [lusna::files::slurp [file join $::cases wiring.spice]]] $name
}

test wiring-sum "each net sums its pieces' capacitors, a coupling capacitor on both nets, in either case" -body {
    set totals [lusna::wiring::totals [file join $cases wiring.spice] {BBP BBN}]
    # BBP: 40 + 5 + 10 fF; BBN: 5 + 85.1 fF, just past 0.09 pF
    list [near [dict get $totals BBP] 55e-15 1e-20] [near [dict get $totals BBN] 90.1e-15 1e-20]
} -result {1 1}

test wiring-other-nets "nets whose names only begin with the net's are left out" -body {
    set totals [lusna::wiring::totals [file join $cases wiring.spice] {RFP}]
    near [dict get $totals RFP] 2.5e-12 1e-18
} -result 1

test wiring-print "the command prints each net's wiring in pF under its lower-case name" -body {
    lusna::command::wiring [file join $cases wiring.spice] BBN BBP
} -output "bbn_wiring_pf = 0.09010\nbbp_wiring_pf = 0.05500\n"

test wiring-values "a value takes its scale suffix, and letters that are no suffix are a unit" -body {
    lmap text {1.5p 2meg 3MEG 1e-15 10fF 4 .5n 7ohm} {format %.4g [lusna::wiring::value $text]}
} -result {1.5e-12 2e+06 3e+06 1e-15 1e-14 4 5e-10 7}

test wiring-missing-net "a net with no capacitor fails naming it" -body {
    catch {lusna::wiring::totals [file join $cases wiring.spice] {BBP VCM}} message options
    list [dict get $options -errorcode] $message
} -match glob -result {LUSNA {*wiring.spice: no capacitor on net VCM}}

test wiring-garbled-value "a capacitor whose value is no number fails naming the line" -body {
    catch {lusna::wiring::totals [garbled bad_value.spice "Cw4 bbn__z 0 8x5.1f"] {BBN}} message
    set message
} -match glob -result {*bad_value.spice line 8: capacitor Cw4 has the value '8x5.1f', not a number}

test wiring-no-value "a capacitor line without a value fails naming the line" -body {
    catch {lusna::wiring::totals [garbled no_value.spice "Cw4 bbn__z 0"] {BBN}} message
    set message
} -match glob -result {*no_value.spice line 8: capacitor 'Cw4' has no value}

test wiring-missing-file "a missing netlist fails naming it" -body {
    catch {lusna::wiring::totals [file join $cases none.spice] {BBP}} message
    set message
} -match glob -result {*none.spice: netlist not found}

test wiring-usage "a netlist without a net fails with the usage" -body {
    catch {lusna::command::wiring [file join $cases wiring.spice]} message
    set message
} -result {usage: lusna wiring NETLIST NET ?NET ...?}

cleanupTests
