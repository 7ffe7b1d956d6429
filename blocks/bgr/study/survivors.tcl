#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# survivors.tcl  Fault-draw survivors rerun on the schematic
#-----------------------------------------------------------------------------

# Any failed run, edit or figure ends the study here. A row that a fault fails is a finding,
# printed in the tables, and the study still exits 0.
proc fail {msg} { puts stderr "survivors: FAIL, $msg"; exit 1 }

set root   [file normalize [file join [file dirname [info script]] .. .. ..]]
set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
source [file join $root tools limits_table.tcl]

set limits_path  [file join $root signoff bgr_sky130.limits.toml]
set project_path [file join $root signoff bgr_sky130.toml]
set netlists     [file join $root build sky130 netlist]
set decks        [file join $root build sky130 decks]
set work         [file join $root build study survivors]

#--- Study -------------------------------------------------------------------

# faults and their edits
set faults {
    healthy {}
    XPD_3   {merge PD_[2] OTAD}
    XNB_5   {size XNB_5 W=8 W=4}
    XR3[43] {merge R3_[43] R3_[42]}
    XPT[4]  {merge PT_[4] PT_[3]}
}

# rows judged
set locked_rows  {supply_current psrr_1k tempco iptat_is_ptat settle_10us phase_margin}
set project_rows {vref_window}

# figures shown and their formats
set benches {
    supply  {idd_ua %.3f vref %.4f}
    psrr    {psrr_1k_db %.1f}
    tempco  {tc_ppm %.1f iptat_ratio %.3f}
    startup {settle_us %.1f vref_final %.4f}
    loop    {pm_deg %.1f}
}
set longest_first {tempco startup loop psrr supply}

# Run the start-up and loop benches at three corners only, to bound the study's run time.
set review_corners {tt_27 ss_m40 ff_125}
set short_benches  {startup loop}

#--- Arguments ---------------------------------------------------------------

set jobs_max 2
set only     ""
if {[llength $argv] % 2} { fail "usage: tclsh blocks/bgr/study/survivors.tcl ?-jobs N? ?-only ID?" }
foreach {key value} $argv {
    switch -- $key {
        -jobs {
            if {![regexp {^[1-9]\d*$} $value]} { fail "-jobs takes a whole number from 1, not '$value'" }
            set jobs_max $value
        }
        -only {
            if {![dict exists $faults $value]} {
                fail "unknown fault '$value' (known: [join [dict keys $faults] {, }])"
            }
            set only $value
        }
        default { fail "unknown option '$key' (known: -jobs -only)" }
    }
}
if {$only ne ""} { set faults [dict create $only [dict get $faults $only]] }

#--- Limits ------------------------------------------------------------------

set locked  [read_table $limits_path]
set project [read_table $project_path]

# conditions of each corner
if {![dict exists $locked corner]} { fail "$limits_path names no corner" }
set conditions [dict create]
foreach entry [dict get $locked corner] {
    if {![dict exists $entry name]} { fail "$limits_path has a corner with no name" }
    set corner [dict get $entry name]
    foreach key {process temp vdd} {
        if {![dict exists $entry $key]} { fail "$limits_path: corner $corner has no $key" }
    }
    set res [expr {[dict exists $entry res] ? [dict get $entry res] : "typical"}]
    set cap [expr {[dict exists $entry cap] ? [dict get $entry cap] : "typical"}]
    # Refuse a corner whose res and cap differ, because bench.tcl takes one -passives for both.
    if {$res ne $cap} { fail "$limits_path: corner $corner takes res $res and cap $cap, which bench.tcl cannot split" }
    dict set conditions $corner [list [dict get $entry process] $res [dict get $entry temp] [dict get $entry vdd]]
}
set all_corners [dict keys $conditions]

# one row of a table
proc row {table path name} {
    set spec [named $table spec $name $path]
    if {![dict exists $spec figure] || ![regexp {^(\w+)\.(\w+)$} [dict get $spec figure] -> bench figure]} {
        fail "$path: row $name names no figure BENCH.NAME"
    }
    if {![dict exists $::benches $bench] || ![dict exists [dict get $::benches $bench] $figure]} {
        fail "$path: row $name judges $bench.$figure, which this study does not run"
    }
    set bounds [dict create]
    foreach bound {min max} {
        if {![dict exists $spec $bound]} continue
        set limit [dict get $spec $bound]
        if {![regexp $::number $limit]} { fail "$path: row $name has a $bound that is no number" }
        dict set bounds $bound $limit
    }
    if {![dict size $bounds]} { fail "$path: row $name has neither min nor max" }
    set corners $::all_corners
    if {[dict exists $spec corners]} { set corners [dict get $spec corners] }
    foreach corner $corners {
        if {$corner ni $::all_corners} { fail "$path: row $name names corner $corner, which the table lacks" }
    }
    dict create name $name bench $bench figure $figure bounds $bounds corners $corners
}
set rows {}
foreach name $locked_rows  { lappend rows [row $locked  $limits_path  $name] }
foreach name $project_rows { lappend rows [row $project $project_path $name] }

# corners of each bench
set bench_corners [dict create]
foreach bench [dict keys $benches] {
    set wanted {}
    foreach row $rows {
        if {[dict get $row bench] eq $bench} { lappend wanted {*}[dict get $row corners] }
    }
    if {![llength $wanted]} { fail "no row judges the $bench bench" }
    set wanted [lmap corner $all_corners { expr {$corner in $wanted ? $corner : [continue]} }]
    if {$bench in $short_benches} {
        foreach corner $review_corners {
            if {$corner ni $wanted} { fail "the $bench rows do not hold corner $corner" }
        }
        set wanted $review_corners
    }
    dict set bench_corners $bench $wanted
}

#--- Edits -------------------------------------------------------------------

# text of a file
proc slurp {path} {
    if {[catch {open $path} fh]} { fail "cannot read $path" }
    set text [read $fh]; close $fh; return $text
}

# name quoted for regexp
proc quoted {name} { regsub -all {[][{}()*+?.\\^$|]} $name {\\&} }

# whole-field swap in a line
proc swap_field {line_name from to} {
    upvar 1 $line_name line
    regsub -all "(^|\\s)[quoted $from](?=\\s|\$)" $line "\\1[string map {\\ \\\\ & \\&} $to]" line
}

# span of the one subckt that holds an instance
proc holder_span {lines path instance} {
    set spans {}
    foreach first [lsearch -all -regexp $lines {(?i)^\.subckt\s}] {
        set name [lindex [regexp -all -inline {\S+} [lindex $lines $first]] 1]
        set last [lsearch -start $first -regexp $lines {(?i)^\.ends\M}]
        if {$last < 0} { fail "$path: subckt $name has no .ends" }
        set hits [lsearch -all -regexp [lrange $lines $first $last] "^[quoted $instance]\\s"]
        if {[llength $hits] > 1} { fail "$path: subckt $name has [llength $hits] lines of $instance, not one" }
        if {[llength $hits]} { lappend spans [list $name $first $last [expr {$first + [lindex $hits 0]}]] }
    }
    if {[llength $spans] != 1} {
        fail "$path: $instance is in [llength $spans] subckts ([join [lmap span $spans { lindex $span 0 }] {, }]), not one"
    }
    lindex $spans 0
}

# one edit on a netlist's lines, in the subckt that holds the fault's instance
proc edit {lines path instance change} {
    if {![llength $change]} { return [list $lines {}] }
    lassign [holder_span $lines $path $instance] cell first last at
    set changed {}
    switch -- [lindex $change 0] {
        merge {
            lassign $change - net into
            # Refuse a port as the net that is renamed, since the rename would cut the port from the
            # body. A port as the net merged into is allowed, because OTAD and the other inner nets
            # of the amplifier are ports of bgr_amp.
            set ports [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
            if {$net in $ports} { fail "$path: $net is a port of $cell, which a merge never renames" }
            set fields [lrange [regexp -all -inline {\S+} [lindex $lines $at]] 1 end]
            foreach name [list $net $into] {
                if {$name ni $fields} { fail "$path: the line of $instance does not hold net $name" }
            }
            set into_seen 0
            for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
                set line [lindex $lines $i]
                incr into_seen [regexp -all "(^|\\s)[quoted $into](?=\\s|\$)" $line]
                if {[swap_field line $net $into]} {
                    lset lines $i $line
                    lappend changed $line
                }
            }
            if {![llength $changed]} { fail "$path: net $net does not occur in $cell" }
            if {!$into_seen} { fail "$path: net $into does not occur in $cell" }
        }
        size {
            lassign $change - target field new_field
            if {$target ne $instance} { fail "$path: the size edit of $instance names $target" }
            set line  [lindex $lines $at]
            set count [swap_field line $field $new_field]
            if {$count != 1} { fail "$path: the line of $instance holds $field $count times, not once" }
            lset lines $at $line
            lappend changed $line
        }
        default { fail "unknown edit '$change'" }
    }
    list $lines $changed
}

# edit in words
proc told {change} {
    switch -- [lindex $change 0] {
        ""      { return "no edit" }
        merge   { return "[lindex $change 1] merged into [lindex $change 2]" }
        size    { return "[lindex $change 2] made [lindex $change 3] on [lindex $change 1]" }
    }
}

# Drop the brackets from a fault's folder name, which a shell would read as a pattern.
proc folder_of {fault} { file join $::work [string map {[ _ ] ""} $fault] }

foreach view {bgr bgr_loop} {
    set text($view) [slurp [file join $netlists $view.spice]]
}
set edit_lines {}
dict for {fault change} $faults {
    set folder [folder_of $fault]
    file delete -force $folder
    file mkdir $folder
    set changes {}
    foreach view {bgr bgr_loop} {
        set path [file join $netlists $view.spice]
        lassign [edit [split $text($view) \n] $path $fault $change] lines changed
        lappend changes $changed
        set fh [open [file join $folder $view.spice] w]; puts -nonewline $fh [join $lines \n]; close $fh
    }
    # Refuse an edit that changes the two views differently, since both hold the same subckts.
    if {[lindex $changes 0] ne [lindex $changes 1]} {
        fail "$fault: the edit changed bgr.spice and bgr_loop.spice differently"
    }
    set shown [lindex $changes 0]
    lappend edit_lines "- $fault: [told $change], lines changed in each view: [llength $shown]"
    foreach line $shown { lappend edit_lines "    - `$line`" }
}

#--- Runs --------------------------------------------------------------------

set runs  [dict create]
set queue {}
foreach bench $longest_first {
    foreach fault [dict keys $faults] {
        set folder [folder_of $fault]
        set dut    [file join $folder [expr {$bench eq "loop" ? "bgr_loop" : "bgr"}].spice]
        foreach corner [dict get $bench_corners $bench] {
            lassign [dict get $conditions $corner] process passives temp vdd
            set run [list $fault $bench $corner]
            dict set runs $run [list tclsh [file join $root tools bench.tcl] \
                -corner $process -passives $passives -temp $temp -vdd $vdd -dut $dut \
                -dir [file join $folder ${bench}_$corner] [file join $decks $bench.spice]]
            lappend queue $run
        }
    }
}

# Empty the queue at the first failed run, since the study can no longer finish.
proc refill {} {
    global queue busy
    while {$busy < $::jobs_max && [llength $queue]} {
        set queue [lassign $queue run]
        if {[catch {open |[concat [dict get $::runs $run] {2>@1}] r} pipe]} { fail "cannot start the run $run: $pipe" }
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list drain $pipe $run]
        incr busy
    }
    if {!$busy} { set ::finished 1 }
}

# output and status of a run
proc drain {pipe run} {
    global queue busy
    append ::output($run) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        set reason [lindex [split [string trim $::output($run)] \n] end]
        puts stderr "survivors: run $run failed: $reason"
        lappend ::failed_runs $run
        set queue {}
    }
    incr busy -1
    refill
}

set failed_runs {}
set busy        0
set started     [clock milliseconds]
puts stderr "survivors: [dict size $runs] runs on $jobs_max jobs"
refill
vwait finished
set elapsed_s [expr {([clock milliseconds] - $started) / 1000}]
if {[llength $failed_runs]} { fail "[llength $failed_runs] runs failed: [join $failed_runs {; }]" }

# figure values by fault, corner and BENCH.FIGURE
set values [dict create]
foreach run [dict keys $runs] {
    lassign $run fault bench corner
    set found [dict create]
    foreach line [split [string trim $output($run)] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { fail "run $run: cannot read the line '$line'" }
        # Refuse nan and inf, which Tcl also reads as doubles.
        if {![regexp $number $value]} { fail "run $run: $name = $value is no number" }
        if {[dict exists $found $name]} { fail "run $run printed $name twice" }
        dict set found $name $value
    }
    foreach figure [dict keys [dict get $benches $bench]] {
        if {![dict exists $found $figure]} { fail "run $run printed no $figure" }
        dict set values $fault $corner $bench.$figure [dict get $found $figure]
    }
}

#--- Judgement ---------------------------------------------------------------

set columns {}
dict for {bench figures} $benches {
    foreach figure [dict keys $figures] { lappend columns [list $bench $figure] }
}

# figure in its format
proc formatted {bench figure value} { format [dict get $::benches $bench $figure] $value }

# margin to the nearest bound
proc margin {bounds value} {
    set least Inf
    if {[dict exists $bounds min]} { set least [expr {min($least, $value - [dict get $bounds min])}] }
    if {[dict exists $bounds max]} { set least [expr {min($least, [dict get $bounds max] - $value)}] }
    return $least
}

# column heading of a row
proc heading {row} {
    set text [dict get $row figure]
    if {[dict exists $row bounds min]} { set text "[dict get $row bounds min] <= $text" }
    if {[dict exists $row bounds max]} { append text " <= [dict get $row bounds max]" }
    return $text
}

# padded Markdown table
proc markdown {header body} {
    set widths [lmap cell $header { string length $cell }]
    foreach cells $body {
        set widths [lmap width $widths cell $cells { expr {max($width, [string length $cell])} }]
    }
    puts "| [join [lmap width $widths cell $header { format %-*s $width $cell }] { | }] |"
    puts "|[join [lmap width $widths { string repeat - [expr {$width + 2}] }] |]|"
    foreach cells $body {
        puts "| [join [lmap width $widths cell $cells { format %-*s $width $cell }] { | }] |"
    }
}

# failing and worst corners
set summary {}
dict for {fault change} $faults {
    set failing [dict create]
    set worst   [dict create]
    set judged_count [dict create]
    foreach row $rows {
        set name   [dict get $row name]
        set bench  [dict get $row bench]
        set judged [lmap corner [dict get $row corners] {
            expr {$corner in [dict get $bench_corners $bench] ? $corner : [continue]}
        }]
        set least Inf
        foreach corner $judged {
            set value [dict get $values $fault $corner $bench.[dict get $row figure]]
            set slack [margin [dict get $row bounds] $value]
            if {$slack < 0} { dict lappend failing $name $corner }
            if {$slack < $least} { set least $slack; dict set worst $name [list $corner $value] }
        }
        dict set judged_count $name [llength $judged]
    }

    # per-corner table
    set body {}
    foreach corner $all_corners {
        set cells [list $corner]
        foreach column $columns {
            lassign $column bench figure
            if {[dict exists $values $fault $corner $bench.$figure]} {
                lappend cells [formatted $bench $figure [dict get $values $fault $corner $bench.$figure]]
            } else {
                lappend cells -
            }
        }
        set here [lmap name [dict keys $failing] { expr {$corner in [dict get $failing $name] ? $name : [continue]} }]
        lappend cells [expr {[llength $here] ? [join $here {, }] : "none"}]
        lappend body $cells
    }
    puts "### $fault, [told $change]\n"
    markdown [list corner {*}[lmap column $columns { join $column . }] "failing rows"] $body
    puts ""

    # summary row
    set cells [list $fault]
    foreach row $rows {
        lassign [dict get $worst [dict get $row name]] corner value
        lappend cells "[formatted [dict get $row bench] [dict get $row figure] $value] $corner"
    }
    foreach corner $review_corners {
        lappend cells [formatted supply vref [dict get $values $fault $corner supply.vref]]
    }
    set named_fails [lmap name [dict keys $failing] {
        format "%s at %d of %d" $name [llength [dict get $failing $name]] [dict get $judged_count $name]
    }]
    lappend cells [expr {[llength $named_fails] ? [join $named_fails {, }] : "none"}]
    lappend summary $cells
}

#--- Summary -----------------------------------------------------------------

puts "### Summary\n"
puts "Worst value of each row and its corner. Limits from [file tail $limits_path] and, for\
    [join $project_rows {, }], [file tail $project_path].\n"
set header [list fault {*}[lmap row $rows { heading $row }] \
    {*}[lmap corner $review_corners { string cat "vref " $corner }] "failing rows"]
markdown $header $summary
puts ""
puts "Edits on the copies of bgr.spice and bgr_loop.spice:\n"
puts [join $edit_lines \n]
puts "\nsurvivors: [dict size $runs] runs on $jobs_max jobs in $elapsed_s s"
