namespace eval lusna::files {}

# write through a temporary name, so an interrupted run keeps the last good file
proc lusna::files::write {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    if {[catch {puts -nonewline $channel $text} message]} {
        close $channel
        file delete $temporary
        return -code error $message
    }
    close $channel
    file rename -force $temporary $path
    return $path
}

proc lusna::files::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
