#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# sim_table.tcl  Signoff sim output as a Markdown table
#-----------------------------------------------------------------------------

proc fail {msg} { puts stderr "sim_table.tcl: $msg"; exit 1 }

if {[llength $argv] < 2} { fail "usage: tclsh tools/sim_table.tcl BENCH FIGURE... < SIM_OUTPUT" }
set bench   [lindex $argv 0]
set figures [lrange $argv 1 end]
set rows {}
foreach line [split [read stdin] \n] {
    if {[string trim $line] eq "" || [string match "Not a sign-off*" $line]} continue
    if {![regexp "^$bench (\\S+): (.*)\$" $line -> corner rest]} {
        fail "cannot read line: $line"
    }
    set values [dict create]
    foreach pair [split $rest ,] {
        # A plain number: nan and inf, which Tcl also reads as doubles, are refused.
        if {![regexp {^\s*(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$} $pair -> name value]} {
            fail "cannot read '$pair' at $corner"
        }
        dict set values $name $value
    }
    foreach f $figures {
        if {![dict exists $values $f]} { fail "no $f at corner $corner" }
    }
    lappend rows $corner $values
}
if {![llength $rows]} { fail "no line of bench $bench" }
puts "| corner | [join $figures { | }] |"
puts "|---|[string repeat ---| [llength $figures]]"
foreach {corner values} $rows {
    puts "| $corner | [join [lmap f $figures {dict get $values $f}] { | }] |"
}
