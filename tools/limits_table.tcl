#-----------------------------------------------------------------------------
# limits_table.tcl  Reader of the flat TOML limits tables
#-----------------------------------------------------------------------------

# Define proc fail before calling these procs. They call the caller's own fail, so that each
# tool ends a garbled table on its own failure line.

# Reads the flat TOML of a limits table: [[corner]] and [[spec]] entries of strings, numbers,
# booleans and one-line arrays. Any other line fails, so that a garbled table is never half read.
proc read_table {path} {
    set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    if {![file readable $path]} { fail "cannot read the limits table $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set table [dict create]
    set entry ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            if {$entry ne ""} { dict lappend table $kind_open $entry }
            set kind_open $kind
            set entry [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} { fail "$path:$n: cannot read '$line'" }
        if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $value -> string]} {
            set value $string
        } else {
            regsub {\s*#.*$} $value "" value
            if {[regexp {^\[(.*)\]$} $value -> items]} {
                set value [lmap item [split $items ,] {string trim [string trim $item] \"}]
            } elseif {![regexp $number $value] && $value ni {true false}} {
                fail "$path:$n: cannot read the value of $key"
            }
        }
        if {$entry eq "" && ![info exists kind_open]} {
            dict set table top $key $value
        } else {
            dict set entry $key $value
        }
    }
    if {$entry ne ""} { dict lappend table $kind_open $entry }
    return $table
}

# entry of a kind by name
proc named {table kind name path} {
    if {[dict exists $table $kind]} {
        foreach entry [dict get $table $kind] {
            if {[dict exists $entry name] && [dict get $entry name] eq $name} { return $entry }
        }
    }
    fail "$path has no \[\[$kind\]\] named $name"
}
