#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# all.tcl  tcltest runner for tclsh and Magic batch suites
#-----------------------------------------------------------------------------

# tclsh tests/all.tcl ?DIR?: DIR (default: this folder) holds the *.test files and their misses list.
set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
cd $root
if {[llength $argv]} { set here [file normalize [lindex $argv 0]] }

proc read_misses {file} {
    set misses [dict create]
    if {![file exists $file]} { return $misses }
    set fh [open $file]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $fh
    return $misses
}

set misses [read_misses [file join $here misses]]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set total 0; set passed 0; set skipped 0; set failed 0; set missed 0
set bad {}
set seen {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    if {[string match *.magic.test $name]} {
        set cmd [list magic -dnull -noconsole -rcfile $magicrc [file join $here run_magic.tcl] $file]
    } else {
        set cmd [list tclsh $file]
    }
    set rc [catch {exec {*}$cmd </dev/null 2>@1} out]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        puts "all.tcl: $name printed no tcltest summary (crash or error): counted as a failure"
        incr total; incr failed; lappend bad $name
        continue
    }
    if {$t == 0} {
        puts "all.tcl: $name ran no test case: counted as a failure"
        incr total; incr failed; lappend bad $name
        continue
    }
    incr total $t; incr passed $p; incr skipped $s
    foreach case [regexp -all -inline -line {^==== (\S+) FAILED} $out] {
        if {[string match "====*" $case]} continue
        lappend seen $case
        if {[dict exists $misses $case]} {
            puts "all.tcl: listed miss $case: [dict get $misses $case]"
            incr missed
        } else {
            incr failed; lappend bad $case
        }
    }
    if {$f != [llength [regexp -all -inline -line {^==== \S+ FAILED} $out]]} {
        puts "all.tcl: $name: failure count and FAILED lines disagree: counted as a failure"
        incr failed; lappend bad $name
    }
}
# A listed miss that no longer fails must leave the list.
dict for {case why} $misses {
    if {$case ni $seen} {
        puts "all.tcl: listed miss $case did not fail: take it off tests/misses"
        incr failed; lappend bad $case
    }
}
puts "tcltest: Total $total Passed $passed Skipped $skipped Failed $failed Misses $missed"
if {$failed} {
    puts "tcltest: failed: $bad"
    exit 1
}
