package require tcltest
namespace import tcltest::*
package require lusna

proc save_and_load {record} {
    set path [file join [temporaryDirectory] round_trip.record]
    lusna::record::save $path $record
    lusna::record::load $path
}

test record-sentences "text that looks like keys and values comes back unchanged" -body {
    set record [dict create generator "written by lusna size" specification spec/notch433.spec spec notch433 \
        opamp [dict create sizes {M1 {w 9.67 l 1 nf 11 m 2}} why {lead {follower margin: Cf across RF}}]]
    set back [save_and_load $record]
    list [dict get $back generator] [dict get $back opamp why lead] [dict get $back opamp sizes M1 nf]
} -result {{written by lusna size} {follower margin: Cf across RF} 11}

test record-nested-lines "a nested dict is written one key a line" -body {
    set path [file join [temporaryDirectory] lines.record]
    lusna::record::save $path [dict create spec notch433 opamp {sizes {M1 {w 1 l 2}}}]
    lusna::files::slurp $path
} -result "spec notch433\nopamp \{\n    sizes \{\n        M1 \{\n            w 1\n            l 2\n        \}\n    \}\n\}"

test record-missing "a missing record names the path" -body {
    catch {lusna::record::load [file join [temporaryDirectory] none.record]} message options
    list [dict get $options -errorcode] $message
} -match glob -result {LUSNA {*none.record: no sizing record*}}

test record-garbled "a record that is no dict fails" -body {
    set path [makeFile "spec notch433 opamp \{" garbled.record]
    catch {lusna::record::load $path} message
    set message
} -match glob -result {*garbled.record: not a sizing record*}

test record-no-opamp "a record without the op-amp fails naming the key" -body {
    set path [makeFile "spec notch433" short.record]
    catch {lusna::record::load $path} message
    set message
} -match glob -result {*short.record: sizing record has no 'opamp'}

test record-opamp-sizes "a size entry that is no dict fails naming the device" -body {
    set path [makeFile "spec notch433 opamp {sizes {M1 {w 1 l}}}" bad_size.record]
    catch {lusna::record::devices $path [lusna::cell::find lusna_opamp]} message
    set message
} -match glob -result {*bad_size.record: opamp sizes M1 is not a dict}

test record-cell-block "a cell's sizes come from the block that its description names" -body {
    set cases [file join [file dirname [file normalize [info script]]] cases]
    set cell [lusna::cell::load [file join $cases lusna_pair.cell]]
    set path [makeFile "spec pair opamp {} pair {sizes {MB {w 4 l 1 nf 2 m 1}}}" pair_short.record]
    catch {lusna::record::devices $path $cell} message
    list [llength [lusna::record::devices [file join $cases pair.record] $cell]] $message
} -match glob -result {8 {*pair_short.record: sizing record has no size for MT}}

test record-cell-missing "a record without the block that the cell names fails naming it" -body {
    set path [makeFile "spec pair opamp {sizes {}}" no_block.record]
    set cases [file join [file dirname [file normalize [info script]]] cases]
    catch {lusna::record::devices $path [lusna::cell::load [file join $cases lusna_pair.cell]]} message
    set message
} -match glob -result {*no_block.record: sizing record has no 'pair sizes'}

cleanupTests
