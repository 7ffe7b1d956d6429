#-----------------------------------------------------------------------------
# psrr_tran.test  Transient supply rejection against the AC bench
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set dut   [file join $root build sky130 netlist bgr.spice]
set cases [file join $root tests cases line]
set ac    [file join $root blocks bgr tb psrr.sch]
set tran  [file join $root blocks bgr tb psrr_tran.spice]
set tmp   [file join $root build tests psrr_tran]
file delete -force $tmp
file mkdir $tmp

#--- Helpers ------------------------------------------------------------------

# The figures of one bench at 27 C and 1.8 V as a dict, with kit models at tt or with none.
proc bench {deck dut folder args} {
    if {[catch {exec tclsh [file join $::root tools bench.tcl] -temp 27 -vdd 1.8 {*}$args \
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

# Both benches on one DUT netlist, each in its own folder.
proc rejections {dut name args} {
    dict merge [bench $::ac $dut [file join $::tmp $name ac] {*}$args] \
        [bench $::tran $dut [file join $::tmp $name tran] {*}$args]
}

proc agree {psrr_1k_db tran_psrr_1k_db} {
    expr {abs($tran_psrr_1k_db - $psrr_1k_db) <= 1.5}
}

#--- Limits -------------------------------------------------------------------

test psrr_tran-agree-under "rejections 1.49 dB apart agree, in both orders" -body {
    list [agree 43.65 45.14] [agree 45.14 43.65]
} -result {1 1}

test psrr_tran-agree-over "rejections 1.51 dB apart disagree, in both orders" -body {
    list [agree 43.65 45.16] [agree 45.16 43.65]
} -result {0 0}

#--- Hand values --------------------------------------------------------------

# VREF follows VDD 2 mV/V through a pole at 1 kHz: -20 log10(2e-3 / sqrt(2)) = 56.99 dB at 1 kHz,
# 3 dB above the 53.98 dB at DC, so a figure taken at any other frequency shows.
test psrr_tran-pole "the transient figure of a one-pole stand-in is the hand value at 1 kHz" -body {
    set got [bench $tran [file join $cases bgr_psrr_pole.spice] [file join $tmp pole] -models none]
    expr {abs([dict get $got tran_psrr_1k_db] - 56.990) < 0.05}
} -result 1

# The AC bench on the same stand-in: the pole is 3 dB down at 1 kHz and 40 dB down at
# 100 kHz, and 1 mHz is DC.
test psrr_tran-pole-ac "the AC bench's three figures of the one-pole stand-in against the hand values" -body {
    set got [bench $ac [file join $cases bgr_psrr_pole.spice] [file join $tmp pole_ac] -models none]
    set dc_db [expr {-20 * log10(2e-3)}]
    list [expr {abs([dict get $got psrr_dc_db] - $dc_db) < 0.01}] \
        [expr {abs([dict get $got psrr_1k_db] - ($dc_db + 10 * log10(2))) < 0.01}] \
        [expr {abs([dict get $got psrr_100k_db] - ($dc_db + 10 * log10(1 + 100 * 100))) < 0.01}]
} -result {1 1 1}

test psrr_tran-ac-grid "an AC sweep that misses 1 kHz and 100 kHz fails both figures" -body {
    set fh [open [file join $root blocks bgr tb decks psrr.spice]]; set text [read $fh]; close $fh
    if {![regsub -line {^ac dec 10 1m 100k$} $text {ac dec 10 2m 200k} text]} { error "no sweep line in the psrr deck" }
    set deck [file join $tmp off_grid.spice]
    set fh [open $deck w]; puts -nonewline $fh $text; close $fh
    set got [bench $deck [file join $cases bgr_psrr_pole.spice] [file join $tmp off_grid] -models none]
    list [expr {[dict get $got psrr_1k_db] == -1e3}] [expr {[dict get $got psrr_100k_db] == -1e3}]
} -result {1 1}

#--- Runs ---------------------------------------------------------------------

test psrr_tran-tt "the transient rejection at tt 27 C is within 1.5 dB of the AC rejection" -body {
    set got [rejections $dut tt -corner tt -passives typical]
    agree [dict get $got psrr_1k_db] [dict get $got tran_psrr_1k_db]
} -result 1

test psrr_tran-missing-dut "a DUT netlist that is not there fails the run" -body {
    rejections [file join $tmp no_such_cell.spice] missing -corner tt -passives typical
} -returnCodes error -match glob -result "*cannot read DUT netlist*"

cleanupTests
