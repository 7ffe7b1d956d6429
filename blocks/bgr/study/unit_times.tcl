#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# unit_times.tcl  Run times of the resistor unit's timed benches
#-----------------------------------------------------------------------------

# Times the 10 us, 1 us and 1 ms start-up ramps at ss_m40 and ff_125 and one mismatch operating
# point at tt_m40 (seed 1) on the netlist of bgr at each commit given, one run at a time, each run
# with tools/bench.tcl and the project's spiceinit. Pin the study to one core with taskset.
proc fail {msg} { puts stderr "unit_times: FAIL, $msg"; exit 1 }

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set work [file join $root build study unit_times]

#--- Runs --------------------------------------------------------------------

# name, deck, corner, passives, temperature and seed of each timed run
set runs {
    startup_ss_m40       startup.spice       ss  high     -40  {}
    startup_ff_125       startup.spice       ff  low      125  {}
    mc_tt_m40_seed1      mc.spice            tt  typical  -40  1
    startup_fast_ss_m40  startup_fast.spice  ss  high     -40  {}
    startup_fast_ff_125  startup_fast.spice  ff  low      125  {}
    startup_slow_ss_m40  startup_slow.spice  ss  high     -40  {}
    startup_slow_ff_125  startup_slow.spice  ff  low      125  {}
}

if {![llength $argv]} { fail "usage: taskset -c N tclsh blocks/bgr/study/unit_times.tcl COMMIT ..." }
file delete -force $work
file mkdir $work
cd $root

# The decks are the committed ones, which the unit change leaves as they are.
puts "| commit | run | seconds | figures |"
puts "|---|---|---|---|"
foreach commit $argv {
    set netlist [file join $work bgr_$commit.spice]
    if {[catch {exec git show $commit:blocks/bgr/netlist/bgr.sky130.spice > $netlist} msg]} {
        fail "no netlist of bgr at commit $commit: $msg"
    }
    foreach {name deck process passives temp seed} $runs {
        set command [list tclsh tools/bench.tcl -spiceinit blocks/bgr/cace/spiceinit -corner $process \
            -passives $passives -temp $temp -dut $netlist -dir [file join $work ${commit}_$name]]
        if {$seed ne ""} { lappend command -seed $seed }
        lappend command [file join blocks bgr tb decks $deck]
        set start [clock milliseconds]
        if {[catch {exec {*}$command 2>@1} out]} { fail "$name at $commit: $out" }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        if {[string trim $out] eq ""} { fail "$name at $commit printed no figure" }
        set figures [join [lmap line [split [string trim $out] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> figure value]} { fail "$name at $commit printed '$line'" }
            format "%s %.4g" $figure $value
        }] ", "]
        puts "| $commit | $name | [format %.1f $seconds] | $figures |"
    }
}
