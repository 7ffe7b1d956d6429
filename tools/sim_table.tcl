#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# sim_table.tcl  Signoff sim output as a Markdown table
#-----------------------------------------------------------------------------

proc fail {msg} { puts stderr "sim_table.tcl: $msg"; exit 1 }

# A plain number: nan and inf, which Tcl also reads as doubles, are refused.
set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}

# Compare through scan. expr reads 010 as octal and refuses 09.
proc value_of {text} { scan $text %g }

#--- Options -----------------------------------------------------------------

set usage "usage: tclsh tools/sim_table.tcl \[-runs DIR \[-samples N\]\] \[-worst FIGURE \[-max LIMIT\]\] BENCH FIGURE... < SIM_OUTPUT"
set runs_dir ""
set samples  ""
set worst    ""
set limit    ""
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    if {$value eq ""} { fail "$option needs a value; $usage" }
    switch -- $option {
        -runs    { set runs_dir $value }
        -samples { set samples  $value }
        -worst  { set worst    $value }
        -max    { set limit    $value }
        default { fail "unknown option $option; $usage" }
    }
}
if {[llength $argv] < 2} { fail $usage }
set bench   [lindex $argv 0]
set figures [lrange $argv 1 end]
if {$worst ne "" && $worst ni $figures} { fail "-worst $worst is not among the figures asked: $figures" }
if {$limit ne "" && $worst eq ""} { fail "-max needs -worst" }
if {$samples ne "" && $runs_dir eq ""} { fail "-samples needs -runs" }
if {$samples ne "" && ![regexp {^[1-9]\d*$} $samples]} { fail "-samples takes a whole number from 1, not '$samples'" }
if {$limit ne "" && ![regexp "^$number\$" $limit]} { fail "-max takes a number, not '$limit'" }

#--- Sample runs -------------------------------------------------------------

# Rows of the samples behind one mismatch line, from the run logs that signoff sim
# keeps in DIR/spec/BENCH/CORNER_sample_N. Its output gives only their spread.
proc sample_rows {corner spread} {
    global runs_dir samples bench figures number
    if {$runs_dir eq ""} { fail "the samples of $bench at $corner need -runs DIR" }
    set folder [file join $runs_dir spec $bench]
    set runs {}
    foreach run [lsort -dictionary [glob -nocomplain -type d -directory $folder -tails ${corner}_sample_*]] {
        set sample [string range $run [string length ${corner}_sample_] end]
        if {[string is digit -strict $sample]} { lappend runs $run }
    }
    if {![llength $runs]} { fail "no sample run of $bench at $corner in $folder" }

    # Refuse a folder short of a sample, or with one too many. The spread alone misses a
    # sample whose values are neither the least nor the greatest.
    if {$samples ne ""} {
        set expected {}
        for {set n 1} {$n <= $samples} {incr n} { lappend expected ${corner}_sample_$n }
        if {$runs ne $expected} {
            fail "$folder holds [llength $runs] sample runs of $bench at $corner, not samples 1 to $samples"
        }
    }

    set rows {}
    foreach run $runs {
        set log [file join $folder $run run.log]
        if {[catch {open $log} fh]} { fail "cannot open $log" }
        set text [read $fh]
        close $fh
        set values [dict create]
        foreach f $figures {
            set found [regexp -all -inline -line -nocase "^\\s*$f\\s*=\\s*(\\S+)\\s*\$" $text]
            if {[llength $found] != 2} { fail "$f printed [expr {[llength $found] / 2}] times in $log" }
            set printed [lindex $found 1]
            if {![regexp "^$number\$" $printed]} { fail "cannot read $f = $printed in $log" }
            dict set values $f [format %.5g [value_of $printed]]
        }
        lappend rows $run $values
    }

    # Refuse logs of another run. Their spread differs from the one printed.
    foreach f $figures {
        set printed [lmap {run values} $rows {value_of [dict get $values $f]}]
        set least    [format %.5g [tcl::mathfunc::min {*}$printed]]
        set greatest [format %.5g [tcl::mathfunc::max {*}$printed]]
        lassign [dict get $spread $f] low high
        if {[value_of $least] != [value_of $low] || [value_of $greatest] != [value_of $high]} {
            fail "the runs in $folder give $f = $least..$greatest, and the output $low..$high"
        }
    }
    return $rows
}

#--- Output of signoff sim ---------------------------------------------------

set rows    {}
set sampled 0
foreach line [split [read stdin] \n] {
    if {[string trim $line] eq "" || [string match "Not a sign-off*" $line]} continue

    # row verdicts, which signoff sim prints after the figures
    if {[regexp {^row \S+, [^:]*: } $line]} continue

    # spread of the samples
    if {[regexp "^$bench (\\S+) mismatch: (.*)\$" $line -> corner rest]} {
        set spread [dict create]
        foreach pair [split $rest ,] {
            if {![regexp "^\\s*(\\w+)=($number)(?:\\.\\.($number)\\(sigma $number\\))?\\s*\$" $pair -> name low high]} {
                fail "cannot read '$pair' at $corner mismatch"
            }
            if {$high eq ""} { set high $low }
            dict set spread $name [list $low $high]
        }
        foreach f $figures {
            if {![dict exists $spread $f]} { fail "no $f at corner $corner mismatch" }
        }
        lappend rows {*}[sample_rows $corner $spread]
        set sampled 1
        continue
    }

    if {![regexp "^$bench (\\S+): (.*)\$" $line -> corner rest]} {
        fail "cannot read line: $line"
    }
    set values [dict create]
    foreach pair [split $rest ,] {
        if {![regexp "^\\s*(\\w+)=($number)\\s*\$" $pair -> name value]} {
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
if {$runs_dir ne "" && !$sampled} { fail "-runs was given, and no mismatch line of bench $bench" }

#--- Table -------------------------------------------------------------------

puts "| corner | [join $figures { | }] |"
puts "|---|[string repeat ---| [llength $figures]]"
foreach {corner values} $rows {
    puts "| $corner | [join [lmap f $figures {dict get $values $f}] { | }] |"
}

#--- Worst row ---------------------------------------------------------------

# The greatest value is the worst. Of equal values, the first row is kept.
if {$worst ne ""} {
    set worst_corner ""
    foreach {corner values} $rows {
        set value [dict get $values $worst]
        if {$worst_corner eq "" || [value_of $value] > [value_of $worst_value]} {
            set worst_corner $corner
            set worst_value  $value
        }
    }
    set line "worst: $worst_corner $worst = $worst_value"
    if {$limit ne ""} {
        set margin [expr {[value_of $limit] - [value_of $worst_value]}]
        set side   [expr {$margin < 0 ? "above" : "below"}]
        append line ", [format %.5g [expr {abs($margin)}]] $side the maximum $limit"
    }
    puts ""
    puts $line
}
