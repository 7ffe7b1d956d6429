#-----------------------------------------------------------------------------
# magic_lib.tcl  Helpers shared by the Magic batch test suites
#-----------------------------------------------------------------------------

# BOX (um) set as Magic's box; its corners as Magic holds them, internal units.
proc units {box} {
    box values {*}[lmap v $box {format %.3fum $v}]
    return [box values]
}

# 1 when LAYER's paint in BOX (um) reaches all four of its edges (the bounding box of Magic's selection there).
proc spans {layer box} {
    set want [units $box]
    select clear
    select area $layer
    set got [expr {$layer in [lindex [what -list] 0] ? [select bbox] : "none"}]
    select clear
    return [expr {[join $got] eq [join $want]}]
}

# Magic's DRC error count over the whole edit cell and its children; anything but a count is an error.
proc drc_count {} {
    select top cell
    drc check
    drc catchup
    set n [drc listall count total]
    if {![string is integer -strict $n]} { error "drc listall count total gave '$n', not a count" }
    return $n
}

# `refused` when SCRIPT fails with a message holding every one of WORDS; otherwise what happened.
proc refused {script args} {
    if {![catch {uplevel 1 $script} msg]} { return accepted }
    foreach word $args {
        if {[string first $word $msg] < 0} { return "refused without '$word': $msg" }
    }
    return refused
}

# 1 when a cell named CELL is in Magic's memory.
proc cell_exists {cell} {
    set e [cellname list exists $cell]
    return [expr {$e ne "0" && $e ne ""}]
}

# Subcircuits of a SPICE file: name -> {ports {...} devices {{name nets model params} ...}}, params a dict
# of the line's NAME=VALUE words with lower-case names.
# "+" lines continue the line above; any line not understood is an error.
proc read_spice {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckts {}
    set cur ""
    foreach line $lines {
        set toks [regexp -all -inline {\S+} $line]
        if {![llength $toks] || [string match {\**} [lindex $toks 0]]} continue
        set params {}
        foreach word [lsearch -all -inline -glob $toks *=*] {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        }
        set toks [lsearch -all -inline -not -glob $toks *=*]
        switch -glob -- [string tolower [lindex $toks 0]] {
            .subckt {
                set cur [lindex $toks 1]
                dict set subckts $cur ports [lrange $toks 2 end]
                dict set subckts $cur devices {}
            }
            .ends { set cur "" }
            .end { }
            x* {
                if {$cur eq ""} { error "read_spice $file: device outside a subcircuit: $line" }
                dict with subckts $cur {
                    lappend devices [list [lindex $toks 0] [lrange $toks 1 end-1] [lindex $toks end] $params]
                }
            }
            default { error "read_spice $file: line not understood: $line" }
        }
    }
    return $subckts
}
