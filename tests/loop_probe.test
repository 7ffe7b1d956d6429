#-----------------------------------------------------------------------------
# loop_probe.test  Loop bench's Tian probe measurement on known loops
#-----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases loop]
set deck  [file join $root blocks bgr tb decks loop.spice]
set tmp   [file join $root build tests loop_probe]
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

#--- Control block -----------------------------------------------------------

# The lines from .control to .endc of a deck, which must hold exactly one such block.
proc control_block {path} {
    set lines  [split [slurp $path] \n]
    set starts [lsearch -all -regexp $lines {^[ \t]*\.control[ \t]*$}]
    set stops  [lsearch -all -regexp $lines {^[ \t]*\.endc[ \t]*$}]
    if {[llength $starts] != 1 || [llength $stops] != 1} {
        error "$path holds [llength $starts] .control and [llength $stops] .endc lines, not one of each"
    }
    if {[lindex $stops 0] < [lindex $starts 0]} { error "$path closes its control block before opening it" }
    join [lrange $lines [lindex $starts 0] [lindex $stops 0]] \n
}

# Runs a case with the committed bench's control block appended; returns the printed figures.
proc probe {case} {
    set folder [file join $::tmp $case]
    file mkdir $folder
    set text [regsub -all -line {^[ \t]*\.end[ \t]*$} [slurp [file join $::cases $case.spice]] ""]
    set composed [spill [file join $folder $case.spice] \
        "[string trimright $text]\n\n[control_block $::deck]\n.end\n"]
    figures [tool bench -models none -dir [file join $folder run] $composed]
}

#--- Hand values -------------------------------------------------------------

set pi [expr {acos(-1)}]

# complex numbers as {real imaginary}
proc multiply {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc divide {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc magnitude {a} { lassign $a ar ai; expr {hypot($ar, $ai)} }

# T(jf) = k (a / ((1 + jf/p1) (1 + jf/p2)) + b (jx/q) / (1 - x^2 + jx/q)), with x = f/f0.
# The band-pass term is the series LCR bump with its output across the resistor.
proc loop_gain {loop f} {
    dict with loop {}
    set main [divide [list $a 0] [multiply [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]]
    set x    [expr {$f / $f0}]
    set bump [divide [list 0 [expr {$b * $x / $q}]] [list [expr {1 - $x * $x}] [expr {$x / $q}]]]
    list [expr {$k * ([lindex $main 0] + [lindex $bump 0])}] [expr {$k * ([lindex $main 1] + [lindex $bump 1])}]
}

# 180 degrees plus the phase, within -180 to 180.
proc margin_deg {t} {
    lassign $t re im
    set margin [expr {180 + atan2($im, $re) * 180 / $::pi}]
    expr {$margin > 180 ? $margin - 360 : $margin}
}

# Downward unity crossing between lo_hz and hi_hz by bisection in log frequency: {ugf_hz pm_deg}.
proc crossing {loop lo_hz hi_hz} {
    if {[magnitude [loop_gain $loop $lo_hz]] < 1 || [magnitude [loop_gain $loop $hi_hz]] >= 1} {
        error "no downward unity crossing between $lo_hz and $hi_hz Hz"
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle_hz [expr {sqrt($lo_hz * $hi_hz)}]
        if {[magnitude [loop_gain $loop $middle_hz]] >= 1} { set lo_hz $middle_hz } else { set hi_hz $middle_hz }
    }
    list $lo_hz [margin_deg [loop_gain $loop $lo_hz]]
}

# Two-pole crossing in closed form: (1 + u/p1^2) (1 + u/p2^2) = t0^2, with u = f^2.
proc two_pole_ugf_hz {t0 p1 p2} {
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1 - $t0 * $t0}]
    expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}
}
proc two_pole_pm_deg {f p1 p2} {
    expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / $::pi}
}

# loop gain at DC
proc gain_db {loop} {
    expr {20 * log10([magnitude [loop_gain $loop 0.0]])}
}

# Gate load 1Meg against a 100k driver in every case.
set loading [expr {1e6 / 1.1e6}]
set loops [dict create \
    two_pole             [list k $loading a 1000  p1 10  p2 20e3  b 0    f0 1e6 q 3] \
    no_crossing          [list k $loading a 1.089 p1 10  p2 20e3  b 0    f0 1e6 q 3] \
    just_over_unity      [list k $loading a 1.111 p1 10  p2 20e3  b 0    f0 1e6 q 3] \
    first_crossing_worse [list k $loading a 1000  p1 100 p2 30e3  b 3.3  f0 1e6 q 3] \
    later_crossing_worse [list k $loading a 1000  p1 100 p2 500e3 b -3.3 f0 1e6 q 3]]

#--- Extraction --------------------------------------------------------------

test loop-control-block "the committed deck gives one control block that prints the three figures" -body {
    set lines [split [control_block $deck] \n]
    list [lindex $lines 0] [lindex $lines end] [lsearch -inline -regexp $lines {^print }] \
        [lsearch -regexp $lines {^\.(nodeset|GLOBAL|end)\M}]
} -result {.control .endc {print pm_deg ugf_hz dc_gain_db} -1}

test loop-no-control-block "a deck with its control block cut out fails the extraction" -body {
    set text [regsub {\n\.control\n.*\n\.endc\n} [slurp $deck] "\n"]
    control_block [spill [file join $tmp no_control.spice] $text]
} -returnCodes error -match glob -result "*holds 0 .control and 0 .endc lines*"

test loop-open-control-block "a deck whose control block is never closed fails the extraction" -body {
    set text [regsub -line {^\.endc$} [slurp $deck] ""]
    control_block [spill [file join $tmp open_control.spice] $text]
} -returnCodes error -match glob -result "*holds 1 .control and 0 .endc lines*"

test loop-no-deck "a missing deck fails the extraction" -body {
    control_block [file join $tmp no_such_deck.spice]
} -returnCodes error -match glob -result "*no such file*"

#--- Known loops -------------------------------------------------------------

# A0 = 1000, RL = 1Meg, Ro = 100k, poles at 10 Hz and 20 kHz.
test loop-two-pole "two-pole loop: pm_deg, ugf_hz and dc_gain_db against the hand values" -body {
    set got      [probe two_pole]
    set hand_hz  [two_pole_ugf_hz [expr {1000 * $loading}] 10 20e3]
    set hand_deg [two_pole_pm_deg $hand_hz 10 20e3]
    list [expr {abs([dict get $got pm_deg] - $hand_deg) < 1}] [near [dict get $got ugf_hz] $hand_hz 0.02] \
        [expr {abs([dict get $got dc_gain_db] - [gain_db [dict get $loops two_pole]]) < 0.01}]
} -result {1 1 1}

# The margin is brought within -180 to 180, so the same loop inverted shows 180 degrees less.
test loop-two-pole-inverted "the two-pole loop with its feedback inverted shows no healthy margin" -body {
    set got      [probe two_pole_inverted]
    set hand_hz  [two_pole_ugf_hz [expr {1000 * $loading}] 10 20e3]
    set hand_deg [expr {[two_pole_pm_deg $hand_hz 10 20e3] - 180}]
    list [expr {[dict get $got pm_deg] < 45}] [expr {abs([dict get $got pm_deg] - $hand_deg) < 1}] \
        [near [dict get $got ugf_hz] $hand_hz 0.02]
} -result {1 1 1}

test loop-no-crossing "loop gain 0.99 at DC has no crossing: pm_deg -1e3, ugf_hz 0" -body {
    set got [probe no_crossing]
    list [dict get $got pm_deg] [dict get $got ugf_hz] \
        [expr {abs([dict get $got dc_gain_db] - [gain_db [dict get $loops no_crossing]]) < 0.01}]
} -match regexp -result {^-1(\.0+)?e\+03 0(\.0+)?(e\+00)? 1$}

test loop-just-over-unity "loop gain 1.01 at DC crosses just above the start of the sweep" -body {
    set got      [probe just_over_unity]
    set hand_hz  [two_pole_ugf_hz [expr {1.111 * $loading}] 10 20e3]
    set hand_deg [two_pole_pm_deg $hand_hz 10 20e3]
    list [expr {abs([dict get $got pm_deg] - $hand_deg) < 1}] [near [dict get $got ugf_hz] $hand_hz 0.02]
} -result {1 1}

#--- Least margin of two crossings -------------------------------------------

# Each case crosses downward once below 300 kHz and once above 1 MHz. The check asks first that
# the two hand margins differ in the stated order, then that the measure reports the lesser.
foreach {case worse} {first_crossing_worse first later_crossing_worse later} {
    test loop-[string map {_ -} $case] "two crossings, the $worse worse: the least margin and its crossing are reported" -body {
        set got   [probe $case]
        set first [crossing [dict get $loops $case] 1e3 3e5]
        set later [crossing [dict get $loops $case] 1e6 1e8]
        lassign [expr {$worse eq "first" ? $first : $later}] hand_hz hand_deg
        set other_deg [lindex [expr {$worse eq "first" ? $later : $first}] 1]
        list [expr {$hand_deg < $other_deg - 10}] [expr {abs([dict get $got pm_deg] - $hand_deg) < 1}] \
            [near [dict get $got ugf_hz] $hand_hz 0.02]
    } -result {1 1 1}
}

#--- Refused runs ------------------------------------------------------------

test loop-no-probe "a loop without the probe sources is refused on ngspice's error" -body {
    probe no_probe
} -returnCodes error -match glob -result "*ngspice failed on no_probe*no such device or model name vprobe*"

cleanupTests
