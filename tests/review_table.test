#-----------------------------------------------------------------------------
# review_table.test  The review table converts without a warning
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root   [file normalize [file join [file dirname [info script]] ..]]
set python [file join $root build venv bin python]
set out    [file join $root build review_table]
file mkdir $out

# Convert FILE with docutils, warnings as errors; returns exit code and messages.
proc convert {file} {
    if {![file executable $::python]} {
        return [list 1 "no venv python at $::python (make venv installs docutils)"]
    }
    set html [file join $::out [file rootname [file tail $file]].html]
    set rc [catch {exec $::python -m docutils --halt=warning $file $html 2>@1} msg]
    list $rc $msg
}

#--- Cases --------------------------------------------------------------------

test review_table-clean "doc/design_review.rst converts without a warning" -body {
    convert [file join $root doc design_review.rst]
} -result {0 {}}

test review_table-rows "the review table holds one row a finding" -body {
    set fh [open [file join $root doc design_review.rst]]; set text [read $fh]; close $fh
    set ids {}
    foreach {- id} [regexp -all -inline -line {^   \* - ((?:DR|SR|RR|LR)\d+)$} $text] { lappend ids $id }
    set ids
} -result {DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 SR1 SR2 RR1 RR2 RR3 LR1 LR2 LR3}

test review_table-garbled "a row short of one cell fails" -body {
    lassign [convert [file join $root tests cases review_table garbled.rst]] rc msg
    list $rc [regexp {same number of items} $msg]
} -result {1 1}

cleanupTests
