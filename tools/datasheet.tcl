#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# datasheet.tcl  Runs the band-gap benches by CACE or tclsh
#-----------------------------------------------------------------------------

proc fail {msg} { puts stderr "datasheet.tcl: $msg"; exit 1 }

set root   [file normalize [file join [file dirname [info script]] ..]]
set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
package require yaml
source [file join $root tools runs.tcl]

#--- Arguments ---------------------------------------------------------------

set usage "usage: tclsh tools/datasheet.tcl ?option value ...?"
set options [dict create \
    -limits    [file join $root signoff bgr_sky130.limits.toml] \
    -templates [file join $root blocks bgr tb] \
    -points    {tt_27 ss_m40 ff_125} \
    -benches   {} \
    -sheet     "" \
    -path      auto \
    -jobs      2 \
    -work      [file join $root build sky130 datasheet]]
if {[llength $argv] % 2} { fail $usage }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option '$key' (known: [dict keys $options])" }
    dict set options $key $value
}
dict with options {}
set workers ${-jobs}
set templates_folder [file normalize ${-templates}]
if {${-path} ni {auto cace tclsh}} { fail "-path takes auto, cace or tclsh, not '${-path}'" }
if {![regexp {^[1-9]\d*$} ${-jobs}]} { fail "-jobs takes a whole number from 1, not '${-jobs}'" }
set work [file normalize ${-work}]
file delete -force $work
file mkdir $work

#--- Short form ----------------------------------------------------------------

# The short form from the limits table, or the sheet given with -sheet.
set sheet [file join $work datasheet.yaml]
if {${-sheet} ne ""} {
    if {![file readable ${-sheet}]} { fail "cannot read the datasheet yaml ${-sheet}" }
    file copy ${-sheet} $sheet
} else {
    set command [list tclsh [file join $root tools cace_yaml.tcl] -points ${-points} -work [file join $work cace]]
    if {[llength ${-benches}]} { lappend command -benches ${-benches} }
    if {[catch {exec {*}$command ${-limits} ${-templates} $sheet 2>@1} message]} { fail "no datasheet yaml: $message" }
}

# The sheet as CACE reads it. A yaml that tcllib cannot read fails here, whichever path runs.
if {[catch {::yaml::yaml2dict -file $sheet} data] || ![dict exists $data parameters]} {
    fail "cannot read the datasheet yaml $sheet: [string range $data 0 160]"
}

#--- CACE path ---------------------------------------------------------------

# CACE exits 2 when a figure misses its limit, which is a result, not a failed run.
proc run_cace {executable} {
    global sheet work
    set runs [file join $work cace runs]
    set log  [file join $work cace.log]
    set status 0
    if {[catch {exec $executable $sheet --source schematic -j $::workers --parallel-parameters $::workers \
            --no-progress-bar --run-path $runs > $log 2>@1} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { return [list "" "cace did not start: $message"] }
        set status [lindex [dict get $options -errorcode] 2]
    }
    if {$status ni {0 2}} {
        set fh [open $log]; set text [read $fh]; close $fh
        set first [lsearch -inline -regexp [split $text \n] {ERROR\s+\S}]
        return [list "" "cace exited with $status ([string trim [regsub {^.*ERROR\s+} $first {}]])"]
    }
    set found [glob -nocomplain -type d [file join $runs RUN_* parameters]]
    if {[llength $found] != 1} { return [list "" "cace left [llength $found] run folders in $runs"] }
    return [list [lindex $found 0] ""]
}

#--- tclsh path --------------------------------------------------------------

# The values of one condition: a list, a whole-number range from minimum to maximum, or the typical value.
proc condition_values {condition} {
    if {[dict exists $condition enumerate]} { return [dict get $condition enumerate] }
    if {[dict exists $condition minimum] && [dict exists $condition maximum]} {
        set values {}
        for {set value [dict get $condition minimum]} {$value <= [dict get $condition maximum]} {incr value} {
            lappend values $value
        }
        return $values
    }
    if {[dict exists $condition typical]} { return [list [dict get $condition typical]] }
    fail "a condition has no value: $condition"
}

# Run folders that a parameter must leave: one a condition set, one a sample within it where
# the parameter collates samples.
proc expected_runs {parameter} {
    global data
    set tool [dict get $parameter tool ngspice]
    set conditions [dict create]
    dict for {condition value} [dict get $data default_conditions] { dict set conditions $condition [condition_values $value] }
    dict for {condition value} [dict get $parameter conditions] { dict set conditions $condition [condition_values $value] }
    set count 1
    dict for {condition values} $conditions { set count [expr {$count * [llength $values]}] }
    return $count
}

proc run_tclsh {} {
    global data root work
    set parameters [file join $work tclsh parameters]
    set defaults [dict get $data default_conditions]
    set jobs [dict create]
    set runs [dict create]
    dict for {name parameter} [dict get $data parameters] {
        set tool [dict get $parameter tool ngspice]
        set template [file join $::templates_folder [dict get $tool template]]
        set conditions [dict create]
        dict for {condition value} $defaults { dict set conditions $condition [condition_values $value] }
        dict for {condition value} [dict get $parameter conditions] { dict set conditions $condition [condition_values $value] }
        set collate [expr {[dict exists $tool collate] ? [dict get $tool collate] : ""}]
        set samples {{}}
        if {$collate ne ""} {
            set samples [dict get $conditions $collate]
            dict unset conditions $collate
        }

        # product of the conditions
        set sets {{}}
        dict for {condition values} $conditions {
            set next {}
            foreach set $sets { foreach value $values { lappend next [dict merge $set [list $condition $value]] } }
            set sets $next
        }
        set index 0
        foreach set $sets {
            set inner 0
            foreach sample $samples {
                set folder [file join $parameters $name run_$index]
                set values [dict merge $set [list root $root DUT_path [file join $root build sky130 netlist bgr.spice] N $index]]
                if {$collate ne ""} {
                    set folder [file join $folder run_$inner]
                    dict set values $collate $sample
                }
                dict set runs "$name $index $inner" [list $folder $values]
                dict set jobs "$name $index $inner" [list tclsh [file join $root tools bench.tcl] \
                    -cace $values -variables [dict get $tool variables] -spiceinit [file join $root [dict get $tool spiceinit_path]] \
                    -dir $folder $template]
                incr inner
            }
            incr index
        }
    }
    set finished [run_jobs $jobs $::workers]

    # conditions beside each run's results, as CACE writes them
    dict for {job run} $runs {
        if {[dict get $finished $job status]} { fail "tclsh path: run $job failed: [string trim [dict get $finished $job output]]" }
        lassign $run folder values
        set fh [open [file join $folder conditions.yaml] w]
        dict for {key value} $values { puts $fh "$key: $value" }
        close $fh
    }
    return $parameters
}

#--- Path ----------------------------------------------------------------------

set started [clock seconds]
set reason ""
set parameters ""
set cace [auto_execok cace]
switch -- ${-path} {
    tclsh { set reason "asked for with -path tclsh" }
    cace {
        if {$cace eq ""} { fail "-path cace: cace is not on PATH" }
        lassign [run_cace $cace] parameters reason
        if {$parameters eq ""} { fail "-path cace: $reason" }
    }
    auto {
        if {$cace eq ""} {
            set reason "cace is not on PATH"
        } else {
            lassign [run_cace $cace] parameters reason
        }
    }
}
set path cace
set version ""
if {$parameters ne ""} { set reason "cace is on PATH and ran every parameter" }
if {$parameters eq ""} {
    set path tclsh
    set parameters [run_tclsh]
} else {
    catch {exec $cace --version 2>@1} version
    set version [lindex [split [string trim $version] \n] end]
}

#--- Results -------------------------------------------------------------------

# One line a run and figure: parameter, run, sample, corner, temperature, figure, value.
# Both paths leave the same folders: a run's conditions.yaml beside BENCH_N.data.
set rows {}
dict for {name parameter} [dict get $data parameters] {
    set tool [dict get $parameter tool ngspice]
    set bench [file rootname [dict get $tool template]]
    set variables [dict get $tool variables]
    set folder [file join $parameters $name]

    # Every run that the sheet asks for, so that a lost run can never shrink a spread unseen.
    set pattern [expr {[dict exists $tool collate] ? [file join $folder run_* run_*] : [file join $folder run_*]}]
    set runs [lsort -dictionary [glob -nocomplain -type d $pattern]]
    set expected [expected_runs $parameter]
    if {[llength $runs] != $expected} { fail "$path path: $name left [llength $runs] runs in $folder, not $expected" }
    foreach run $runs {
        if {![file readable [file join $run conditions.yaml]]} { fail "$path path: $run has no conditions.yaml" }
        set conditions [::yaml::yaml2dict -file [file join $run conditions.yaml]]
        foreach key {corner temperature N} {
            if {![dict exists $conditions $key]} { fail "$run/conditions.yaml has no $key" }
        }
        # CACE reads a result file without a look at ngspice's log, so the log is read here.
        if {$path eq "cace"} {
            set logs [glob -nocomplain [file join $run ngspice_std*.out]]
            if {[file join $run ngspice_stdout.out] ni $logs} { fail "cace path: $run has no ngspice_stdout.out" }
            set text ""
            foreach log $logs { set fh [open $log]; append text [read $fh] \n; close $fh }
            set errors [ngspice_errors $text]
            if {[llength $errors]} { fail "cace path: ngspice failed in $run: [lindex $errors 0]" }
            if {![string match "*Doing analysis at TEMP*" $text]} { fail "cace path: $run ran no analysis" }
        }
        set result [file join $run ${bench}_[dict get $conditions N].data]
        if {![file readable $result]} { fail "$bench printed no figure: no [file tail $result] in $run" }
        set words [read_result_file $result $variables]
        set sample [expr {[dict exists $conditions iterations] ? [dict get $conditions iterations] : 0}]
        foreach variable $variables value $words {
            if {![regexp $number $value]} { fail "$result: $variable = $value, which is no number" }
            lappend rows [list $name [file tail $run] $sample [dict get $conditions corner] \
                [dict get $conditions temperature] $variable $value]
        }
    }
}

set fh [open [file join $work results.tsv] w]
puts $fh [join {parameter run sample corner temperature figure value} \t]
foreach row $rows { puts $fh [join $row \t] }
close $fh
set fh [open [file join $work path.txt] w]
puts $fh "path $path"
puts $fh "reason $reason"
puts $fh "version $version"
puts $fh "parameters $parameters"
puts $fh "seconds [expr {[clock seconds] - $started}]"
puts $fh "jobs $workers"
close $fh

if {$path eq "cace"} {
    puts "datasheet: path cace ($version), [llength $rows] figures in [file join $work results.tsv]"
} else {
    puts "datasheet: path tclsh ($reason), [llength $rows] figures in [file join $work results.tsv]"
}
