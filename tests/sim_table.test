#-----------------------------------------------------------------------------
# sim_table.test  Tests of the sim table and the dVBE hand value
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sim_table]

proc table {input args} {
    exec tclsh [file join $::root tools sim_table.tcl] {*}$args << $input 2>@1
}
proc case_text {name} {
    set fh [open [file join $::cases $name]]; set text [read $fh]; close $fh; return $text
}

test sim_table-good "one row a corner, figures in the order asked" -body {
    table [case_text good.txt] qarray dvbe_ratio dvbe_mv
} -result "| corner | dvbe_ratio | dvbe_mv |\n|---|---|---|\n| tt_27 | 1.0542 | 56.698 |\n| ff_125 | 1.0537 | 75.175 |"

test sim_table-missing-figure "a figure absent at one corner fails" -body {
    table "qarray tt_27: dvbe_mv=56.7, vbe1_mv=742.5\nqarray ff_125: dvbe_mv=75.2" qarray vbe1_mv
} -returnCodes error -match glob -result "*no vbe1_mv at corner ff_125*"

test sim_table-garbled-line "a line of another shape fails" -body {
    table "qarray tt_27: dvbe_mv=56.7\nngspice error: singular matrix" qarray dvbe_mv
} -returnCodes error -match glob -result "*cannot read line*"

test sim_table-not-numeric "a value that is no number fails" -body {
    table "qarray tt_27: dvbe_mv=nan" qarray dvbe_mv
} -returnCodes error -match glob -result "*cannot read*"

test sim_table-empty "no line of the bench fails" -body {
    table "" qarray dvbe_mv
} -returnCodes error -match glob -result "*no line of bench qarray*"

test sim_table-other-bench "lines of another bench are not taken" -body {
    table "supply tt_27: idd_ua=1.5" qarray dvbe_mv
} -returnCodes error -match glob -result "*cannot read line*"

# Hand value: dVBE = nf k T / q ln 8 with the kit PNP's nf = 1.028, at 300.15 K: 55.29 mV. The extracted array
# adds the base current's share (ne = 1.64); within 5% it is the same figure, and a factor of 2 or a sign is not.
test sim_table-dvbe-hand "reported dVBE at tt_27 against the hand value" -body {
    set fh [open [file join $root doc reports bgr_qarray_dvbe.md]]; set text [read $fh]; close $fh
    regexp -line {^\| tt_27 \| (\S+) \|} $text -> dvbe_mv
    set hand_mv [expr {1.028 * 8.617333e-5 * 300.15 * log(8) * 1000}]
    expr {abs($dvbe_mv / $hand_mv - 1) < 0.05}
} -result 1

cleanupTests
