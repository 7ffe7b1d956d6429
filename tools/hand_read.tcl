#-----------------------------------------------------------------------------
# hand_read.tcl  Netlist, run and record readers of the hand tools
#-----------------------------------------------------------------------------

# Sourced by tools/amp_offset.tcl and tools/mirror_match.tcl. Each procedure raises a
# Tcl error with a message, and the caller decides how to stop.

namespace eval hand_read {
    # A plain number: nan and inf, which Tcl also reads as doubles, are refused.
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc hand_read::text {path what} {
    if {![file isfile $path] || ![file readable $path]} { error "no $what file $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

#--- Netlist -----------------------------------------------------------------

# Fets of one subcircuit as {type drain gate source w_um l_um m}, nets in lower case,
# because Magic writes the inner nets in lower case and the ports as labelled. cells
# maps each type to the kit's model cell.
proc hand_read::fets {path subcircuit cells} {
    variable number
    set lines {}
    foreach line [split [text $path netlist] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set types [dict create [string tolower [dict get $cells pfet]] pfet [string tolower [dict get $cells nfet]] nfet]
    set inside 0
    set closed 0
    set fets {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [split [regsub -all {\s+} [string tolower $line] " "] " "]
        if {!$inside} {
            if {[lrange $words 0 1] eq [list .subckt $subcircuit]} { set inside 1 }
            continue
        }
        if {[lindex $words 0] eq ".ends"} { set closed 1; break }

        # parasitic capacitors and resistors, and other devices than the kit's fets
        set kind [string index $line 0]
        if {$kind in {c C r R d D}} continue
        if {$kind ni {x X}} { error "cannot read line in $path: $line" }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z_]+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } elseif {[dict size $parameters]} {
                error "cannot read line in $path: $line"
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        if {![dict exists $types $model]} continue
        if {[llength $nodes] != 5} { error "a fet needs four terminals in $path: $line" }
        lassign $nodes drain gate source
        foreach key {w l} {
            if {![dict exists $parameters $key]} { error "no $key= in $path: $line" }
        }
        set m 1
        foreach key {m mult} {
            if {[dict exists $parameters $key]} { set m [dict get $parameters $key] }
        }
        foreach value [list [dict get $parameters w] [dict get $parameters l] $m] {
            if {![regexp "^$number\$" $value] || $value <= 0} { error "cannot read size '$value' in $path: $line" }
        }
        lappend fets [list [dict get $types $model] $drain $gate $source [dict get $parameters w] [dict get $parameters l] $m]
    }
    if {!$inside} { error "no subcircuit $subcircuit in $path" }
    if {!$closed} { error "subcircuit $subcircuit has no .ends in $path" }
    return $fets
}

#--- signoff sim output --------------------------------------------------------

# Figures of one corner's nominal line, "BENCH CORNER: name=value, ...", each positive.
proc hand_read::figures {path corner names} {
    variable number
    set found {}
    foreach line [split [text $path "signoff sim output"] \n] {
        if {[regexp "^\\S+ [string map {. \\.} $corner]: (.*)\$" $line -> rest]} { lappend found $rest }
    }
    if {[llength $found] != 1} { error "[llength $found] lines of corner $corner in $path, not one" }
    set values [dict create]
    foreach pair [split [lindex $found 0] ,] {
        if {![regexp "^\\s*(\\w+)=($number)\\s*\$" $pair -> name value]} { error "cannot read '$pair' in $path" }
        dict set values $name $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} { error "no $name at corner $corner in $path" }
        if {[dict get $values $name] <= 0} { error "$name is not positive in $path" }
        lappend result [dict get $values $name]
    }
    return $result
}

# Sigma of one figure over the samples, from "BENCH CORNER mismatch: name=low..high(sigma S), ...".
proc hand_read::sigma {path bench corner figure} {
    variable number
    set found {}
    foreach line [split [text $path "signoff sim output"] \n] {
        if {[regexp "^$bench [string map {. \\.} $corner] mismatch: (.*)\$" $line -> rest]} { lappend found $rest }
    }
    if {[llength $found] != 1} { error "[llength $found] mismatch lines of $bench at $corner in $path, not one" }
    if {![regexp "(?:^|,)\\s*$figure=$number\\.\\.$number\\(sigma ($number)\\)\\s*(?:,|\$)" [lindex $found 0] -> value]} {
        error "cannot read the sigma of $figure in $path"
    }
    if {$value <= 0} { error "the sigma of $figure is not positive in $path" }
    return $value
}

#--- Sizing record -------------------------------------------------------------

# A positive number of the sizing record, which is read as data through the rule
# table's reader (waskel/rules.tcl, sourced by the caller).
proc hand_read::record_value {path name} {
    variable number
    set table [waskel::rules::read_table $path "sizing record"]
    if {![dict exists $table $name]} { error "sizing record $path has no $name" }
    set value [dict get $table $name]
    if {![regexp "^$number\$" $value] || $value <= 0} { error "sizing record $path: $name is not a positive number: '$value'" }
    return $value
}
