#-----------------------------------------------------------------------------
# ci_tally.test  Tests of CI's tally of a test log
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set good [file join $root tests cases ci_tally good.txt]
set fh [open $good]; set good_text [read $fh]; close $fh

# Exit status and last line of ci_tally.sh on log TEXT with make's STATUS.
proc tally {text {status 0}} {
    set log [file tempfile path]
    puts -nonewline $log $text; close $log
    set result [tally_run $path $status]
    file delete $path
    return $result
}

# Exit status and last printed line of ci_tally.sh on LOG (Tcl's own note on a non-zero exit left out).
proc tally_run {log status} {
    set rc [catch {exec bash [file join $::root tools ci_tally.sh] $log $status 2>@1} out]
    set lines [lsearch -all -inline -not [split $out \n] "child process exited abnormally"]
    return [list $rc [lindex $lines end]]
}

test ci_tally-good {tcltest, check-layout and an OPEN verdict count as passes} -body { tally $good_text } \
    -result {0 {98 passed, 0 failed}}
test ci_tally-tcltest-failed {tcltest failures are counted} -body {
    tally [string map {"Passed 96 Skipped 0 Failed 0" "Passed 95 Skipped 0 Failed 1"} $good_text]
} -result {1 {97 passed, 1 failed}}
test ci_tally-no-tcltest {no tcltest totals is a failure} -body {
    tally [regsub -line {^tcltest:.*$} $good_text {}]
} -result {1 {2 passed, 1 failed}}
test ci_tally-layout-fail {check-layout FAIL is a failure} -body {
    tally [string map {"check-layout: PASS (1 cells)" "check-layout: FAIL (1 of 1 cells): ring"} $good_text]
} -result {1 {97 passed, 1 failed}}
test ci_tally-signoff-fail {SIGNOFF FAIL is a failure} -body {
    tally [string map {"SIGNOFF OPEN" "SIGNOFF FAIL"} $good_text]
} -result {1 {97 passed, 1 failed}}
test ci_tally-signoff-partial {SIGNOFF PARTIAL (checks left out) is a failure} -body {
    tally [string map {"SIGNOFF OPEN" "SIGNOFF PARTIAL"} $good_text]
} -result {1 {97 passed, 1 failed}}
test ci_tally-no-verdict {no signoff verdict is a failure} -body {
    tally [regsub -line {^SIGNOFF.*$} $good_text {}]
} -result {1 {97 passed, 1 failed}}
test ci_tally-make-status {make failing with every part passing is still a failure} -body {
    tally $good_text 2
} -result {1 {98 passed, 1 failed}}
test ci_tally-empty-log {an empty log is a failure} -body { tally "" } \
    -result {1 {0 passed, 3 failed}}
test ci_tally-missing-log {a missing log is a failure} -body {
    tally_run [file join $root no_such.log] 0
} -result {1 {0 passed, 1 failed}}

cleanupTests
