#-----------------------------------------------------------------------------
# line_step.test  Line-step bench's figures on known stand-in cells
#-----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases line_step]
set deck  [file join $root blocks bgr tb decks line_step.spice]
set tmp   [file join $root build tests line_step]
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
proc spill {path text} {
    set fh [open $path w]; puts -nonewline $fh $text; close $fh; return $path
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

# The committed deck run on a stand-in cell, which -dut supplies in place of the band-gap.
proc line_step {standin {deck ""}} {
    if {$deck eq ""} { set deck $::deck }
    figures [tool bench -models none -dut [file join $::cases $standin.spice] \
        -dir [file join $::tmp [file rootname [file tail $deck]]_$standin] $deck]
}

#--- Hand values -------------------------------------------------------------

# VREF = 0.6 V + a x the high-pass of VDD, with tau = 10 us. A 0.18 V ramp of Tr = 1 us
# leaves a 0.18 (tau / Tr) (1 - exp(-Tr / tau)) at its end, which then decays as exp(-t / tau)
# into the band of 1% of 0.6 V.
set tau_us  10.0
set ramp_us 1.0
set band_mv 6.0
proc peak_mv {gain} {
    expr {$gain * 180.0 * $::tau_us / $::ramp_us * (1 - exp(-$::ramp_us / $::tau_us))}
}
proc recovery_us {gain} {
    set peak [peak_mv $gain]
    expr {$peak > $::band_mv ? $::tau_us * log($peak / $::band_mv) : 0.0}
}

#--- Deck --------------------------------------------------------------------

test line-step-render "the committed deck equals a fresh rendering" -body {
    tool render_bench [file join $root blocks bgr tb line_step.sch] sky130 [file join $tmp fresh.spice]
    expr {[slurp [file join $tmp fresh.spice]] eq [slurp $deck]}
} -result 1

test line-step-supply "the cell is fed from {vdd} and the run starts from the operating point" -body {
    set text [slurp $deck]
    list [regexp -line {^Vdd VDD GND PWL\(0 \{vdd\} } $text] [regexp -line {^x1 VDD GND VREF IPTAT bgr$} $text] \
        [regexp -nocase {\muic\M} $text]
} -result {1 1 0}

#--- Known answers -----------------------------------------------------------

test line-step-rc "high-pass VREF: peak and recovery of each step against the hand values" -body {
    set got [line_step rc]
    lmap name {peak_mv peak_up_mv peak_down_mv recovery_us recovery_up_us recovery_down_us} {
        near [dict get $got $name] [expr {[string match peak* $name] ? [peak_mv 0.5] : [recovery_us 0.5]}] 0.02
    }
} -result {1 1 1 1 1 1}

test line-step-flat "VREF that ignores the supply: every figure 0" -body {
    lmap value [dict values [line_step flat]] { expr {$value == 0} }
} -result {1 1 1 1 1 1}

# Gains 0.5 and 0.2 for rising and falling VDD, in both orders. Each figure is the larger step's.
foreach {standin worse better} {rise_worse up down fall_worse down up} {
    test line-step-[string map {_ -} $standin] "the $worse step disturbs more: peak_mv and recovery_us are its own" -body {
        set got [line_step $standin]
        list [near [dict get $got peak_${worse}_mv] [peak_mv 0.5] 0.02] \
            [near [dict get $got peak_${better}_mv] [peak_mv 0.2] 0.02] \
            [near [dict get $got recovery_${worse}_us] [recovery_us 0.5] 0.02] \
            [near [dict get $got recovery_${better}_us] [recovery_us 0.2] 0.02] \
            [expr {[dict get $got peak_mv] == [dict get $got peak_${worse}_mv]}] \
            [expr {[dict get $got recovery_us] == [dict get $got recovery_${worse}_us]}]
    } -result {1 1 1 1 1 1}
}

#--- Band edge ---------------------------------------------------------------

# Gains 0.034 and 0.036 peak at 5.82 and 6.17 mV, either side of the 6 mV band.
test line-step-band-inside "a peak just inside the 1% band recovers in 0 us" -body {
    set got [line_step band_inside]
    list [near [dict get $got peak_mv] [peak_mv 0.034] 0.02] [expr {[dict get $got recovery_us] == 0}]
} -result {1 1}

test line-step-band-outside "a peak just outside the 1% band recovers in the hand time" -body {
    set got [line_step band_outside]
    list [near [dict get $got peak_mv] [peak_mv 0.036] 0.02] [near [dict get $got recovery_us] [recovery_us 0.036] 0.02]
} -result {1 1}

# A 20 mV bump while VDD is mid-ramp leaves the band and comes back before the ramp ends.
# The sampled peak depends on the time steps, so it is only bounded.
test line-step-ramp-bump "VREF back in the band before the ramp ends recovers in 0 us" -body {
    set got [line_step ramp_bump]
    list [expr {[dict get $got peak_mv] > $band_mv && [dict get $got peak_mv] <= 20.0}] \
        [expr {[dict get $got recovery_up_us] == 0}] [expr {[dict get $got recovery_down_us] == 0}]
} -result {1 1 1}

#--- Settling ----------------------------------------------------------------

# VREF ramps whatever VDD does. The check allows a tenth of the band, about 0.6 mV, over the
# last 37.5 us of each 150 us hold, so 16 V/s is its edge. 14 V/s passes with a peak of
# 14 V/s x 151 us, and 18 V/s never settles.
test line-step-drift-inside "VREF drifting 14 V/s counts as settled" -body {
    set got [line_step drift_inside]
    list [near [dict get $got peak_mv] [expr {14 * 151e-6 * 1e3}] 0.02] [expr {[dict get $got recovery_us] == 0}]
} -result {1 1}

test line-step-drift-outside "VREF drifting 18 V/s never settles and gives failing figures" -body {
    set got [line_step drift_outside]
    list [dict get $got peak_mv] [dict get $got recovery_us]
} -match regexp -result {^1(\.0+)?e\+04 1(\.0+)?e\+04$}

#--- Garbled input -----------------------------------------------------------

test line-step-no-control "the committed deck without its control block fails" -body {
    set text [regsub {\n\.control\n.*\n\.endc\n} [slurp $deck] "\n"]
    if {$text eq [slurp $deck]} { error "the committed deck has no control block to cut" }
    line_step rc [spill [file join $tmp no_control.spice] $text]
} -returnCodes error -match glob -result "*prints no figure*"

test line-step-no-standin "a stand-in that is not there fails" -body {
    line_step no_such_cell
} -returnCodes error -match glob -result "*cannot read DUT netlist*"

cleanupTests
