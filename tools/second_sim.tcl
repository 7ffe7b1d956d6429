#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# second_sim.tcl  Band-gap rows on the resistor-TC models, four corners
#-----------------------------------------------------------------------------

# Every failure ends in the one closing line.
proc fail {msg} { puts "second_sim: FAIL, $msg"; exit 1 }

set root   [file normalize [file join [file dirname [info script]] ..]]
set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}

# rows of the locked table and the corners they are checked at
set rows    {supply_current tempco iptat_is_ptat}
set corners {tt_27 ss_27 ff_27 sf_27}
set workers 2

source [file join $root tools limits_table.tcl]
source [file join $root tools runs.tcl]

#--- Arguments ---------------------------------------------------------------

set options [dict create \
    -limits  [file join $root signoff bgr_sky130.limits.toml] \
    -dut     [file join $root build sky130 netlist bgr.spice] \
    -decks   [file join $root build sky130 decks] \
    -models  ngspice \
    -dir     [file join $root build sky130 second_sim] \
    -results ""]
if {[llength $argv] % 2} { fail "usage: tclsh tools/second_sim.tcl ?option value ...?" }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option '$key' (known: [dict keys $options])" }
    dict set options $key $value
}
set limits_path [dict get $options -limits]
set table [read_table $limits_path]

# checks: corner figure bound limit
set checks {}
foreach row $rows {
    set spec [named $table spec $row $limits_path]
    if {![dict exists $spec figure] || ![regexp {^(\w+)\.(\w+)$} [dict get $spec figure]]} {
        fail "$limits_path: row $row names no figure BENCH.NAME"
    }
    set bounds {}
    set lone_max [expr {[dict exists $spec max] && ![dict exists $spec min]}]
    foreach bound {min max} {
        if {![dict exists $spec $bound]} continue
        if {![regexp $number [dict get $spec $bound]]} { fail "$limits_path: row $row has a $bound that is no number" }
        lappend bounds $bound [dict get $spec $bound]
    }
    if {![llength $bounds]} { fail "$limits_path: row $row has neither min nor max" }
    foreach corner $corners {
        foreach {bound limit} $bounds { lappend checks [list $corner [dict get $spec figure] $bound $limit $lone_max] }
    }
}
set benches [lsort -unique [lmap check $checks {lindex [split [lindex $check 1] .] 0}]]

#--- Runs --------------------------------------------------------------------

if {[dict get $options -results] eq ""} {
    set dut    [dict get $options -dut]
    set folder [file normalize [dict get $options -dir]]
    if {![file readable $dut]} { fail "cannot read the DUT netlist $dut" }
    foreach bench $benches {
        set deck [file join [dict get $options -decks] $bench.spice]
        if {![file readable $deck]} { fail "cannot read the deck $deck" }
    }
    file delete -force $folder
    file mkdir $folder

    set jobs [dict create]
    foreach corner $corners {
        set entry    [named $table corner $corner $limits_path]
        set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typical"}]
        foreach key {process temp vdd} {
            if {![dict exists $entry $key]} { fail "$limits_path: corner $corner has no $key" }
        }
        foreach bench $benches {
            dict set jobs "$corner $bench" [list tclsh [file join $root tools bench.tcl] \
                -models [dict get $options -models] -corner [dict get $entry process] -passives $passives \
                -temp [dict get $entry temp] -vdd [dict get $entry vdd] -dut $dut \
                -dir [file join $folder ${corner}_$bench] [file join [dict get $options -decks] $bench.spice]]
        }
    }
    set finished [run_jobs $jobs $workers]

    # one line a figure, or one line for a failed run
    set results {}
    foreach job [dict keys $jobs] {
        lassign $job corner bench
        set output [dict get $finished $job output]
        if {[dict get $finished $job status]} {
            set reason [string trim [lindex [split [string trim $output] \n] end]]
            lappend results "$corner $bench: failed: $reason"
            continue
        }
        foreach line [split [string trim $output] \n] {
            lappend results "$corner $bench.$line"
        }
    }
    set results_path [file join $folder results.txt]
    set fh [open $results_path w]; puts $fh [join $results \n]; close $fh
} else {
    set results_path [dict get $options -results]
    if {![file readable $results_path]} { fail "cannot read the results $results_path" }
}

#--- Judgement ---------------------------------------------------------------

set fh [open $results_path]; set text [read $fh]; close $fh
set values  [dict create]
set failed_runs {}
foreach line [split $text \n] {
    if {[string trim $line] eq ""} continue
    if {[regexp {^(\S+) (\w+): failed: (.*)$} $line -> corner bench reason]} {
        lappend failed_runs "$corner $bench: $reason"
        continue
    }
    if {![regexp {^(\S+) (\w+\.\w+) = (\S+)$} $line -> corner figure value]} { fail "cannot read the result line '$line'" }
    # A plain number: nan and inf, which Tcl also reads as doubles, are refused.
    if {![regexp $number $value]} { fail "$corner $figure = $value is no number" }
    if {[dict exists $values $corner $figure]} { fail "$corner $figure is given twice" }
    dict set values $corner $figure $value
}

if {[dict get $options -results] eq ""} {
    puts "second_sim: [join $benches { and }] on model set [dict get $options -models], limits from [file tail $limits_path]"
} else {
    puts "second_sim: results from [file tail $results_path], limits from [file tail $limits_path]"
}
puts [format "%-8s %-20s %-18s %-8s %s" corner figure value limit result]
set bad {}
foreach check $checks {
    lassign $check corner figure bound limit lone_max
    set sign [expr {$bound eq "max" ? "<=" : ">="}]
    if {![dict exists $values $corner $figure]} {
        set value  missing
        set result FAIL
    } else {
        set value [dict get $values $corner $figure]
        set ok [expr {$bound eq "max" ? $value <= $limit : $value >= $limit}]
        # Fail a lone maximum met only by a value at or under zero, which is a sign error.
        if {$lone_max && $value <= 0} { set ok 0 }
        set result [expr {$ok ? "pass" : "FAIL"}]
    }
    if {$result eq "FAIL"} { lappend bad "$corner $figure" }
    puts [format "%-8s %-20s %-18s %-8s %s" $corner $figure $value "$sign $limit" $result]
}
foreach run $failed_runs { puts "failed run: $run" }

set total [llength $checks]
if {[llength $bad] || [llength $failed_runs]} {
    puts "second_sim: FAIL, [llength $bad] of $total figures failed or missing: [join $bad {, }]"
    exit 1
}
puts "second_sim: PASS, $total of $total figures within their limits"
