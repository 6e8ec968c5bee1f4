namespace eval lusna {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
}

foreach part {files spec record cell devices size size_bias size_notch schematic layout benches benches_bias benches_mixer benches_notch benches_baseband compare wiring} {
    source [file join $lusna::library $part.tcl]
}

package provide lusna 0.1

# every failure the user can act on is raised with -errorcode LUSNA
proc lusna::fail {message} {
    return -code error -errorcode LUSNA $message
}

proc lusna::usage {} {
    return "usage: lusna devices|size|schematic|layout|benches|compare|trim|wiring ?options?"
}

proc lusna::main {arguments} {
    if {[llength $arguments] == 0} {
        puts stderr [usage]
        return 2
    }
    set command [lindex $arguments 0]
    set procedure ::lusna::command::$command
    if {[namespace which -command $procedure] eq ""} {
        puts stderr "lusna: unknown command '$command'\n[usage]"
        return 2
    }
    if {[catch {$procedure {*}[lrange $arguments 1 end]} message options]} {
        if {[dict get $options -errorcode] eq "LUSNA"} {
            puts stderr "lusna $command: $message"
            return 1
        }
        puts stderr "lusna $command: internal error: [dict get $options -errorinfo]"
        return 3
    }
    return 0
}
