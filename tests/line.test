#-----------------------------------------------------------------------------
# line.test  Line regulation bench against hand values on stand-ins
#-----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases line]
set deck  [file join $root blocks bgr tb decks line.spice]
set tmp   [file join $root build test line]
file delete -force $tmp
file mkdir $tmp

# A tool's output; an error with that output, less exec's own last line, when the tool fails.
proc tool {name args} {
    if {[catch {exec tclsh [file join $::root tools $name.tcl] {*}$args 2>@1} output]} {
        return -code error [regsub {\n?child process exited abnormally$} $output ""]
    }
    return $output
}
proc slurp {path} {
    set fh [open $path]; set text [read $fh]; close $fh; return $text
}
proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    return $found
}
proc near {value hand tolerance} {
    expr {abs($value / $hand - 1) < $tolerance}
}

# The committed line deck on one stand-in, without kit models.
proc line {standin args} {
    figures [tool bench -models none {*}$args -dut [file join $::cases $standin] \
        -dir [file join $::tmp [file rootname $standin]] $::deck]
}

#--- Rendering ---------------------------------------------------------------

test line-committed "the committed line deck equals a fresh rendering" -body {
    tool render_bench [file join $root blocks bgr tb line.sch] sky130 [file join $tmp fresh_line.spice]
    expr {[slurp [file join $tmp fresh_line.spice]] eq [slurp $deck]}
} -result 1

#--- Hand values -------------------------------------------------------------

# VREF = 0.6 + 2e-3 (VDD - 1.8): minimum at 1.62 V, maximum at 1.98 V, 2 mV/V between.
test line-rising "VREF rising 2 mV/V: reg_mv_per_v and both ends against the hand values" -body {
    set got [line bgr_line_rising.spice]
    list [near [dict get $got reg_mv_per_v] 2.0 0.01] \
        [near [dict get $got vref_min] [expr {0.6 - 2e-3 * 0.18}] 1e-6] \
        [near [dict get $got vref_max] [expr {0.6 + 2e-3 * 0.18}] 1e-6]
} -result {1 1 1}

# VREF = 0.6 - 3e-3 (VDD - 1.8): maximum at 1.62 V, minimum at 1.98 V, the other order.
test line-falling "VREF falling 3 mV/V: reg_mv_per_v and both ends against the hand values" -body {
    set got [line bgr_line_falling.spice]
    list [near [dict get $got reg_mv_per_v] 3.0 0.01] \
        [near [dict get $got vref_min] [expr {0.6 - 3e-3 * 0.18}] 1e-6] \
        [near [dict get $got vref_max] [expr {0.6 + 3e-3 * 0.18}] 1e-6]
} -result {1 1 1}

# VREF = 0.6 - 0.01 (VDD - 1.89)^2: maximum 0.6 V at 1.89 V inside the sweep, minimum at 1.62 V.
# Max - min is 0.01 x 0.27^2 over 0.36 V, or 2.025 mV/V. The end points alone differ by
# 0.01 x (0.27^2 - 0.09^2), or 1.8 mV/V, which the bench must not report.
test line-curved "curved VREF with its maximum inside the sweep: max - min, not the end points" -body {
    set got [line bgr_line_curved.spice]
    set reg [dict get $got reg_mv_per_v]
    list [near $reg 2.025 0.01] [near $reg 1.8 0.01] \
        [near [dict get $got vref_max] 0.6 1e-6] [near [dict get $got vref_min] [expr {0.6 - 0.01 * 0.27**2}] 1e-6]
} -result {1 0 1 1}

# At 2.0 V the sweep runs from 1.8 to 2.2 V: VREF from 0.6 to 0.6008 V over 0.4 V.
test line-supply "the sweep follows the run's supply, 10% either side" -body {
    set got [line bgr_line_rising.spice -vdd 2.0]
    list [near [dict get $got reg_mv_per_v] 2.0 0.01] \
        [near [dict get $got vref_min] 0.6 1e-6] [near [dict get $got vref_max] 0.6008 1e-6]
} -result {1 1 1}

#--- Failures ----------------------------------------------------------------

test line-missing-standin "a stand-in that is not there fails" -body {
    line no_such_cell.spice
} -returnCodes error -match glob -result "*cannot read DUT netlist*"

test line-bare-standin "a stand-in without the nets that the nodesets name fails" -body {
    line bgr_line_bare.spice
} -returnCodes error -match glob -result "*Nodeset on non-existent node*"

cleanupTests
