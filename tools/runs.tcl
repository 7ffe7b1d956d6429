#-----------------------------------------------------------------------------
# runs.tcl  Parallel runs, ngspice logs and CACE result files
#-----------------------------------------------------------------------------

# Define proc fail before calling these procs. They call the caller's own fail, so that each
# tool ends on its own failure line.

#--- Parallel runs -------------------------------------------------------------

namespace eval runs {
    variable queue    {}
    variable running  0
    variable commands {}
    variable output
    variable status
}

# Runs each command of JOBS (name -> command list), WORKERS at a time, and returns a dict
# name -> {status STATUS output TEXT}, where STATUS is 0 for a command that exited 0.
proc run_jobs {jobs workers} {
    if {![dict size $jobs]} { return {} }
    set runs::queue    [dict keys $jobs]
    set runs::running  0
    set runs::commands $jobs
    array unset runs::output
    array unset runs::status
    while {$runs::running < $workers && [llength $runs::queue]} { runs::launch }
    vwait ::runs::done
    set results [dict create]
    foreach job [dict keys $jobs] {
        dict set results $job [dict create status $runs::status($job) output $runs::output($job)]
    }
    return $results
}

proc runs::launch {} {
    variable queue
    variable running
    variable commands
    variable output
    set queue [lassign $queue job]
    if {[catch {open |[concat [dict get $commands $job] [list 2>@1]] r} channel]} {
        fail "cannot start run $job: $channel"
    }
    set output($job) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list runs::collect $channel $job]
    incr running
}

proc runs::collect {channel job} {
    variable running
    variable queue
    variable output
    variable status
    append output($job) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status($job) [catch {close $channel}]
    incr running -1
    if {[llength $queue]} {
        launch
    } elseif {!$running} {
        set ::runs::done 1
    }
}

#--- ngspice logs ---------------------------------------------------------------

# Lines of an ngspice log that void a run: errors, aborted analyses, lost nodes and models.
proc ngspice_errors {text} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)} {error:} {simulation\(s\) aborted} {interrupted due to error}
        {Timestep too small} {iteration limit} {no such command} {is not a valid .* line, ignored}
        {^Undefined parameter} {Unable to open input file} {could not find a valid modelname}
        {^Too (few|many) parameters for subcircuit} {no such vector} {Can't evaluate}
        {^Warning from checkvalid} {^Warning: (upper|lower) limit} {^Warning : IC on non-existent node}
        {Warning : Nodeset on non-existent node}
    }
    set errors {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} { lappend errors [string trim $line]; break }
        }
    }
    return $errors
}

#--- Result files ----------------------------------------------------------------

# The figures of a CACE result file: one line, one number a variable, in order.
proc read_result_file {path variables} {
    if {![file readable $path]} { fail "no result file [file tail $path] in [file dirname $path]" }
    set fh [open $path]; set lines [lsearch -all -inline -not [split [string trim [read $fh]] \n] ""]; close $fh
    if {[llength $lines] != 1} { fail "[file tail $path] holds [llength $lines] lines, not one" }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $words] != [llength $variables]} {
        fail "[file tail $path] holds [llength $words] figures for [llength $variables] variables ($variables)"
    }
    return $words
}
