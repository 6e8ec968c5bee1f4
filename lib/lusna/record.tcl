namespace eval lusna::record {
    # keys whose values are text, and the key whose entries are text
    variable text_keys {generator specification}
    variable reason_key why
}

# the sizing record is a dict written as text and read as data, never evaluated
proc lusna::record::load {path} {
    if {![file readable $path]} {
        lusna::fail "$path: no sizing record (run 'lusna size' first)"
    }
    set text [lusna::files::slurp $path]
    if {[catch {dict size $text}]} {
        lusna::fail "$path: not a sizing record (not a dict)"
    }
    foreach key {spec opamp} {
        if {![dict exists $text $key]} {
            lusna::fail "$path: sizing record has no '$key'"
        }
    }
    return $text
}

proc lusna::record::save {path record} {
    lusna::files::write $path [format_dict $record 0]
}

# one key a line, nested dicts indented, so the record diffs well; text stays on one line
proc lusna::record::format_dict {value depth {text 0}} {
    variable text_keys
    variable reason_key
    set indent [string repeat "    " $depth]
    set lines {}
    foreach {key item} $value {
        if {!$text && $key ni $text_keys && [nested $item]} {
            lappend lines "$indent[list $key] \{"
            lappend lines [format_dict $item [expr {$depth + 1}] [expr {$key eq $reason_key}]]
            lappend lines "$indent\}"
        } else {
            lappend lines "$indent[list $key] [list $item]"
        }
    }
    return [join $lines \n]
}

# a dict of named entries, each a number, a word or a dict itself
proc lusna::record::nested {item} {
    if {[catch {dict size $item} size] || $size == 0 || [llength $item] == 2 && [llength [lindex $item 1]] == 1} {
        return 0
    }
    foreach {key inner} $item {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} {
            return 0
        }
    }
    return 1
}

# the devices of a cell and of its instances, each sized by the record's block that its own cell names
proc lusna::record::devices {path cell} {
    set record [load $path]
    set blocks [dict create]
    set result {}
    foreach device [lusna::cell::flatten $cell] {
        set source [dict get $device source]
        set key [lrange $source 0 end-1]
        set name [lindex $source end]
        if {![dict exists $blocks $key]} {
            dict set blocks $key [block $path $record $key]
        }
        if {![dict exists $blocks $key $name]} {
            set instance [dict get $device instance]
            set owner [expr {$instance eq "" ? "" : " in '[join $key]' (instance $instance)"}]
            lusna::fail "$path: sizing record has no size for $name$owner"
        }
        lappend result [dict merge [dict get $blocks $key $name] $device]
    }
    return $result
}

# one block of sizes, checked for shape
proc lusna::record::block {path record key} {
    if {![dict exists $record {*}$key]} {
        lusna::fail "$path: sizing record has no '[join $key]'"
    }
    set sizes [dict get $record {*}$key]
    if {[catch {dict size $sizes}]} {
        lusna::fail "$path: '[join $key]' is not a dict"
    }
    dict for {name size} $sizes {
        if {[catch {dict size $size}]} {
            lusna::fail "$path: [join $key] $name is not a dict"
        }
    }
    return $sizes
}
