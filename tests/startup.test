#-----------------------------------------------------------------------------
# startup.test  Start-up benches' settling figures on known stand-in cells
#-----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root   [file normalize [file join [file dirname [info script]] ..]]
set cases  [file join $root tests cases startup]
set tmp    [file join $root build tests startup]
set benches {startup startup_fast startup_slow}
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
proc deck {bench} {
    file join $::root blocks bgr tb decks $bench.spice
}

# The committed deck run on a stand-in cell, which -dut supplies in place of the band-gap.
proc startup {bench standin {deck ""}} {
    if {$deck eq ""} { set deck [deck $bench] }
    figures [tool bench -models none -dut [file join $::cases $standin.spice] \
        -dir [file join $::tmp [file rootname [file tail $deck]]_$standin] $deck]
}

#--- Hand values -------------------------------------------------------------

# The ramps and the hold after them, in us.
set ramp_us {startup 10.0 startup_fast 1.0 startup_slow 1000.0}
set hold_us 400.0

# A 20 us lag that starts at the end of the ramp enters the 1% band after tau ln(100).
set tau_us   20.0
set lag_us   [expr {$tau_us * log(100)}]

# Series RLC of 6.4k, 160 mH and 1 nF driven by a 0.6 V step at the end of the ramp. Its
# final value is taken at the end of the hold, as the bench takes it. The last exit from
# the band is found by a backward scan in 10 ns steps and refined by bisection.
proc ring_v {t_us} {
    set alpha [expr {6.4e3 / (2 * 0.16)}]
    set omega [expr {sqrt(1 / (0.16 * 1e-9) - $alpha * $alpha)}]
    set t     [expr {$t_us * 1e-6}]
    expr {0.6 * (1 - exp(-$alpha * $t) * (cos($omega * $t) + $alpha / $omega * sin($omega * $t)))}
}
proc ring_exit_us {} {
    set final [ring_v $::hold_us]
    set band  [expr {0.01 * $final}]
    set t $::hold_us
    while {abs([ring_v $t] - $final) <= $band} { set t [expr {$t - 0.01}] }
    set outside $t
    set inside  [expr {$t + 0.01}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($outside + $inside) / 2}]
        if {abs([ring_v $middle] - $final) > $band} { set outside $middle } else { set inside $middle }
    }
    return $outside
}
set ring_us [ring_exit_us]

#--- Decks -------------------------------------------------------------------

foreach bench $benches {
    test startup-render-$bench "the committed $bench deck equals a fresh rendering" -body {
        tool render_bench [file join $root blocks bgr tb $bench.sch] sky130 [file join $tmp $bench.fresh.spice]
        expr {[slurp [file join $tmp $bench.fresh.spice]] eq [slurp [deck $bench]]}
    } -result 1
}

# One set of cases covers the three benches only while they differ in the ramp, the count
# of points and the 1 ms ramp's tighter reltol alone.
test startup-same-text "the three decks differ only in their titles, ramp_s, points and reltol" -body {
    lmap bench {startup_fast startup_slow} {
        set strip {^\* startup\w* bench: .*\n|^\* startup\w*\.spice .*\n|^\.param ramp_s=\S+\n|^\.param points=\S+\n|^\* Tighten reltol.*\n(?:^\*.*\n)*?^\.option reltol=\S+\n}
        expr {[regsub -all -line $strip [slurp [deck startup]] ""] eq [regsub -all -line $strip [slurp [deck $bench]] ""]}
    }
} -result {1 1}

test startup-all-off "VDD ramps from 0 V to {vdd}, with no nodeset, initial condition or uic" -body {
    lmap bench $benches {
        set text  [slurp [deck $bench]]
        set cards [regsub -all -line {^\*.*$} $text ""]
        list [regexp -line {^Vdd VDD GND PWL\(0 0 \{ramp_s\} \{vdd\}\)$} $text] \
            [regexp -line "^\\.param ramp_s=[dict get {startup 10u startup_fast 1u startup_slow 1m} $bench]\$" $text] \
            [regexp -line {^\.param hold_s=400u$} $text] \
            [regexp -nocase -line {\muic\M|^\s*\.ic\M|^\s*\.nodeset\M} $cards]
    }
} -result {{1 1 1 0} {1 1 1 0} {1 1 1 0}}

#--- Known answers -----------------------------------------------------------

foreach bench $benches {
    set ramp [dict get $ramp_us $bench]

    test startup-ramp-rc-$bench "$bench: VREF settled before the ramp ends gives 0" -body {
        set got [startup $bench ramp_rc]
        list [dict get $got settle_us] [near [dict get $got vref_final] 0.6 1e-3] \
            [expr {[dict get $got t_out_us] > 0 && [dict get $got t_out_us] < $ramp}]
    } -match regexp -result {^0(\.0+)?(e[-+]?0+)? 1 1$}

    test startup-never-starts-$bench "$bench: VREF that stays near 0 gives 1e4" -body {
        set got [startup $bench never_starts]
        list [dict get $got settle_us] [dict get $got t_out_us] [near [dict get $got vref_final] 0.005 1e-3]
    } -match regexp -result {^1(\.0+)?e\+04 1(\.0+)?e\+04 1$}

    # The limit is 1%, so that a figure taken at the last sample outside the band, without
    # the interpolation to the crossing, fails. It comes out 1.9% short here.
    test startup-late-rc-$bench "$bench: a 20 us lag after the ramp settles in tau ln(100)" -body {
        set got [startup $bench late_rc]
        list [near [dict get $got settle_us] $lag_us 0.01] \
            [near [dict get $got t_out_us] [expr {$ramp + $lag_us}] 0.01]
    } -result {1 1}

    # The same lag to 0.452 V and 0.748 V counts, and to 0.448 V and 0.752 V fails.
    foreach {standin inside} {window_low_inside 1 window_low_outside 0 window_high_inside 1 window_high_outside 0} {
        test startup-[string map {_ -} $standin]-$bench "$bench: final VREF [expr {$inside ? "inside" : "outside"}] 0.45 to 0.75 V" -body {
            set settle [dict get [startup $bench $standin] settle_us]
            expr {$inside ? [near $settle $lag_us 0.01] : $settle == 1e4}
        } -result 1
    }

    # The ring enters the band first at about 24 us and leaves it last at about 218 us.
    test startup-ringing-$bench "$bench: VREF ringing through the band counts its last exit" -body {
        near [dict get [startup $bench ringing] settle_us] $ring_us 0.02
    } -result 1
}

#--- Garbled input -----------------------------------------------------------

test startup-no-control "the committed deck without its control block fails" -body {
    set text [regsub {\n\.control\n.*\n\.endc\n} [slurp [deck startup]] "\n"]
    if {$text eq [slurp [deck startup]]} { error "the committed deck has no control block to cut" }
    startup startup late_rc [spill [file join $tmp no_control.spice] $text]
} -returnCodes error -match glob -result "*prints no figure*"

test startup-no-standin "a stand-in that is not there fails" -body {
    startup startup no_such_cell
} -returnCodes error -match glob -result "*cannot read DUT netlist*"

cleanupTests
