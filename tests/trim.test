package require tcltest
namespace import tcltest::*
package require lusna

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# an op-amp of a0 1e5, a1 1e3, fu 100 MHz, gm2 10 mS, and no second pole or zero
proc plain_model {} {
    dict create a0 1e5 a1 1e3 fu 1e8 p2 1e18 zero -1e18 gm2 0.01
}

test trim-zin-low "far below the dominant pole Zin is RF/a0 + 1/(a1 gm2), by hand" -body {
    # (1000 + 1e4)/(1 + 1e5) = 0.10999 ohm
    set z [lusna::size::zin 1.0 [plain_model] 1000 0]
    list [near [lindex $z 0] 0.10999 1e-4] [near [lindex $z 1] 0 1e-3]
} -result {1 1}

test trim-zin-inductance "at 1 MHz Zin is 0.220 + j10.998 ohm, by hand" -body {
    # A = 1e5/(1 + j1000), Zout = 100 + 9900/(1 + j1000); (1100.01 - j9.9)/(1.1 - j99.9999)
    set z [lusna::size::zin 1e6 [plain_model] 1000 0]
    list [near [lindex $z 0] 0.21998 2e-4] [near [lindex $z 1] 10.9977 2e-3]
} -result {1 1}

test trim-inductance-formula "the inductance lies within 0.1 % of (RF + 1/gm2)/(2 pi fu)" -body {
    set l [lusna::size::inductance_at 1e6 [plain_model] 1000 0]
    near [expr {$l / (1100 / (2 * 3.14159265358979 * 1e8))}] 1.0 1e-3
} -result 1

test trim-lead "a lead capacitor across RF lowers the inductance" -body {
    expr {[lusna::size::inductance_at 1e6 [plain_model] 1000 3e-12] < [lusna::size::inductance_at 1e6 [plain_model] 1000 0]}
} -result 1

test trim-rf-for "bisection finds the RF of the target inductance" -body {
    set rf [lusna::size::rf_for 1e6 4e-6 [plain_model] 0]
    list [near [lusna::size::inductance_at 1e6 [plain_model] $rf 0] 4e-6 1e-12] [near $rf [expr {4e-6 * 2 * 3.14159265358979 * 1e8 - 100}] 5]
} -result {1 1}

test trim-rf-for-out-of-reach "a target beyond 100 kohm of RF fails" -body {
    lusna::size::rf_for 1e6 1e-3 [plain_model] 0
} -returnCodes error -match glob -result {inductance: * is out of reach below 100000 ohm}

# a string of three units with taps after the first and the third
proc small_bank {switches} {
    dict create name small topology [list \
        R1 res_high_po {OUT A VSS} R2 res_high_po {A B VSS} R3 res_high_po {B C VSS} \
        RD1 res_high_po {VSS VSS VSS} {*}$switches]
}

test trim-taps "units from the output to each tap, in code order" -body {
    lusna::size::taps [small_bank {S0 nfet_01v8 {A G0 BB VSS} S1 nfet_01v8 {C G1 BB VSS}}]
} -result {1 3}

test trim-taps-listed-backwards "the switches may be listed in any order" -body {
    lusna::size::taps [small_bank {S1 nfet_01v8 {C G1 BB VSS} S0 nfet_01v8 {A G0 BB VSS}}]
} -result {1 3}

test trim-taps-not-rising "a later code on a nearer tap fails" -body {
    lusna::size::taps [small_bank {S0 nfet_01v8 {C G0 BB VSS} S1 nfet_01v8 {A G1 BB VSS}}]
} -returnCodes error -result {small: the tap of G1 is not beyond the tap of G0}

test trim-taps-gap "a missing code fails" -body {
    lusna::size::taps [small_bank {S0 nfet_01v8 {A G0 BB VSS} S2 nfet_01v8 {C G2 BB VSS}}]
} -returnCodes error -result {small: no switch on G1}

test trim-taps-off-string "a tap off the string fails" -body {
    lusna::size::taps [small_bank {S0 nfet_01v8 {A G0 BB VSS} S1 nfet_01v8 {D G1 BB VSS}}]
} -returnCodes error -result {small: the tap of G1 (D) is not on the string from OUT}

test trim-taps-not-switch "a transistor that is not a tap switch fails" -body {
    lusna::size::taps [small_bank {S0 nfet_01v8 {A G0 VSS VSS}}]
} -returnCodes error -match glob -result {small: S0 is not a tap switch*}

test trim-nearest-first "the nearest code is found when it comes first" -body {
    lusna::size::nearest_code {3.95 4.3 4.8} 4.0
} -result 0

test trim-nearest-last "the nearest code is found when it comes last" -body {
    lusna::size::nearest_code {3.2 3.7 4.02} 4.0
} -result 2

test trim-nearest-empty "no inductance fails" -body {
    lusna::size::nearest_code {} 4.0
} -returnCodes error -result {nearest code: no inductance}

test trim-step-first "the largest step is found at the bottom" -body {
    format %.3f [lusna::size::largest_step {100 117 130 140}]
} -result 1.170

test trim-step-last "the largest step is found at the top" -body {
    format %.3f [lusna::size::largest_step {100 110 120 140}]
} -result 1.167

test trim-step-garbled "a resistance that is not positive fails" -body {
    lusna::size::largest_step {0 110}
} -returnCodes error -result {tap steps: resistance 0 is not positive}

test trim-unit "a unit of 0.84 um at 5.73 um is 120.4 ohm with its heads, by hand" -body {
    # 325 (0.84 + 0.247)/5.73 + 345.8/(5.73 + 0.156) = 61.66 + 58.75
    format %.1f [lusna::size::unit_ohm 0.84 5.73]
} -result 120.4

test trim-unit-round-trip "the drawn length of a unit gives the unit back" -body {
    near [lusna::size::unit_ohm [lusna::size::unit_length 130] 5.73] 130 0.05
} -result 1

test trim-unit-short "a unit shorter than the 0.51 um the generator draws cleanly fails" -body {
    lusna::size::unit_length 100
} -returnCodes error -match glob -result {trim: a unit of 100 ohm needs 0.* um of res_high_po at w 5.73, below 0.51 um*}

test trim-unit-just-long "a unit just above 0.51 um is drawn" -body {
    expr {[lusna::size::unit_length [lusna::size::unit_ohm 0.52 5.73]] >= 0.51}
} -result 1

# two corners' predicted trim figures around the limits
proc trim_row {row corner figure value} {
    set spec [dict create inductance 4 inductance_tolerance 10 series_loss_max 30 trim_span_min 2]
    set typical [dict create l_trimmed_uh 4.0 r_series_ohm 1.0 step_max 1.1 span 2.2]
    set predicted [dict create tt $typical ss_125 $typical]
    dict set predicted $corner $figure $value
    set margins [lusna::size::trim_margins $spec $predicted]
    list [dict get $margins $row corner] [expr {[dict get $margins $row margin] < 0}]
}

test trim-margin-low-inside "inductance just above 3.6 uH passes" -body {
    trim_row inductance_low ss_125 l_trimmed_uh 3.601
} -result {ss_125 0}

test trim-margin-low-outside "inductance just below 3.6 uH is a predicted miss" -body {
    trim_row inductance_low ss_125 l_trimmed_uh 3.599
} -result {ss_125 1}

test trim-margin-high-outside "inductance just above 4.4 uH at the first corner is a predicted miss" -body {
    trim_row inductance_high tt l_trimmed_uh 4.401
} -result {tt 1}

test trim-margin-loss "a loss just past 30 ohm is a predicted miss" -body {
    list [trim_row series_loss ss_125 r_series_ohm 29.99] [trim_row series_loss ss_125 r_series_ohm 30.01]
} -result {{ss_125 0} {ss_125 1}}

test trim-margin-step "a step just past 1.16 is a predicted miss" -body {
    list [trim_row trim_step tt step_max 1.159] [trim_row trim_step tt step_max 1.161]
} -result {{tt 0} {tt 1}}

test trim-margin-span "a span just under 2 at typical is a predicted miss" -body {
    list [trim_row trim_span tt span 2.001] [trim_row trim_span tt span 1.999]
} -result {{tt 0} {tt 1}}

test trim-margin-no-typical "a specification without tt fails the span" -body {
    set spec [dict create inductance 4 inductance_tolerance 10 series_loss_max 30 trim_span_min 2]
    lusna::size::trim_margins $spec {ss_125 {l_trimmed_uh 4.0 r_series_ohm 1.0 step_max 1.1 span 2.2}}
} -returnCodes error -result {trim span: the specification has no tt corner}

test trim-by-kind "devices take the size of their kind" -body {
    set cell [dict create name small topology {M1 nfet_01v8 {A B C VSS} M2 pfet_01v8 {A B C VDDA} C1 cap_mim_m3_1 {A B}}]
    lusna::size::by_kind $cell {nfet {w 1} pfet {w 2} capacitor {w 3}}
} -result {M1 {w 1} M2 {w 2} C1 {w 3}}

test trim-by-kind-missing "a device kind without a rule fails" -body {
    lusna::size::by_kind [dict create name small topology {R1 res_high_po {A B VSS}}] {nfet {w 1}}
} -returnCodes error -result {small: R1 (res_high_po) has no size rule}

test trim-supply-order "the worst corner of op-amp and bias together is found in either order" -body {
    set spec [dict create quiescent_current_max 3]
    set first [lusna::size::supply_margin $spec {a {iq_ma 2.60} b {iq_ma 2.50}} {a {iq_ua 40} b {iq_ua 45}}]
    set second [lusna::size::supply_margin $spec {b {iq_ma 2.50} a {iq_ma 2.60}} {b {iq_ua 45} a {iq_ua 40}}]
    list [dict get $first corner] [dict get $first predicted] [dict get $second corner] [dict get $second margin]
} -result {a 2.640 a 0.360}

test trim-supply-just-past "2.96 mA and 41 uA of bias is a predicted miss of 1 uA" -body {
    dict get [lusna::size::supply_margin [dict create quiescent_current_max 3] {tt {iq_ma 2.96}} {tt {iq_ua 41}}] margin
} -result -0.001

test trim-supply-missing "a corner without the bias's current fails" -body {
    lusna::size::supply_margin [dict create quiescent_current_max 3] {tt {iq_ma 2.0} ss_125 {iq_ma 2.0}} {tt {iq_ua 40}}
} -returnCodes error -result {quiescent current: the bias has no predicted current at ss_125}

test trim-top-reach "a top tap just over the highest need passes, just under it fails" -body {
    set over [lusna::size::top_reach {13 36} 54.0 1943.9 ff_m40]
    catch {lusna::size::top_reach {13 36} 54.0 1944.1 ff_m40} message
    list $over $message
} -result {1944.0 {trim: the top tap reaches 1944 ohm, under the need of ff_m40 (1944 ohm); the string needs more units above its lowest tap}}

test trim-switch-junction "a 5 um switch of one finger at tt and 27 C, off and on, by hand" -body {
    # off: 0.390 x 5 + 0.398 x 5 = 3.94 fF; on: 2 x 0.390 x 5 + 0.398 x 10 + 7.64 x 5 x 0.15 = 13.61 fF
    set figures [lusna::size::diffusion_at {process tt temp 27}]
    set size {w 5 nf 1 m 1}
    list [format %.2f [lusna::size::switch_junction_ff $figures $size 0.15 off]] \
        [format %.2f [lusna::size::switch_junction_ff $figures $size 0.15 on]]
} -result {3.94 13.61}

test trim-switch-share "the widest tap switch within 0.08 pF binds at ss, whichever corner comes first" -body {
    # ss at 125 C: on 2 x 0.401 + 2 x 0.474 + 7.72 x 0.15 = 2.908 fF/um, seven off 7 x 0.875 = 6.125 fF/um,
    # so 8.85 um holds 79.9 fF and 8.86 um would take 80.03 fF
    set tt {process tt temp 27}
    set ss {process ss temp 125}
    list [lusna::size::tap_switch_width [dict create corners [dict create tt $tt ss $ss]] 8] \
        [lusna::size::tap_switch_width [dict create corners [dict create ss $ss tt $tt]] 8]
} -result {{8.85 ss 0.080} {8.85 ss 0.080}}

test trim-switch-garbled "a corner of a process without diffusion figures fails naming the process" -body {
    lusna::size::tap_switch_width [dict create corners {tt {process tt temp 27} odd {process nokit temp 27}}] 8
} -returnCodes error -result {baseband: no diffusion figures for process nokit}

test trim-switch-temperature "a corner whose temperature is missing or not a number fails naming the corner" -body {
    list [catch {lusna::size::tap_switch_width {corners {tt {process tt temp hot}}} 8} message] $message \
        [catch {lusna::size::tap_switch_width {corners {tt {process tt}}} 8} message] $message
} -result {1 {baseband: corner 'process tt temp hot' has no temperature in C} 1 {baseband: corner 'process tt' has no temperature in C}}

test trim-switch-none "a share that no switch fits fails naming the share" -body {
    set saved $lusna::size::trim
    dict set lusna::size::trim switch_share_pf 0.0001
    set status [catch {lusna::size::tap_switch_width [dict create corners {tt {process tt temp 27}}] 8} message]
    set lusna::size::trim $saved
    list $status $message
} -result {1 {trim: no tap switch fits the 0.0001 pF share of the baseband node}}

cleanupTests
