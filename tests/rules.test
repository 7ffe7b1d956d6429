#-----------------------------------------------------------------------------
# rules.test  Tests of the rule table loader
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
source [file join $root waskel rules.tcl]
set good     [file join $root kits sky130 rules.tcl]
set cases [file join $root tests cases rules]

# Scratch folder for edited tables, removed at the end.
close [file tempfile tmp waskel_rules]
file delete $tmp
file mkdir $tmp

# Copy of the SKY130 table with KEY's line set to VALUE (or dropped if VALUE is `drop`), written to NAME.tcl.
proc table_with {name key value} {
    global good tmp
    set fh [open $good]; set text [read $fh]; close $fh
    set line [expr {$value eq "drop" ? "" : [list set $key $value]}]
    set n [regsub -all -line "^set\[ \t\]+[string map {. \\.} $key]\[ \t\].*\$" $text $line text]
    if {$n != 1} { error "table_with: $n lines set '$key' in $good, not one" }
    set file [file join $tmp $name.tcl]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

# `refused` when SCRIPT fails with a message holding every one of WORDS; otherwise what happened.
proc refused {script args} {
    if {![catch {uplevel 1 $script} msg]} { return accepted }
    foreach w $args {
        if {[string first $w $msg] < 0} { return "refused without '$w': $msg" }
    }
    return refused
}

# Every key the primitives read with a literal `dict get $rules KEY` ($kind, $guard, $unit and $type spelled out).
proc keys_read {} {
    global root
    set keys {}
    foreach f [glob [file join $root waskel *.tcl]] {
        set fh [open $f]; set text [read $fh]; close $fh
        foreach {- key} [regexp -all -inline {dict get \$rules ([^\s\]]+)} $text] {
            foreach k [list [string map {$kind psub $guard psub $unit pnp $type pmos} $key] [string map {$kind nwell $guard nwell $unit pnp $type nmos} $key]] {
                if {$k ni $keys} { lappend keys $k }
            }
        }
    }
    if {![llength $keys]} { error "keys_read: no `dict get \$rules KEY` found in waskel/*.tcl" }
    return [lsort $keys]
}

test rules-sky130-loads {the SKY130 table loads, kit sky130} -body {
    dict get [waskel::rules load $good] kit
} -result sky130

test rules-sky130-required-keys {the SKY130 table holds every required key} -body {
    set table [waskel::rules load $good]
    set missing {}
    foreach {key kind} $waskel::rules::required {
        if {![dict exists $table $key]} { lappend missing $key }
    }
    set missing
} -result {}

test rules-primitive-keys-required {every key a primitive reads is a required key} -body {
    set required [dict keys $waskel::rules::required]
    lmap k [keys_read] { if {$k in $required} continue; set k }
} -result {}

test rules-missing-key {a missing key is refused, naming the key and the file} -body {
    set f [table_with missing_key licon.space drop]
    refused {waskel::rules load $f} licon.space $f
} -result refused

test rules-garbled-size {a non-numeric size is refused, naming the key and the file} -body {
    set f [table_with garbled_size licon.w 0.17um]
    refused {waskel::rules load $f} licon.w $f
} -result refused

test rules-infinite-size {a size of Inf is refused, naming the key and the file} -body {
    set f [table_with infinite_size licon.w Inf]
    refused {waskel::rules load $f} licon.w $f
} -result refused

test rules-zero-size {a zero size is refused, naming the key and the file} -body {
    set f [table_with zero_size mcon.space 0]
    refused {waskel::rules load $f} mcon.space $f
} -result refused

test rules-negative-size {a negative size is refused, naming the key and the file} -body {
    set f [table_with negative_size mcon.space -0.19]
    refused {waskel::rules load $f} mcon.space $f
} -result refused

test rules-smallest-size {a size of one grid step, 0.005 um, loads} -body {
    set f [table_with smallest_size mcon.space 0.005]
    dict get [waskel::rules load $f] mcon.space
} -result 0.005

test rules-box-three-numbers {a box key with three numbers is refused, naming the key and the file} -body {
    set f [table_with box_three device.pnp.diff {0.13 0.13 3.85}]
    refused {waskel::rules load $f} device.pnp.diff $f
} -result refused

test rules-box-five-numbers {a box key with five numbers is refused, naming the key and the file} -body {
    set f [table_with box_five device.pnp.diff {0.13 0.13 3.85 3.85 3.85}]
    refused {waskel::rules load $f} device.pnp.diff $f
} -result refused

test rules-nokit {a kit named nokit is refused, naming the kit and the file} -body {
    set f [table_with nokit kit nokit]
    refused {waskel::rules load $f} nokit $f
} -result refused

test rules-missing-file {a table file that does not exist is refused, naming the file} -body {
    set f [file join $tmp no_such_table.tcl]
    refused {waskel::rules load $f} $f
} -result refused

test rules-folder {a folder given as the table is refused, naming it} -body {
    refused {waskel::rules load $tmp} $tmp
} -result refused

test rules-array {a table that sets an array element is refused, naming the key and the file} -body {
    set f [file join $tmp array.tcl]
    set fh [open $f w]; puts $fh "set kit sky130\nset licon(w) 0.17"; close $fh
    refused {waskel::rules load $f} licon $f
} -result refused

test rules-exec {a table with `exec` is refused, naming the file, and runs nothing} -setup {
    set here [pwd]; cd $tmp
} -body {
    set f [file join $cases exec.tcl]
    list [refused {waskel::rules load $f} $f] [file exists exec_ran.txt]
} -cleanup {
    cd $here
} -result {refused 0}

test rules-file-delete {a table with `file delete` is refused, naming the file, and deletes nothing} -setup {
    set here [pwd]; cd $tmp
    close [open victim.txt w]
} -body {
    set f [file join $cases file_delete.tcl]
    list [refused {waskel::rules load $f} $f] [file exists victim.txt]
} -cleanup {
    cd $here
} -result {refused 1}

test rules-set-exec {a table with `exec` inside a `set` value is refused, naming the file, and runs nothing} -setup {
    set here [pwd]; cd $tmp
} -body {
    set f [file join $cases set_exec.tcl]
    list [refused {waskel::rules load $f} $f] [file exists exec_ran.txt]
} -cleanup {
    cd $here
} -result {refused 0}

file delete -force $tmp
cleanupTests
