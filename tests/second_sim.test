#-----------------------------------------------------------------------------
# second_sim.test  Band-gap rows on the resistor-TC models
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# One run of the check at the four process corners; a case a figure reads its row.
set rc [catch {exec tclsh [file join $root tools second_sim.tcl] \
    -dut build/sky130/netlist/bgr.spice -decks build/sky130/decks -dir build/sky130/second_sim 2>@1} output]
puts $output

# The result column of CORNER FIGURE in the check's table, or the reason there is none.
proc verdict {corner figure} {
    foreach line [split $::output \n] {
        if {[llength $line] == 6 && [lindex $line 0] eq $corner && [lindex $line 1] eq $figure} {
            return [lindex $line end]
        }
    }
    return "no row for $corner $figure"
}

#--- Cases --------------------------------------------------------------------

foreach corner {tt_27 ss_27 ff_27 sf_27} {
    foreach figure {supply.idd_ua tempco.tc_ppm tempco.iptat_ratio} {
        test second_sim-$corner-$figure "$figure at $corner on the resistor-TC models" -body {
            verdict $corner $figure
        } -result pass
    }
}

test second_sim-closing "the check closes with PASS" -body {
    list $rc [regexp -line {^second_sim: PASS} $output]
} -result {0 1}

cleanupTests
