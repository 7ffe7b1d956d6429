#-----------------------------------------------------------------------------
# runner.test  Tests of the tcltest runner
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# Exit status and the runner's totals line for case folder DIR.
proc run {dir} {
    set rc [catch {exec tclsh [file join $::root tests all.tcl] [file join $::root tests cases all $dir] 2>@1} out]
    regexp -line {^tcltest: (.*)$} $out -> totals
    return [list $rc $totals]
}

test runner-pass {a passing file: exit 0} -body { run pass } \
    -result {0 {Total 1 Passed 1 Skipped 0 Failed 0 Misses 0}}
test runner-fail {a failing case: exit 1, counted} -body { run fail } \
    -result {1 {Total 2 Passed 1 Skipped 0 Failed 1 Misses 0}}
test runner-empty {a file with no case is a failure} -body { run empty } \
    -result {1 {Total 1 Passed 0 Skipped 0 Failed 1 Misses 0}}
test runner-crash {a file that stops before its summary is a failure} -body { run crash } \
    -result {1 {Total 1 Passed 0 Skipped 0 Failed 1 Misses 0}}
test runner-miss {a failing case on the misses list is printed, not a failure} -body { run miss } \
    -result {0 {Total 2 Passed 1 Skipped 0 Failed 0 Misses 1}}
test runner-stale-miss {a listed miss that passes is a failure} -body { run stale } \
    -result {1 {Total 1 Passed 1 Skipped 0 Failed 1 Misses 0}}

cleanupTests
