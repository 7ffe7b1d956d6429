#-----------------------------------------------------------------------------
# loop_lc.test  Loop margin by L/C break against the Tian probe
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set dut   [file join $root build sky130 netlist bgr_loop.spice]
set tian  [file join $root blocks bgr tb decks loop.spice]
set lc    [file join $root blocks bgr tb loop_lc.spice]
set tmp   [file join $root build tests loop_lc]
file delete -force $tmp
file mkdir $tmp

#--- Helpers ------------------------------------------------------------------

# The figures of one deck at tt, typical passives, 27 C and 1.8 V, as a dict.
proc bench {deck dut folder} {
    if {[catch {exec tclsh [file join $::root tools bench.tcl] -corner tt -passives typical -temp 27 -vdd 1.8 \
            -dut $dut -dir $folder $deck 2>@1} output]} {
        return -code error [regsub {\n?child process exited abnormally$} $output ""]
    }
    puts "[file tail $deck]:\n$output"
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    return $found
}

# Both decks on one DUT netlist, each in its own folder.
proc margins {dut name} {
    dict merge [bench $::tian $dut [file join $::tmp $name tian]] [bench $::lc $dut [file join $::tmp $name lc]]
}

proc agree {pm_deg lc_pm_deg} {
    expr {abs($lc_pm_deg - $pm_deg) <= 3}
}

#--- Limits -------------------------------------------------------------------

test loop_lc-agree-under "margins 2.99 degrees apart agree, in both orders" -body {
    list [agree 66.36 69.35] [agree 69.35 66.36]
} -result {1 1}

test loop_lc-agree-over "margins 3.01 degrees apart disagree, in both orders" -body {
    list [agree 66.36 69.37] [agree 69.37 66.36]
} -result {0 0}

#--- Runs ---------------------------------------------------------------------

test loop_lc-tt "the L/C margin at tt 27 C is within 3 degrees of the Tian margin" -body {
    set got [margins $dut tt]
    agree [dict get $got pm_deg] [dict get $got lc_pm_deg]
} -result 1

# The replica is a plain capacitor, so the PG load must stay one within a decade of the crossing.
test loop_lc-replica "the PG capacitance varies under 5% within a decade of the crossing" -body {
    set fh [open [file join $tmp tt lc figures.txt]]; set text [read $fh]; close $fh
    regexp -line {^pg_capacitance_spread_pct = (\S+)$} $text -> spread_pct
    expr {$spread_pct < 5}
} -result 1

test loop_lc-missing-dut "a DUT netlist that is not there fails the run" -body {
    margins [file join $tmp no_such_cell.spice] missing
} -returnCodes error -match glob -result "*cannot read DUT netlist*"

cleanupTests
