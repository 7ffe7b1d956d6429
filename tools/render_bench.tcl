#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# render_bench.tcl  Plain ngspice deck from a CACE bench template
#-----------------------------------------------------------------------------

# The scratch folder goes with a failure, unless xschem's own output is worth keeping.
proc fail {msg} {
    if {[info exists ::scratch] && !$::keep_scratch} { file delete -force $::scratch }
    puts stderr "render_bench.tcl: $msg"
    exit 1
}
set keep_scratch 0

#--- Arguments ---------------------------------------------------------------

# With -values, every CACE variable takes its value and every line stays, as CACE renders
# the template. Without, the deck is signoff's.
set values ""
set args $argv
if {[lindex $args 0] eq "-values"} {
    set values [lindex $args 1]
    set args [lrange $args 2 end]
    if {[catch {dict size $values}] || ![dict size $values]} { fail "-values takes a list of names and values" }
}
if {[llength $args] != 3} { fail "usage: tclsh tools/render_bench.tcl ?-values {NAME VALUE ...}? TEMPLATE.sch KIT OUT.spice" }
lassign $args template kit out
set root [file normalize [file join [file dirname [info script]] ..]]
switch -- $kit {
    sky130  { set pdk sky130A }
    sg13g2  { set pdk ihp-sg13g2 }
    default { fail "unknown kit '$kit' (known: sky130 sg13g2)" }
}
if {![file readable $template]} { fail "cannot read template '$template'" }
set template [file normalize $template]
set bench    [file rootname [file tail $template]]
set fh [open $template]; set schematic [read $fh]; close $fh

# template named from the repository root
set shown [file tail $template]
if {[string first $root/ $template] == 0} { set shown [string range $template [string length $root/] end] }

#--- Title text --------------------------------------------------------------

if {![regexp -line "^T \\{$bench: (\[^\}\]+)\\}" $schematic -> description]} {
    fail "$shown has no title text '$bench: description'"
}

#--- CACE variables ----------------------------------------------------------

# Variables the renderer knows. vdd stays a parameter; the rest live only on lines that are dropped.
set known {vdd temperature corner root PDK_ROOT PDK DUT_path seed iterations simpath filename N}

proc variables {text} {
    set names {}
    foreach {-> name} [regexp -all -inline {CACE\\?\{([^\\\}]+)\\?\}} $text] {
        lappend names [lindex [split $name =|] 0]
    }
    return $names
}

# Names with a default in the template (CACE{seed=12345}) need no value.
set defaults {}
foreach {-> name} [regexp -all -inline {CACE\\?\{(\w+)=[^\\\}]*\\?\}} $schematic] { lappend defaults $name }
foreach name [variables $schematic] {
    if {$values ne ""} {
        if {![dict exists $values $name] && $name ni $defaults} { fail "$shown uses CACE\{$name\}, and -values gives it none" }
    } elseif {$name ni $known} {
        fail "$shown uses CACE\{$name\}, which no signoff deck can take (known: $known)"
    }
}

#--- Netlist with xschem -----------------------------------------------------

set scratch [file join $root build render $bench-[pid]]
file delete -force $scratch
file mkdir $scratch

# Copy the block's own symbols as primitives, as CACE does. The deck then calls the cell by name.
foreach {-> symbol} [regexp -all -inline -line {^C \{([^/{}]+\.sym)\}} $schematic] {
    set found ""
    foreach folder [list [file dirname $template] [file dirname [file dirname $template]]] {
        if {[file readable [file join $folder $symbol]]} { set found [file join $folder $symbol]; break }
    }
    if {$found eq ""} { fail "$shown places $symbol, found neither beside it nor one folder up" }
    set fh [open $found]; set text [read $fh]; close $fh
    set fh [open [file join $scratch $symbol] w]
    puts -nonewline $fh [string map {type=subcircuit type=primitive} $text]
    close $fh
}
file copy $template [file join $scratch $bench.sch]

# The project's xschemrc netlists cells as subcircuits. A bench is a top level, so that is turned off here.
set fh [open [file join $scratch xschemrc] w]
puts $fh [list source [file join $root xschem xschemrc]]
puts $fh "set lvs_netlist 0"
puts $fh [list append XSCHEM_LIBRARY_PATH :$scratch]
close $fh

# Make ~/.xschem first. xschem runs without it can exit 1 and write no netlist.
if {[info exists env(HOME)]} { file mkdir [file join $env(HOME) .xschem] }

# Run with -r and stdin closed, so that a batch xschem keeps its messages. Undo in memory, because
# many xschem runs started in one second can otherwise exit 1.
set env(PDK) $pdk
if {[catch {exec xschem -n -s -r -q -x --tcl {set undo_type memory} --rcfile [file join $scratch xschemrc] \
        -o $scratch -N $bench.spice [file join $scratch $bench.sch] </dev/null 2>@1} message]} {
    set keep_scratch 1
    fail "xschem failed on $shown: $message (see $scratch)"
}
set raw [file join $scratch $bench.spice]
if {![file exists $raw]} { fail "xschem wrote no netlist for $shown: $message" }
set fh [open $raw]; set netlist [read $fh]; close $fh
file delete -force $scratch
if {[regexp -line {^\*.*IS MISSING.*$} $netlist missing]} { fail "xschem lost a symbol of $shown: $missing" }

#--- Deck --------------------------------------------------------------------

# One value a variable, or the template's default. An expression CACE[...] is
# arithmetic on those values, as CACE evaluates it.
proc substitute {line} {
    global values shown
    while {[regexp {CACE\{(\w+)(?:=([^\}]*))?\}} $line whole name default]} {
        if {[dict exists $values $name]} {
            set value [dict get $values $name]
        } elseif {$default ne ""} {
            set value $default
        } else {
            fail "$shown: no value for CACE\{$name\}"
        }
        set line [string map [list $whole $value] $line]
    }
    while {[regexp {CACE\[([^\]\[]*)\]} $line whole expression]} {
        if {![regexp {^[-+*/(). 0-9eE]+$} $expression] || [catch {expr $expression} value]} {
            fail "$shown: cannot evaluate CACE\[$expression\]"
        }
        set line [string map [list $whole $value] $line]
    }
    return $line
}

set lines  {}
set blank  0
set seen_threads 0
foreach line [split [string trimright $netlist \n] \n] {

    # xschem markers
    if {[regexp {^\*\* sch_path:|^\*\*\.subckt|^\*\*\.ends|^\*\*\*\* (begin|end) user architecture code} $line]} continue

    if {$values ne ""} {
        set line [substitute $line]
    } else {

        # models, supply and the DUT, which signoff supplies
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            if {[regexp {CACE\{(PDK_ROOT|root)\}} $line]} continue
            fail "$shown: '$line': a deck loads no library of its own"
        }
        if {[regexp -nocase {^\s*\.inc(lude)?\s} $line] && [regexp {CACE\{(DUT_path|PDK_ROOT|root)\}} $line]} continue
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*CACE\{vdd\}\s*$} $line]} continue

        # temperature and seed, which signoff supplies
        if {[regexp -nocase {^\s*\.temp\s} $line]} continue
        if {[regexp -nocase {^\s*\.options?\s+seed\s*=\s*(\S+|CACE\[[^\]]*\])\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.options?\s.*\mseed\M} $line]} {
            fail "$shown: '$line': give the seed an .option line of its own, so that it can be dropped alone"
        }

        # CACE's own result files
        if {[string match *CACE\{simpath\}* $line] && [regexp -nocase {^\s*(echo|wrdata|write|print)\s} $line]} continue

        set line [string map {CACE\{vdd\} \{vdd\}} $line]
    }
    if {[regexp {CACE[\{\[][^\}\]]*[\}\]]?} $line left]} {
        fail "$shown: '$line': $left is left after rendering; only vdd may stay in a deck"
    }
    if {[regexp -nocase {^\s*set\s+num_threads\s*=\s*1\s*$} $line]} { set seen_threads 1 }

    # one blank line at most
    if {[string trim $line] eq ""} {
        if {$blank} continue
        set blank 1
    } else {
        set blank 0
    }
    lappend lines $line
}
if {![regexp -nocase -line {^\s*\.control\s*$} [join $lines \n]]} { fail "$shown has no .control block" }
if {!$seen_threads} { fail "$shown: its .control block must set num_threads=1" }

set rule "*[string repeat - 78]"
set made "generated by tools/render_bench.tcl from $shown"
if {$values ne ""} { append made " at [join [lmap {name value} $values {string cat $name=$value}] {, }]" }
set head [list "* $bench bench: $made; do not edit" $rule "* $bench.spice  $description" $rule]
file mkdir [file dirname $out]
set fh [open $out w]
puts $fh [join [concat $head $lines] \n]
close $fh
