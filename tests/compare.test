package require tcltest
namespace import tcltest::*
package require lusna

set cases [file join [file dirname [file normalize [info script]]] cases]
set record [file join $cases inductor.record]
set values [file join $cases inductor_values.csv]
set pending [file join $cases inductor.pending]
set good_record [lusna::files::slurp $record]
set notch_record [file join $cases notch.record]
set notch_values [file join $cases notch_values.csv]
set good_notch [lusna::files::slurp $notch_record]

proc values_file {name args} {
    makeFile [join [linsert $args 0 row,where,value,unit,netlist] \n] $name
}

# one corner at code 4, where the record predicts 4.000 uH and 0.100 ohm
proc tt_values {inductance loss} {
    values_file tt.csv "inductance,tt,$inductance,uH,layout" "series_loss,tt,$loss,ohm,layout" "trim_code,tt,4,,layout"
}

# a copy of a case record with one line replaced
proc record_file {pattern replacement {source good_record}} {
    set good [set ::$source]
    set text [regsub -line $pattern $good $replacement]
    if {$text eq $good} {
        error "record_file: '$pattern' matched nothing"
    }
    makeFile $text variant.record
}

# tt agrees in inductance at code 4, and ss_125 in depth at its prediction of 12.6 dB
proc depth_values {name args} {
    values_file $name inductance,tt,4,uH,layout series_loss,tt,0.1,ohm,layout trim_code,tt,4,,layout \
        blocker_attenuation,ss_125,12.6,dB,layout desired_loss,ss_125,2.4,dB,layout {*}$args
}

# one line of depth and one of desired loss at tt, where the record predicts 13.0 dB and 1.8 dB
proc tt_depth {attenuation {loss 1.8}} {
    depth_values depth.csv "blocker_attenuation,tt,$attenuation,dB,layout" "desired_loss,tt,$loss,dB,layout"
}

proc depth_at {result name} {
    foreach corner [dict get $result depths] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "depth_at: no corner '$name'"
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
} -output {*lusna compare: inductance at 2 corners compared, none disagreeing*} -match glob -result 0

test compare-pending-missing "a disagreement without its row fails naming the key" -body {
    lusna::main [list compare $record [values_file two.csv {*}$first {*}$second] $pending]
} -output * -errorOutput {lusna compare: * does not match the disagreements:
  model:inductance_tt: predicted 4.000 uH * (+25.0 %), with no row
  model:series_loss_ss_125: predicted 0.160 ohm * (-30.0 %), with no row
} -match glob -result 1

test compare-pending-listed "disagreements with their rows pass, one of them by a pattern" -body {
    set rows [makeFile "model:inductance_tt    high\n\nmodel:series_loss_*    low at every corner\n" rows]
    lusna::main [list compare $record [values_file two.csv {*}$first {*}$second] $rows]
} -output {*lusna compare: inductance at 2 corners compared, 2 disagreeing and listed in *} -match glob -result 0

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
} -errorOutput "lusna compare: usage: lusna compare RECORD VALUES PENDING ?NOTCH_VALUES? ?--corners LIMITS?\n" -result 1

# depth agreement

test depth-second-file "depth is read from the notch values file when one is given" -body {
    set inductance [values_file inductance_only.csv "inductance,tt,4.1,uH,layout" "series_loss,tt,0.0935028,ohm,layout" \
        "trim_code,tt,4,,layout" "inductance,ss_125,3.9,uH,layout" "series_loss,ss_125,0.17,ohm,layout" "trim_code,ss_125,2,,layout"]
    set result [lusna::compare::model $notch_record $inductance $notch_values]
    list [lmap corner [dict get $result depths] {dict get $corner name}] [keys $result]
} -result {{tt ss_125} {}}

test depth-level "lines at the judged blocker power count under their corner, other powers are left out" -body {
    set notch [values_file level.csv "blocker_attenuation,tt pblk_dbm=-20,12.0,dB,layout" \
        "desired_loss,tt pblk_dbm=-20,1.9,dB,layout" "blocker_attenuation,tt pblk_dbm=-15,5.0,dB,layout" \
        "desired_loss,tt pblk_dbm=-15,9.0,dB,layout" "blocker_attenuation,ss_125 pblk_dbm=-20,12.9,dB,layout" \
        "desired_loss,ss_125 pblk_dbm=-20,2.2,dB,layout"]
    set result [lusna::compare::model $notch_record $notch_values $notch]
    lmap corner [dict get $result depths] {list [dict get $corner name] [dict get $corner depth_simulated]}
} -result {{tt 12.0} {ss_125 12.9}}

test depth-level-decimal "a point written -20.0, as signoff sim writes it, counts as the judged power, and -20.5 does not" -body {
    set notch [values_file decimal.csv "blocker_attenuation,tt pblk_dbm=-20.0,12.0,dB,layout" \
        "desired_loss,tt pblk_dbm=-20.0,1.9,dB,layout" "blocker_attenuation,ss_125 pblk_dbm=-20.5,12.9,dB,layout" \
        "desired_loss,ss_125 pblk_dbm=-20.5,2.2,dB,layout"]
    set result [lusna::compare::model $notch_record $notch_values $notch]
    lmap corner [dict get $result depths] {list [dict get $corner name] [dict get $corner depth_simulated]}
} -result {{tt 12.0}}

test depth-level-other-name "a point of another parameter at the same value is left out" -body {
    set notch [values_file other_name.csv "blocker_attenuation,tt pdes_dbm=-20,12.0,dB,layout" \
        "desired_loss,tt pdes_dbm=-20,1.9,dB,layout"]
    lusna::compare::model $notch_record $notch_values $notch
} -returnCodes error -match glob -result {*other_name.csv: no blocker_attenuation line at pblk_dbm=-20, *}

test depth-level-garbled-number "a point whose number is garbled counts as no power, and the run fails for want of the judged one" -body {
    set notch [values_file garbled_number.csv "blocker_attenuation,tt pblk_dbm=-2o,12.0,dB,layout" \
        "desired_loss,tt pblk_dbm=-2o,1.9,dB,layout"]
    lusna::compare::model $notch_record $notch_values $notch
} -returnCodes error -match glob -result {*garbled_number.csv: no blocker_attenuation line at pblk_dbm=-20, *}

test depth-level-garbled "a notch line at a point that is not a level fails naming the line" -body {
    set notch [values_file garbled_level.csv "blocker_attenuation,tt at -20,12.0,dB,layout" "desired_loss,tt at -20,1.9,dB,layout"]
    lusna::compare::model $notch_record $notch_values $notch
} -returnCodes error -match glob -result {*line 2: blocker_attenuation at 'tt at -20' is neither a corner nor a sample}

test depth-second-file-missing "a notch values file that can't be read fails naming it" -body {
    lusna::compare::model $notch_record $notch_values [file join [temporaryDirectory] absent.csv]
} -returnCodes error -match glob -result {*absent.csv: cannot read the sign-off values}

test depth-cases "the case files agree at both corners, and mismatch and stretch rows are left out" -body {
    set result [lusna::compare::model $notch_record $notch_values]
    list [lmap corner [dict get $result depths] {dict get $corner name}] [keys $result]
} -result {{tt ss_125} {}}

test depth-ratio "predicted 13.0 dB against 12.0 dB simulated by hand" -body {
    # 10^(-13/20) / 10^(-12/20) = 10^(-1/20) = 0.89125
    set corner [depth_at [lusna::compare::model $notch_record [tt_depth 12.0]] tt]
    list [dict get $corner depth_predicted] [dict get $corner depth_simulated] [format %.5f [dict get $corner depth_ratio]]
} -result {13.0 12.0 0.89125}

test depth-exponent "a depth as ngspice prints it, with an exponent" -body {
    set corner [depth_at [lusna::compare::model $notch_record [tt_depth 1.2e+01 1.9e+00]] tt]
    list [dict get $corner depth_simulated] [format %.5f [dict get $corner depth_ratio]] [dict get $corner loss_simulated]
} -result {1.2e+01 0.89125 1.9e+00}

test depth-above-inside "a residual predicted 14.9 % above the simulation agrees" -body {
    # 10^((14.21 - 13.0) / 20) = 1.14948
    keys [lusna::compare::model $notch_record [tt_depth 14.21]]
} -result {}

test depth-above-past "a residual predicted 15.1 % above the simulation disagrees" -body {
    # 10^((14.22 - 13.0) / 20) = 1.15080
    keys [lusna::compare::model $notch_record [tt_depth 14.22]]
} -result model:depth_tt

test depth-below-inside "a residual predicted 15.0 % below the simulation agrees" -body {
    # 10^((11.59 - 13.0) / 20) = 0.85016
    keys [lusna::compare::model $notch_record [tt_depth 11.59]]
} -result {}

test depth-below-past "a residual predicted 15.1 % below the simulation disagrees" -body {
    # 10^((11.58 - 13.0) / 20) = 0.84918
    keys [lusna::compare::model $notch_record [tt_depth 11.58]]
} -result model:depth_tt

test depth-message "a disagreement gives both depths and the residual's error" -body {
    # 10^(1.5 / 20) = 1.18850
    dict get [lusna::compare::model $notch_record [tt_depth 14.5]] disagreements
} -result {model:depth_tt {predicted 13.0 dB against 14.5 dB simulated (residual +18.9 %)}}

test depth-loss-unjudged "a desired loss far from its prediction is printed and not judged" -body {
    set result [lusna::compare::model $notch_record [tt_depth 13.0 4.5]]
    list [keys $result] [dict get [depth_at $result tt] loss_predicted] [dict get [depth_at $result tt] loss_simulated]
} -result {{} 1.8 4.5}

# at tt, 11.2 dB is farther in dB (1.8 against 1.5) but nearer in amplitude (-18.7 % against +18.9 %)
test depth-repeat-first "of two depths at one corner the one farther in amplitude stands, when it comes first" -body {
    set result [lusna::compare::model $notch_record [depth_values repeat.csv blocker_attenuation,tt,14.5,dB,layout \
        blocker_attenuation,tt,11.2,dB,layout desired_loss,tt,1.8,dB,layout]]
    list [keys $result] [dict get [depth_at $result tt] depth_simulated]
} -result {model:depth_tt 14.5}

test depth-repeat-last "of two depths at one corner the one farther in amplitude stands, when it comes last" -body {
    set result [lusna::compare::model $notch_record [depth_values repeat.csv blocker_attenuation,tt,11.2,dB,layout \
        blocker_attenuation,tt,14.5,dB,layout desired_loss,tt,1.8,dB,layout]]
    list [keys $result] [dict get [depth_at $result tt] depth_simulated]
} -result {model:depth_tt 14.5}

test depth-loss-repeat-first "of two desired losses the one farther from 1.8 dB is printed, when it comes first" -body {
    set result [lusna::compare::model $notch_record [depth_values loss.csv blocker_attenuation,tt,13.0,dB,layout \
        desired_loss,tt,0.1,dB,layout desired_loss,tt,2.1,dB,layout]]
    dict get [depth_at $result tt] loss_simulated
} -result 0.1

test depth-loss-repeat-last "of two desired losses the one farther from 1.8 dB is printed, when it comes last" -body {
    set result [lusna::compare::model $notch_record [depth_values loss.csv blocker_attenuation,tt,13.0,dB,layout \
        desired_loss,tt,2.1,dB,layout desired_loss,tt,0.1,dB,layout]]
    dict get [depth_at $result tt] loss_simulated
} -result 0.1

# tt is 18.9 % high in residual, ss_125 20.6 % low
set tt_deep {inductance,tt,4,uH,layout series_loss,tt,0.1,ohm,layout trim_code,tt,4,,layout \
    blocker_attenuation,tt,14.5,dB,layout desired_loss,tt,1.8,dB,layout}
set ss_shallow {blocker_attenuation,ss_125,10.6,dB,layout desired_loss,ss_125,2.4,dB,layout}

test depth-two-corners-first "unequal disagreements at two corners, tt first, in the record's order" -body {
    dict get [lusna::compare::model $notch_record [values_file two.csv {*}$tt_deep {*}$ss_shallow]] disagreements
} -result {model:depth_tt {predicted 13.0 dB against 14.5 dB simulated (residual +18.9 %)} model:depth_ss_125 {predicted 12.6 dB against 10.6 dB simulated (residual -20.6 %)}}

test depth-two-corners-last "unequal disagreements at two corners, ss_125 first, in the run's order" -body {
    dict get [lusna::compare::model $notch_record [values_file two.csv {*}$ss_shallow {*}$tt_deep]] disagreements
} -result {model:depth_ss_125 {predicted 12.6 dB against 10.6 dB simulated (residual -20.6 %)} model:depth_tt {predicted 13.0 dB against 14.5 dB simulated (residual +18.9 %)}}

test depth-table "the printed tables of the case files" -body {
    lusna::main [list compare $notch_record $notch_values $pending]
} -output {corner     code  L predicted L simulated  ratio  loss predicted loss simulated  ratio
                          uH          uH                    ohm            ohm
tt            4        4.000         4.1  0.976           0.100      0.0935028  1.069
ss_125        2        4.000         3.9  1.026           0.160           0.17  0.941

corner     depth predicted depth simulated  ratio  desired loss predicted desired loss simulated
                        dB              dB                             dB                     dB
tt                    13.0            12.4  0.933                     1.8                    1.9
ss_125                12.6            12.9  1.035                     2.4                    2.2

lusna compare: inductance at 2 corners and depth at 2 corners compared, none disagreeing
} -result 0

# missing and garbled depths

test depth-missing-row "a run with no notch line while the record predicts the depth names the file" -body {
    failure {lusna::compare::model $notch_record [values_file none.csv {inductance,tt,4.1,uH,layout} \
        {series_loss,tt,0.0935028,ohm,layout} {trim_code,tt,4,,layout} {blocker_attenuation,tt pblk_dbm=-15,5.0,dB,layout} \
        {desired_loss,tt pblk_dbm=-15,9.0,dB,layout}]}
} -match glob -result {LUSNA {*none.csv: no blocker_attenuation line at pblk_dbm=-20, while *notch.record predicts the notch's depth}}

test depth-mismatch-row "a mismatch sample's row does not stand for its corner's row" -body {
    failure {lusna::compare::model $notch_record [values_file sample.csv {inductance,tt,4.1,uH,layout} \
        {series_loss,tt,0.0935028,ohm,layout} {trim_code,tt,4,,layout} \
        {blocker_attenuation_mismatch,ss_125 sample 1,12.6,dB,layout} blocker_attenuation_20db,ss_125,12.6,dB,layout]}
} -match glob -result {LUSNA {*sample.csv: no blocker_attenuation line at pblk_dbm=-20, *}}

test depth-missing-loss "a corner with a depth but no desired loss fails" -body {
    failure {lusna::compare::model $notch_record [depth_values noloss.csv blocker_attenuation,tt,13.0,dB,layout]}
} -match glob -result {LUSNA {*noloss.csv: line 7: 'tt' has blocker_attenuation but no desired_loss}}

test depth-unknown-corner "a simulated corner that the record does not predict names both files" -body {
    failure {lusna::compare::model $notch_record [depth_values corner.csv blocker_attenuation,tt,13.0,dB,layout \
        desired_loss,tt,1.8,dB,layout desired_loss,ff_125,1.7,dB,layout blocker_attenuation,ff_125,13.1,dB,layout]}
} -match glob -result {LUSNA {*corner.csv: line 10: corner 'ff_125' has no prediction 'notch predicted ff_125' in *notch.record}}

test depth-not-number "a depth that is not a number names its line and row" -body {
    failure {lusna::compare::model $notch_record [tt_depth twelve]}
} -match glob -result {LUSNA {*depth.csv: line 7: blocker_attenuation at 'tt': 'twelve' is not a number}}

test depth-loss-not-number "a desired loss with its unit in the value fails" -body {
    failure {lusna::compare::model $notch_record [tt_depth 13.0 1.8dB]}
} -match glob -result {LUSNA {*depth.csv: line 8: desired_loss at 'tt': '1.8dB' is not a number}}

test depth-unit "a depth in another unit fails" -body {
    failure {lusna::compare::model $notch_record [depth_values unit.csv blocker_attenuation,tt,0.22,ratio,layout \
        desired_loss,tt,1.8,dB,layout]}
} -match glob -result {LUSNA {*unit.csv: line 7: blocker_attenuation at 'tt' is in 'ratio', expected 'dB'}}

test depth-statistic "a statistic in the row judged per corner fails" -body {
    failure {lusna::compare::model $notch_record [depth_values statistic.csv blocker_attenuation,tt,13.0,dB,layout \
        desired_loss,tt,1.8,dB,layout {blocker_attenuation,"tt, min of 4 samples",11.0,dB,layout}]}
} -match glob -result {LUSNA {*statistic.csv: line 9: blocker_attenuation at 'tt, min of 4 samples' is neither a corner nor a sample}}

test depth-record-garbled "a predicted depth with its unit in the value names the key" -body {
    failure {lusna::compare::model [record_file {blocker_atten_db 13.0$} {blocker_atten_db 13.0dB} good_notch] $notch_values}
} -match glob -result {LUSNA {*variant.record: key 'notch predicted tt blocker_atten_db': '13.0dB' is not a number}}

test depth-record-missing "a corner predicted without its desired loss names the key" -body {
    failure {lusna::compare::model [record_file {^ *desired_loss_db 2.4$} {} good_notch] $notch_values}
} -match glob -result {LUSNA {*variant.record: key 'notch predicted ss_125 desired_loss_db' is missing}}

test depth-record-corner "a corner of the prediction that is no dict names the key" -body {
    failure {lusna::compare::model [makeFile "$good_record\nnotch {predicted {tt 13.0}}" bare.record] $notch_values}
} -match glob -result {LUSNA {*bare.record: key 'notch predicted tt' is not a dict}}

test depth-record-empty "a prediction of no corners fails" -body {
    failure {lusna::compare::model [makeFile "$good_record\nnotch {predicted {}}" empty.record] $notch_values}
} -match glob -result {LUSNA {*empty.record: key 'notch predicted' is not a dict of corners}}

# a record from before the depth model

test depth-unpredicted "a record without 'notch predicted' compares inductance alone while no depth is simulated" -body {
    set sizes [makeFile "$good_record\nnotch {sizes {}}" sizes.record]
    lusna::main [list compare $sizes [values_file one.csv inductance,tt,4,uH,layout series_loss,tt,0.1,ohm,layout \
        trim_code,tt,4,,layout] $pending]
} -output {*
depth not compared: *sizes.record predicts no notch depth and *one.csv holds no blocker_attenuation

lusna compare: inductance at 1 corner compared, none disagreeing
} -match glob -result 0

test depth-unpredicted-simulated "a record without 'notch predicted' fails once a depth is simulated" -body {
    set sizes [makeFile "$good_record\nnotch {sizes {}}" sizes.record]
    failure {lusna::compare::model $sizes [tt_depth 13.0]}
} -match glob -result {LUSNA {*depth.csv: line 5: blocker_attenuation is simulated, but *sizes.record has no 'notch predicted' to compare it with}}

# depth rows of the pending list

test depth-pending-missing "a depth disagreement without its row fails naming the key" -body {
    lusna::main [list compare $notch_record [tt_depth 14.5] $pending]
} -output * -errorOutput {lusna compare: * does not match the disagreements:
  model:depth_tt: predicted 13.0 dB against 14.5 dB simulated (residual +18.9 %), with no row
} -match glob -result 1

test depth-pending-listed "a depth disagreement with its row by a pattern passes" -body {
    set rows [makeFile "model:depth_*    the model leaves out the port capacitance\n" rows]
    lusna::main [list compare $notch_record [tt_depth 14.5] $rows]
} -output {*model:depth_tt: predicted 13.0 dB against 14.5 dB simulated (residual +18.9 %)
lusna compare: inductance at 1 corner and depth at 2 corners compared, 1 disagreeing and listed in *} -match glob -result 0

test depth-pending-stale "a depth row with every depth agreeing fails naming the key and line" -body {
    set rows [makeFile "model:series_loss_*    high\nmodel:depth_ss_125    shallow\n" rows]
    lusna::main [list compare $notch_record [tt_depth 13.0] $rows]
} -output * -errorOutput {lusna compare: * does not match the disagreements:
  model:series_loss_*: line 1 stands with no disagreement under it
  model:depth_ss_125: line 2 stands with no disagreement under it
} -match glob -result 1

test depth-pending-unpredicted "a depth row while no depth is compared fails" -body {
    set rows [makeFile "model:depth_tt    deep\n" rows]
    lusna::main [list compare $record $values $rows]
} -output * -errorOutput {lusna compare: * does not match the disagreements:
  model:depth_tt: line 1 stands with no disagreement under it
} -match glob -result 1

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

# limits files with [[corner]] tables, for the corners a run must hold
proc limits_file {name text} {
    makeFile $text $name
}

test compare-corners-held "every corner of the limits file is held by the values, and the run passes" -body {
    set limits [limits_file held.toml "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"tt\"\n\n\[\[corner\]\]\nname = \"ss_125\"\n\n\[\[spec\]\]\nname = \"inductance\""]
    lusna::command::compare $record $values $pending --corners $limits
} -result {} -output {*lusna compare: inductance at 2 corners compared, none disagreeing*} -match glob

test compare-corners-missing "a corner of the limits file that the values leave out fails naming it and both files" -body {
    set limits [limits_file missing.toml "\[\[corner\]\]\nname = \"tt\"\n\[\[corner\]\]\nname = \"ff_m40\"\n\[\[corner\]\]\nname = \"ss_125\""]
    failure {lusna::command::compare $record $values $pending --corners $limits}
} -result [list LUSNA "$values: no inductance, series_loss and trim_code lines at ff_m40, which [file join [temporaryDirectory] missing.toml] defines"]

test compare-corners-no-file "a missing limits file names its path" -body {
    failure {lusna::command::compare $record $values $pending --corners [file join [temporaryDirectory] none.toml]}
} -result [list LUSNA "[file join [temporaryDirectory] none.toml]: limits file not found"]

test compare-corners-no-table "a limits file without a corner table fails, never requires nothing" -body {
    set limits [limits_file empty.toml "kind = \"analog\""]
    failure {lusna::command::compare $record $values $pending --corners $limits}
} -result [list LUSNA "[file join [temporaryDirectory] empty.toml]: no \[\[corner\]\] table, so no corner is required"]

test compare-corners-no-name "a corner table without a name names its line, first or last" -body {
    set first [limits_file first.toml "\[\[corner\]\]\ntemp = 27\n\[\[corner\]\]\nname = \"tt\""]
    set last [limits_file last.toml "\[\[corner\]\]\nname = \"tt\"\n\[\[corner\]\]\ntemp = 27"]
    list [failure {lusna::command::compare $record $values $pending --corners $first}] \
        [failure {lusna::command::compare $record $values $pending --corners $last}]
} -result [list [list LUSNA "[file join [temporaryDirectory] first.toml]: line 1: a \[\[corner\]\] table has no name"] \
    [list LUSNA "[file join [temporaryDirectory] last.toml]: line 3: a \[\[corner\]\] table has no name"]]

test compare-corners-garbled "a corner name that is not a quoted string names its line" -body {
    set limits [limits_file garbled.toml "\[\[corner\]\]\nname = tt"]
    failure {lusna::command::compare $record $values $pending --corners $limits}
} -result [list LUSNA "[file join [temporaryDirectory] garbled.toml]: line 2: the corner's name tt is not a quoted string"]

test compare-corners-usage "--corners without a file fails with the usage" -body {
    failure {lusna::command::compare $record $values $pending --corners}
} -result {LUSNA {usage: lusna compare RECORD VALUES PENDING ?NOTCH_VALUES? ?--corners LIMITS?}}

cleanupTests
