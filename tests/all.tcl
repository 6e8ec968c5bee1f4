# runs every test file in its own tclsh and counts the cases itself
set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
set env(TCLLIBPATH) [list [file join $top lib]]
file mkdir [file join $top build tests]

set pattern *.test
if {[llength $argv] == 2 && [lindex $argv 0] eq "-file"} {
    set pattern [lindex $argv 1]
}

# a case listed as a miss in the pending list still runs and prints, but does not fail the run
set listed {}
set pending [open [file join $top signoff pending]]
foreach line [split [read $pending] \n] {
    if {[regexp {^miss:(\S+)} $line -> name]} {
        lappend listed $name
    }
}
close $pending

set passed 0
set failed 0
set misses 0
foreach file [lsort [glob -directory $here $pattern]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -tmpdir [file join $top build tests] 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output -> total good skipped bad]} {
        puts "unit: $name gave no summary, counted as one failure"
        incr failed
        continue
    }

    # a skipped case is a case that did not pass
    set known 0
    foreach name [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {![string match "====*" $name] && $name in $listed} {
            puts "unit: $name fails and is listed as a miss"
            incr known
        }
    }
    incr passed $good
    incr misses $known
    incr failed [expr {$bad - $known + $skipped}]
    if {$status && $bad + $skipped == 0} {
        puts "unit: $name exited with an error, counted as one failure"
        incr failed
    }
}
puts "unit: $misses listed misses"
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
