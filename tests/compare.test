package require tcltest
namespace import tcltest::*
package require lusna

set cases [file join [file dirname [file normalize [info script]]] cases]
set record [file join $cases inductor.record]
set values [file join $cases inductor_values.csv]
set pending [file join $cases inductor.pending]
set good_record [lusna::files::slurp $record]

proc values_file {name args} {
    makeFile [join [linsert $args 0 row,where,value,unit,netlist] \n] $name
}

# one corner at code 4, where the record predicts 4.000 uH and 0.100 ohm
proc tt_values {inductance loss} {
    values_file tt.csv "inductance,tt,$inductance,uH,layout" "series_loss,tt,$loss,ohm,layout" "trim_code,tt,4,,layout"
}

# a copy of the case record with one line replaced
proc record_file {pattern replacement} {
    set text [regsub -line $pattern $::good_record $replacement]
    if {$text eq $::good_record} {
        error "record_file: '$pattern' matched nothing"
    }
    makeFile $text variant.record
}

proc keys {result} {
    dict keys [dict get $result disagreements]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    list [dict get $options -errorcode] $message
}

# model agreement

test compare-cases "the case files agree at both corners" -body {
    set result [lusna::compare::model $record $values]
    list [lmap corner [dict get $result corners] {dict get $corner name}] [keys $result]
} -result {{tt ss_125} {}}

test compare-ratio "the ratios at tt by hand" -body {
    # code 4 predicts 4.000 uH and 0.100 ohm; 4.000 / 4.300 = 0.93023 and 0.100 / 0.0935 = 1.06952
    set corner [lindex [dict get [lusna::compare::model $record [tt_values 4.300 0.0935]] corners] 0]
    list [dict get $corner code] [format %.5f [dict get $corner l_ratio]] [format %.5f [dict get $corner r_ratio]]
} -result {4 0.93023 1.06952}

test compare-exponent "values as ngspice prints them, with exponents" -body {
    set corner [lindex [dict get [lusna::compare::model $record [tt_values 4.300000e+00 9.35e-02]] corners] 0]
    list [dict get $corner l_simulated] [format %.5f [dict get $corner l_ratio]] [format %.5f [dict get $corner r_ratio]]
} -result {4.300000e+00 0.93023 1.06952}

test compare-code-index "the prediction is taken at the bench's own code, not the record's" -body {
    set path [values_file code.csv inductance,tt,4.75,uH,layout series_loss,tt,0.115,ohm,layout trim_code,tt,6,,layout]
    set corner [lindex [dict get [lusna::compare::model $record $path] corners] 0]
    list [dict get $corner l_predicted] [dict get $corner r_predicted] [dict get $corner l_ratio]
} -result {4.750 0.115 1.0}

test compare-inductance-above-inside "a prediction 14.9 % above the simulation agrees" -body {
    # (4.000 - 3.4813) / 3.4813 = 0.14899
    keys [lusna::compare::model $record [tt_values 3.4813 0.1]]
} -result {}

test compare-inductance-above-past "a prediction 15.1 % above the simulation disagrees" -body {
    # (4.000 - 3.4752) / 3.4752 = 0.15101
    keys [lusna::compare::model $record [tt_values 3.4752 0.1]]
} -result model:inductance_tt

test compare-inductance-below-inside "a prediction 14.9 % below the simulation agrees" -body {
    # (4.7004 - 4.000) / 4.7004 = 0.14901
    keys [lusna::compare::model $record [tt_values 4.7004 0.1]]
} -result {}

test compare-inductance-below-past "a prediction 15.1 % below the simulation disagrees" -body {
    # (4.7114 - 4.000) / 4.7114 = 0.15100
    keys [lusna::compare::model $record [tt_values 4.7114 0.1]]
} -result model:inductance_tt

test compare-loss-above "a loss predicted 14.9 % and 15.1 % above the simulation" -body {
    # (0.100 - 0.08704) / 0.08704 = 0.14890, (0.100 - 0.08687) / 0.08687 = 0.15115
    list [keys [lusna::compare::model $record [tt_values 4 0.08704]]] \
        [keys [lusna::compare::model $record [tt_values 4 0.08687]]]
} -result {{} model:series_loss_tt}

test compare-loss-below "a loss predicted 14.9 % and 15.1 % below the simulation" -body {
    # (0.1175 - 0.100) / 0.1175 = 0.14894, (0.1178 - 0.100) / 0.1178 = 0.15110
    list [keys [lusna::compare::model $record [tt_values 4 0.1175]]] \
        [keys [lusna::compare::model $record [tt_values 4 0.1178]]]
} -result {{} model:series_loss_tt}

test compare-zero-loss "a simulated loss of zero disagrees and has no ratio" -body {
    set result [lusna::compare::model $record [tt_values 4 0]]
    list [keys $result] [dict get [lindex [dict get $result corners] 0] r_ratio]
} -result {model:series_loss_tt {}}

# tt is 25 % high in inductance, ss_125 30 % low in loss
set first {inductance,tt,3.2,uH,layout series_loss,tt,0.1,ohm,layout trim_code,tt,4,,layout}
set second {inductance,ss_125,4,uH,layout series_loss,ss_125,0.2286,ohm,layout trim_code,ss_125,2,,layout}

test compare-two-corners-first "unequal disagreements at two corners, tt first" -body {
    set result [lusna::compare::model $record [values_file two.csv {*}$first {*}$second]]
    dict get $result disagreements
} -result {model:inductance_tt {predicted 4.000 uH at code 4 against 3.2 uH simulated (+25.0 %)} model:series_loss_ss_125 {predicted 0.160 ohm at code 2 against 0.2286 ohm simulated (-30.0 %)}}

test compare-two-corners-last "unequal disagreements at two corners, ss_125 first" -body {
    set result [lusna::compare::model $record [values_file two.csv {*}$second {*}$first]]
    dict get $result disagreements
} -result {model:series_loss_ss_125 {predicted 0.160 ohm at code 2 against 0.2286 ohm simulated (-30.0 %)} model:inductance_tt {predicted 4.000 uH at code 4 against 3.2 uH simulated (+25.0 %)}}

test compare-repeat-first "of two lines at one corner the one farther off stands, when it comes first" -body {
    set path [values_file repeat.csv inductance,tt,3.4,uH,layout inductance,tt,4.01,uH,layout \
        series_loss,tt,0.1,ohm,layout trim_code,tt,4,,layout]
    set result [lusna::compare::model $record $path]
    list [keys $result] [dict get [lindex [dict get $result corners] 0] l_simulated]
} -result {model:inductance_tt 3.4}

test compare-repeat-last "of two lines at one corner the one farther off stands, when it comes last" -body {
    set path [values_file repeat.csv inductance,tt,4.01,uH,layout inductance,tt,3.4,uH,layout \
        series_loss,tt,0.1,ohm,layout trim_code,tt,4,,layout]
    set result [lusna::compare::model $record $path]
    list [keys $result] [dict get [lindex [dict get $result corners] 0] l_simulated]
} -result {model:inductance_tt 3.4}

test compare-samples-left "trim codes of mismatch samples are no corners to compare" -body {
    set path [values_file samples.csv {*}$first {trim_code,tt sample 1,5,,layout}]
    llength [dict get [lusna::compare::model $record $path] corners]
} -result 1

# unreadable inputs

test compare-missing-record "a missing record names its path" -body {
    failure {lusna::compare::model [file join [temporaryDirectory] absent.record] $values}
} -match glob -result {LUSNA {*absent.record: no sizing record*}}

test compare-missing-values "a missing values file names its path" -body {
    failure {lusna::compare::model $record [file join [temporaryDirectory] absent.csv]}
} -match glob -result {LUSNA {*absent.csv: cannot read the sign-off values}}

test compare-missing-pending "a missing pending list names its path" -body {
    failure {lusna::command::compare $record $values [file join [temporaryDirectory] absent]}
} -output * -match glob -result {LUSNA {*absent: cannot read the pending list}}

test compare-field-count "a line with a field too many names its line" -body {
    failure {lusna::compare::model $record [values_file fields.csv {*}$first inductance,ss_125,4,uH,layout,extra]}
} -match glob -result {LUSNA {*fields.csv: line 5: 6 fields, expected 5 *}}

test compare-field-short "a line with a field too few names its line" -body {
    failure {lusna::compare::model $record [values_file short.csv opamp_gain,tt,99,dB {*}$first]}
} -match glob -result {LUSNA {*short.csv: line 2: 4 fields, expected 5 *}}

test compare-stray-quote "a quote inside a field names its line" -body {
    failure {lusna::compare::model $record [values_file quote.csv {*}$first {opamp_offset,"tt, sigma"x,1.2,mV,layout}]}
} -match glob -result {LUSNA {*quote.csv: line 5: a quote out of place*}}

test compare-header "a file that does not start with the header fails" -body {
    failure {lusna::compare::model $record [makeFile [join $first \n] header.csv]}
} -match glob -result {LUSNA {*header.csv: line 1: header 'inductance,tt,3.2,uH,layout', expected 'row,where,value,unit,netlist'}}

test compare-empty-file "an empty values file fails" -body {
    failure {lusna::compare::model $record [makeFile "" empty.csv]}
} -match glob -result {LUSNA {*empty.csv: empty, expected the header*}}

test compare-not-number "a value that is not a number names its line and row" -body {
    failure {lusna::compare::model $record [tt_values 4.1 nan]}
} -match glob -result {LUSNA {*tt.csv: line 3: series_loss at 'tt': 'nan' is not a number}}

test compare-overflow "a value beyond a double is not a number" -body {
    failure {lusna::compare::model $record [tt_values 1e999 0.1]}
} -match glob -result {LUSNA {*tt.csv: line 2: inductance at 'tt': '1e999' is not a number}}

test compare-unit "an inductance in another unit fails" -body {
    failure {lusna::compare::model $record [values_file unit.csv inductance,tt,4100,nH,layout \
        series_loss,tt,0.1,ohm,layout trim_code,tt,4,,layout]}
} -match glob -result {LUSNA {*unit.csv: line 2: inductance at 'tt' is in 'nH', expected 'uH'}}

test compare-code-high "code 8 is outside the bank" -body {
    failure {lusna::compare::model $record [values_file high.csv inductance,tt,4,uH,layout \
        series_loss,tt,0.1,ohm,layout trim_code,tt,8,,layout]}
} -match glob -result {LUSNA {*high.csv: line 4: trim_code at 'tt': '8' is not a whole code from 0 to 7}}

test compare-code-negative "code -1 is outside the bank" -body {
    failure {lusna::compare::model $record [values_file negative.csv inductance,tt,4,uH,layout \
        series_loss,tt,0.1,ohm,layout trim_code,tt,-1,,layout]}
} -match glob -result {LUSNA {*negative.csv: line 4: trim_code at 'tt': '-1' is not a whole code*}}

test compare-code-fraction "code 3.5 is not whole, while 4.0 is" -body {
    set whole [lusna::compare::model $record [values_file whole.csv inductance,tt,4,uH,layout \
        series_loss,tt,0.1,ohm,layout trim_code,tt,4.0,,layout]]
    list [dict get [lindex [dict get $whole corners] 0] code] [failure {lusna::compare::model $record \
        [values_file fraction.csv inductance,tt,4,uH,layout series_loss,tt,0.1,ohm,layout trim_code,tt,3.5,,layout]}]
} -match glob -result {4 {LUSNA {*fraction.csv: line 4: trim_code at 'tt': '3.5' is not a whole code*}}}

test compare-code-twice "two lines of one corner with different codes fail" -body {
    failure {lusna::compare::model $record [values_file twice.csv {*}$first trim_code,tt,5,,layout]}
} -match glob -result {LUSNA {*twice.csv: line 5: trim_code at 'tt' is 5, but 4 on line 4}}

test compare-unknown-corner "a corner that the record does not predict names both files" -body {
    failure {lusna::compare::model $record [values_file corner.csv inductance,tt_m40,4,uH,layout \
        series_loss,tt_m40,0.1,ohm,layout trim_code,tt_m40,4,,layout]}
} -match glob -result {LUSNA {*corner.csv: line 4: corner 'tt_m40' has no prediction 'inductor predicted tt_m40' in *inductor.record}}

test compare-no-corner "values without inductor rows fail, never pass empty" -body {
    failure {lusna::compare::model $record [values_file none.csv opamp_gain,tt,99.6,dB,layout]}
} -match glob -result {LUSNA {*none.csv: no corner has inductance, series_loss and trim_code lines, so nothing is compared}}

test compare-missing-code "a corner with an inductance but no trim code fails" -body {
    failure {lusna::compare::model $record [values_file nocode.csv inductance,tt,4,uH,layout series_loss,tt,0.1,ohm,layout]}
} -match glob -result {LUSNA {*nocode.csv: line 2: 'tt' has inductance and series_loss but no trim_code}}

test compare-missing-loss "a corner with a trim code but no loss fails" -body {
    failure {lusna::compare::model $record [values_file noloss.csv trim_code,tt,4,,layout inductance,tt,4,uH,layout]}
} -match glob -result {LUSNA {*noloss.csv: line 3: 'tt' has inductance and trim_code but no series_loss}}

test compare-statistic "a statistic of a row that is judged per corner fails" -body {
    failure {lusna::compare::model $record [values_file statistic.csv {*}$first \
        {trim_code,"tt, mean of 40 samples",4,,layout}]}
} -match glob -result {LUSNA {*statistic.csv: line 5: trim_code at 'tt, mean of 40 samples' is neither a corner nor a sample}}

test compare-no-inductor "a record without the inductor block fails" -body {
    failure {lusna::compare::model [makeFile "spec notch433 opamp {}" opamp_only.record] $values}
} -match glob -result {LUSNA {*opamp_only.record: sizing record has no 'inductor'}}

test compare-no-inductances "a record without l_codes_uh names the key" -body {
    failure {lusna::compare::model [record_file {^( *)l_codes_uh \{3.000.*$} {}] $values}
} -match glob -result {LUSNA {*variant.record: key 'inductor predicted tt l_codes_uh' is missing}}

test compare-no-losses "a record without r_codes_ohm names the key" -body {
    failure {lusna::compare::model [record_file {^( *)r_codes_ohm \{0.150.*$} {}] $values}
} -match glob -result {LUSNA {*variant.record: key 'inductor predicted ss_125 r_codes_ohm' is missing}}

test compare-short-list "a list of seven inductances fails" -body {
    failure {lusna::compare::model [record_file { 5.250\}} "\}"] $values}
} -match glob -result {LUSNA {*variant.record: key 'inductor predicted tt l_codes_uh': expected 8 numbers, one for each code}}

test compare-garbled-list "a word in the list of losses fails" -body {
    failure {lusna::compare::model [record_file {0.085 0.090} {0.085 low}] $values}
} -match glob -result {LUSNA {*variant.record: key 'inductor predicted tt r_codes_ohm': 'low' is not a number}}

# the pending list

test compare-pass "agreement with no inductor rows pending passes" -body {
    lusna::main [list compare $record $values $pending]
} -output {*lusna compare: 2 corners compared, none disagreeing*} -match glob -result 0

test compare-pending-missing "a disagreement without its row fails naming the key" -body {
    lusna::main [list compare $record [values_file two.csv {*}$first {*}$second] $pending]
} -output * -errorOutput {lusna compare: * does not match the disagreements:
  model:inductance_tt: predicted 4.000 uH * (+25.0 %), with no row
  model:series_loss_ss_125: predicted 0.160 ohm * (-30.0 %), with no row
} -match glob -result 1

test compare-pending-listed "disagreements with their rows pass, one of them by a pattern" -body {
    set rows [makeFile "model:inductance_tt    high\n\nmodel:series_loss_*    low at every corner\n" rows]
    lusna::main [list compare $record [values_file two.csv {*}$first {*}$second] $rows]
} -output {*lusna compare: 2 corners compared, 2 disagreeing and listed in *} -match glob -result 0

test compare-pending-stale "a row with nothing disagreeing under it fails naming the key and line" -body {
    set rows [makeFile "model:opamp_gain_tt    left alone\nmodel:series_loss_tt    gone\n" rows]
    lusna::main [list compare $record $values $rows]
} -output * -errorOutput {lusna compare: * does not match the disagreements:
  model:series_loss_tt: line 2 stands with no disagreement under it
} -match glob -result 1

test compare-pending-reason "a row of these keys without a reason fails" -body {
    set rows [makeFile "model:inductance_tt\n" rows]
    lusna::main [list compare $record [values_file one.csv {*}$first] $rows]
} -output * -errorOutput {*model:inductance_tt: line 1 gives no reason*} -match glob -result 1

test compare-usage "a wrong count of arguments gives the usage" -body {
    lusna::main [list compare $record $values]
} -errorOutput "lusna compare: usage: lusna compare RECORD VALUES PENDING\n" -result 1

# trim agreement

test trim-cases "the case files agree at every corner and sample" -body {
    set result [lusna::compare::trim $values]
    list [lmap entry [dict get $result codes] {dict get $entry where}] [keys $result]
} -result {{tt ss_125 {tt sample 1} {tt sample 2}} {}}

test trim-differ "codes that differ give keys by corner and by sample" -body {
    set path [values_file differ.csv trim_code,tt,4,,layout {trim_code,tt sample 2,3,,layout} \
        trim_bisection,tt,5,,layout {trim_bisection,tt sample 2,2,,layout}]
    dict get [lusna::compare::trim $path] disagreements
} -result {trim:tt {the bench chose code 4, the bisection 5} trim:tt_sample_2 {the bench chose code 3, the bisection 2}}

test trim-agree-differ "one corner agrees and one differs, in the table" -body {
    set path [values_file mixed.csv trim_code,tt,4,,layout trim_code,ss_125,0,,layout \
        trim_bisection,ss_125,1,,layout trim_bisection,tt,4,,layout]
    set rows [makeFile "trim:ss_125    the bisection lands a code higher\n" rows]
    lusna::main [list trim $path $rows]
} -output {where            trim_code bisection
tt                       4         4  agree
ss_125                   0         1  differ
trim:ss_125: the bench chose code 0, the bisection 1
lusna trim: 2 corners and samples compared, 1 disagreeing and listed in *
} -match glob -result 0

test trim-one-figure "a corner with a trim code and no bisection fails" -body {
    failure {lusna::compare::trim [values_file one.csv trim_code,tt,4,,layout trim_code,ss_125,2,,layout \
        trim_bisection,tt,4,,layout]}
} -match glob -result {LUSNA {*one.csv: line 3: 'ss_125' has trim_code but no trim_bisection}}

test trim-one-sample "a sample with a bisection and no trim code fails" -body {
    failure {lusna::compare::trim [values_file sample.csv trim_code,tt,4,,layout trim_bisection,tt,4,,layout \
        {trim_bisection,tt sample 7,4,,layout}]}
} -match glob -result {LUSNA {*sample.csv: line 4: 'tt sample 7' has trim_bisection but no trim_code}}

test trim-bad-code "a bisection code outside the bank fails" -body {
    failure {lusna::compare::trim [values_file bad.csv trim_code,tt,4,,layout trim_bisection,tt,9,,layout]}
} -match glob -result {LUSNA {*bad.csv: line 3: trim_bisection at 'tt': '9' is not a whole code from 0 to 7}}

test trim-not-number "a bisection that is no number fails" -body {
    failure {lusna::compare::trim [values_file word.csv trim_code,tt,4,,layout trim_bisection,tt,four,,layout]}
} -match glob -result {LUSNA {*word.csv: line 3: trim_bisection at 'tt': 'four' is not a number}}

test trim-no-corner "values without trim rows fail, never pass empty" -body {
    failure {lusna::compare::trim [values_file none.csv inductance,tt,4,uH,layout]}
} -match glob -result {LUSNA {*none.csv: no corner or sample has trim_code and trim_bisection lines, so nothing is compared}}

test trim-missing-values "a missing values file names its path" -body {
    failure {lusna::compare::trim [file join [temporaryDirectory] absent.csv]}
} -match glob -result {LUSNA {*absent.csv: cannot read the sign-off values}}

test trim-missing-pending "a missing pending list names its path" -body {
    lusna::main [list trim $values [file join [temporaryDirectory] absent]]
} -output * -errorOutput {*absent: cannot read the pending list*} -match glob -result 1

test trim-pending-missing "a sample that differs without its row fails naming the key" -body {
    set path [values_file differ.csv {trim_code,tt sample 2,3,,layout} {trim_bisection,tt sample 2,2,,layout}]
    lusna::main [list trim $path $pending]
} -output * -errorOutput {lusna trim: * does not match the disagreements:
  trim:tt_sample_2: the bench chose code 3, the bisection 2, with no row
} -match glob -result 1

test trim-pending-stale "a trim row with every code agreeing fails naming the key" -body {
    set rows [makeFile "todo:trim_agreement    left alone\ntrim:ss_125    stale\n" rows]
    lusna::main [list trim $values $rows]
} -output * -errorOutput {lusna trim: * does not match the disagreements:
  trim:ss_125: line 2 stands with no disagreement under it
} -match glob -result 1

cleanupTests
