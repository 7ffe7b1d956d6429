#-----------------------------------------------------------------------------
# startup_skew.test  Start-up with the amplifier input skewed by 3 sigma
#-----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root   [file normalize [file join [file dirname [info script]] ..]]
set record [file join $root blocks bgr netlist bgr.sky130.sizing]
set plain  [file join $root blocks bgr netlist bgr.sky130.spice]
set deck   [file join $root blocks bgr tb decks startup.spice]
set tmp    [file join $root build tests startup_skew]
file delete -force $tmp
file mkdir $tmp

# Limits of the locked row settle_10us and of the bench's window.
set settle_max_us 200.0
set window        {0.45 0.75}

proc slurp {path} {
    set fh [open $path]; set text [read $fh]; close $fh; return $text
}
proc spill {path text} {
    set fh [open $path w]; puts -nonewline $fh $text; close $fh; return $path
}

#--- Skewed copy -------------------------------------------------------------

# One sigma of the amplifier's offset at the taps, in mV, from the sizing record.
proc offset_sigma_mv {path} {
    if {[catch {slurp $path} text]} { error "cannot read the sizing record $path" }
    if {![regexp -line {^set\s+amplifier_offset_mv\s+(\S+)} $text -> value]} {
        error "the sizing record $path has no amplifier_offset_mv"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "the sizing record gives amplifier_offset_mv as '$value', not a positive number"
    }
    return $value
}

# A copy of the bgr netlist with a DC source of offset_mv in series with the gate of the
# VA-side input device XMA. The committed netlist is not touched.
proc skewed {plain offset_mv out} {
    set text [slurp $plain]
    if {![regsub -line {^(XMA \S+ )TA( .*)$} $text "\\1TAS\\2\nVSKEW TAS TA [expr {$offset_mv * 1e-3}]" text]} {
        error "no input device XMA on TA in $plain"
    }
    spill $out $text
}

# Start one run of the committed start-up deck on a copy; returns the job.
proc start_run {name dut process passives} {
    set command [list tclsh [file join $::root tools bench.tcl] -corner $process -passives $passives \
        -temp -40 -dut $dut -dir [file join $::tmp $name] $::deck]
    list [open "|$command 2>@1"] $name
}

# Wait for a run; returns its figures, or an error with its output.
proc finish_run {job} {
    lassign $job pipe name
    set log [read $pipe]
    if {[catch {close $pipe}]} { error "run $name failed: [string trim $log]" }
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} { dict set found $figure $value }
    }
    return $found
}

#--- Known answers on the copy -----------------------------------------------

test skew-source "the copy carries the skew in series with XMA's gate and nothing else" -body {
    set sigma [offset_sigma_mv $record]
    set copy  [skewed $plain [expr {3 * $sigma}] [file join $tmp check.spice]]
    set lines [split [slurp $copy] \n]
    set gate  [lsearch -inline -regexp $lines {^XMA }]
    set skew  [lsearch -inline -regexp $lines {^VSKEW }]
    list [lindex $gate 2] [expr {abs([lindex $skew 3] / (3e-3 * $sigma) - 1) < 1e-9}] \
        [expr {[llength $lines] - [llength [split [slurp $plain] \n]]}]
} -result {TAS 1 1}

test skew-no-record-line "a record without amplifier_offset_mv fails" -body {
    offset_sigma_mv [spill [file join $tmp bare.sizing] "set pair_a_w_um 96\n"]
} -returnCodes error -match glob -result "*has no amplifier_offset_mv*"

test skew-garbled-record "a record whose offset is no number fails" -body {
    offset_sigma_mv [spill [file join $tmp garbled.sizing] "set amplifier_offset_mv 0.6x\n"]
} -returnCodes error -match glob -result "*not a positive number*"

test skew-no-input-device "a netlist without XMA on TA fails" -body {
    skewed [spill [file join $tmp no_pair.spice] "* no pair\n.subckt bgr_amp A B\n.ends\n"] 1.0 \
        [file join $tmp no_pair_skewed.spice]
} -returnCodes error -match glob -result "*no input device XMA on TA*"

#--- Skewed start-up ---------------------------------------------------------

# The four runs start together and each must settle within the locked row's 200 us.
set sigma [offset_sigma_mv $record]
set jobs  {}
foreach {corner process passives} {ss_m40 ss high sf_m40 sf typical} {
    foreach {sign factor} {plus 3 minus -3} {
        set name ${corner}_${sign}3sigma
        set dut  [skewed $plain [expr {$factor * $sigma}] [file join $tmp $name.spice]]
        lappend jobs $name [start_run $name $dut $process $passives]
    }
}
foreach {name job} $jobs {
    if {[catch {finish_run $job} result($name)]} { set result($name) [dict create error $result($name)] }
    test skew-$name "10 us ramp at $name of the amplifier offset settles within 200 us" -body {
        set got $result($name)
        if {[dict exists $got error]} { error [dict get $got error] }
        set settle [dict get $got settle_us]
        set final  [dict get $got vref_final]
        puts "startup_skew: $name settle_us = $settle vref_final = $final"
        list [expr {$settle <= $settle_max_us}] \
            [expr {$final >= [lindex $window 0] && $final <= [lindex $window 1]}]
    } -result {1 1}
}

#--- Hand value --------------------------------------------------------------

# A skew v in series with the VA-side input settles the loop with VB - VA moved by v / tap,
# which raises the PTAT current, so VREF rises by core_gain x v / tap. Between +3 and -3
# sigma the settled VREF then differs by 6 sigma x core_gain / tap. The record's core gain
# is for tt -40 C, so the limit is 5%.
proc record_value {name} {
    if {![regexp -line "^set\\s+$name\\s+(\\S+)" [slurp $::record] -> value]} {
        error "the sizing record has no $name"
    }
    return $value
}
set tap  [expr {double([record_value r2_bottom_segments]) / ([record_value r2_top_segments] + [record_value r2_bottom_segments])}]
set hand_mv [expr {6 * $sigma * [record_value core_gain] / $tap}]
foreach corner {ss_m40 sf_m40} {
    test skew-span-$corner "$corner: final VREF at +3 sigma over -3 sigma by 6 sigma x core_gain / tap" -body {
        foreach sign {plus minus} {
            set got $result(${corner}_${sign}3sigma)
            if {[dict exists $got error]} { error [dict get $got error] }
            set vref_at($sign) [dict get $got vref_final]
        }
        set span_mv [expr {($vref_at(plus) - $vref_at(minus)) * 1e3}]
        puts "startup_skew: $corner span [format %.2f $span_mv] mV, hand [format %.2f $hand_mv] mV"
        expr {abs($span_mv / $hand_mv - 1) < 0.05}
    } -result 1
}

cleanupTests
