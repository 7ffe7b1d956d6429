#-----------------------------------------------------------------------------
# check_layout.test  Tests of the project's layout check
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set tmp [file join $root build tmp check_layout_[pid]]
file delete -force $tmp
file mkdir $tmp
set gds [file join $tmp gds]

# Runs CMD; returns {exit-code output}, exit code -1 if it could not run at all.
proc run {args} {
    if {![catch {exec {*}$args </dev/null 2>@1} out opts]} { return [list 0 $out] }
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} { return [list [lindex $code 2] $out] }
    return [list -1 $out]
}

# "rc N: found" when OUT holds TEXT, else "rc N:" and the whole output.
proc outcome {result text} {
    lassign $result rc out
    if {[string first $text $out] >= 0} { return "rc $rc: found" }
    return "rc $rc: $out"
}

proc check_layout {kinds folder} {
    return [run $::python [file join $::root tools check_layout.py] $kinds $folder]
}

# A kinds file NAME.kinds in the temp folder holding TEXT; returns its path.
proc kinds {name text} {
    set path [file join $::tmp $name.kinds]
    set fh [open $path w]; puts $fh $text; close $fh
    return $path
}

# A copy of the repository without build/ and dot files, in the temp folder.
proc repo_copy {name} {
    set dest [file join $::tmp $name]
    file mkdir $dest
    foreach f [glob -directory $::root -tails *] {
        if {$f ne "build"} { file copy [file join $::root $f] $dest }
    }
    return $dest
}

test check_layout-cases-made {the case script writes the case GDS} -body {
    lindex [run $python [file join tests cases check_layout make_cases.py] $gds] 0
} -result 0

# The built block and the planted fault, each in its own copy of the repository.
test check_layout-bgr-passes {make check-layout passes on a clean build of the band-gap's cells} -body {
    set copy [repo_copy clean]
    set built [run make -C $copy --no-print-directory build]
    if {[lindex $built 0] != 0} { return "make build: [lindex $built 1]" }
    set checked [run make -C $copy --no-print-directory check-layout]
    list [outcome $checked "bgr_qarray/waskel_bjt_array_q bjt_array: ring closed, contacts on 4 sides: PASS"] \
        [outcome $checked "bgr_amp/waskel_pair_amp pair: ring closed, contacts on 4 sides, dummies at both ends of 2 rows: PASS"] \
        [outcome $checked "bgr_amp/waskel_mirror_amp_load mirror: ring closed, contacts on 4 sides, dummies at both ends of 5 rows: PASS"] \
        [outcome $checked "bgr_mirror/waskel_mirror_core mirror: ring closed, contacts on 4 sides, dummies at both ends of 7 rows: PASS"] \
        [outcome $checked "bgr_bias/waskel_mirror_bias_p mirror: ring closed, contacts on 4 sides, dummies at both ends of 3 rows: PASS"] \
        [outcome $checked "bgr_res/waskel_res_bgr res_string: ring closed, contacts on 4 sides, dummies at both ends of 3 rows: PASS"] \
        [outcome $checked "check-layout: PASS (9 cells)"]
} -result {{rc 0: found} {rc 0: found} {rc 0: found} {rc 0: found} {rc 0: found} {rc 0: found} {rc 0: found}}

test check_layout-fault-ring-missing {guard_ring_missing.patch makes make check-layout fail on the ring} -body {
    set copy [repo_copy patched]
    set patched [run patch -p1 -d $copy -i [file join $root tests faults guard_ring_missing.patch]]
    if {[lindex $patched 0] != 0} { return "patch: [lindex $patched 1]" }
    set built [run make -C $copy --no-print-directory build]
    if {[lindex $built 0] != 0} { return "make build: [lindex $built 1]" }
    set checked [run make -C $copy --no-print-directory check-layout]
    list [outcome $checked "bgr_qarray/waskel_bjt_array_q bjt_array: ring not closed"] \
        [outcome $checked "bgr_amp/waskel_pair_amp pair: ring not closed"] \
        [outcome $checked "bgr_mirror/waskel_mirror_core mirror: ring not closed"] \
        [outcome $checked "bgr_res/waskel_res_bgr res_string: ring not closed"] \
        [outcome $checked "check-layout: FAIL (9 of 9 cells)"]
} -result {{rc 2: found} {rc 2: found} {rc 2: found} {rc 2: found} {rc 2: found}}

test check_layout-fault-pair-dummy-missing {pair_dummy_missing.patch makes make check-layout fail on the pair's top row} -body {
    set copy [repo_copy dummy]
    set patched [run patch -p1 -d $copy -i [file join $root tests faults pair_dummy_missing.patch]]
    if {[lindex $patched 0] != 0} { return "patch: [lindex $patched 1]" }
    set built [run make -C $copy --no-print-directory build]
    if {[lindex $built 0] != 0} { return "make build: [lindex $built 1]" }
    set checked [run make -C $copy --no-print-directory check-layout]
    list [outcome $checked "bgr_qarray/waskel_bjt_array_q bjt_array: ring closed, contacts on 4 sides: PASS"] \
        [outcome $checked "bgr_amp/waskel_pair_amp pair: row 2 has no dummy at its right end"] \
        [outcome $checked "check-layout: FAIL (1 of 9 cells)"]
} -result {{rc 2: found} {rc 2: found} {rc 2: found}}

test check_layout-fault-mirror-dummy-missing {mirror_dummy_missing.patch makes make check-layout fail on every mirror's last matched row} -body {
    set copy [repo_copy mirror_dummy]
    set patched [run patch -p1 -d $copy -i [file join $root tests faults mirror_dummy_missing.patch]]
    if {[lindex $patched 0] != 0} { return "patch: [lindex $patched 1]" }
    set built [run make -C $copy --no-print-directory build]
    if {[lindex $built 0] != 0} { return "make build: [lindex $built 1]" }
    set checked [run make -C $copy --no-print-directory check-layout]
    list [outcome $checked "bgr_amp/waskel_pair_amp pair: ring closed, contacts on 4 sides, dummies at both ends of 2 rows: PASS"] \
        [outcome $checked "bgr_mirror/waskel_mirror_core mirror: row 4 has no dummy at its right end"] \
        [outcome $checked "bgr_bias/waskel_mirror_bias_n mirror: row 1 has no dummy at its right end"] \
        [outcome $checked "check-layout: FAIL (6 of 9 cells)"]
} -result {{rc 2: found} {rc 2: found} {rc 2: found} {rc 2: found}}

test check_layout-fault-res-dummy-missing {res_dummy_missing.patch makes make check-layout fail on the string's top row} -body {
    set copy [repo_copy res_dummy]
    set patched [run patch -p1 -d $copy -i [file join $root tests faults res_dummy_missing.patch]]
    if {[lindex $patched 0] != 0} { return "patch: [lindex $patched 1]" }
    set built [run make -C $copy --no-print-directory build]
    if {[lindex $built 0] != 0} { return "make build: [lindex $built 1]" }
    set checked [run make -C $copy --no-print-directory check-layout]
    list [outcome $checked "bgr_mirror/waskel_mirror_core mirror: ring closed, contacts on 4 sides, dummies at both ends of 7 rows: PASS"] \
        [outcome $checked "bgr_res/waskel_res_bgr res_string: row 3 has no dummy at its right end"] \
        [outcome $checked "check-layout: FAIL (1 of 9 cells)"]
} -result {{rc 2: found} {rc 2: found} {rc 2: found}}

# Fixture blocks: CASE.gds with top cell CASE.
test check_layout-good {a closed ring with licon on four sides passes} -body {
    outcome [check_layout [kinds good "good bjt_array"] $gds] "check-layout: PASS (1 cells)"
} -result {rc 0: found}

test check_layout-nested {a ring cell two levels down is found and passes} -body {
    outcome [check_layout [kinds nested "nested bjt_array"] $gds] \
        "nested/waskel_bjt_array_f bjt_array: ring closed, contacts on 4 sides: PASS"
} -result {rc 0: found}

foreach side {left right top bottom} {
    test check_layout-open-$side "a ring without its $side side fails" -body {
        outcome [check_layout [kinds open_$side "open_$side bjt_array"] $gds] "ring not closed"
    } -result {rc 1: found}
    test check_layout-bare-$side "a ring without licon on its $side side fails" -body {
        outcome [check_layout [kinds bare_$side "bare_$side bjt_array"] $gds] "no licon 66/44 on the ring's $side side"
    } -result {rc 1: found}
}

test check_layout-device-outside {a device outside the ring fails} -body {
    outcome [check_layout [kinds device_outside "device_outside bjt_array"] $gds] "ring does not enclose the devices"
} -result {rc 1: found}

test check_layout-no-kind {a block with no waskel_bjt_array_* cell fails} -body {
    outcome [check_layout [kinds no_kind "no_kind bjt_array"] $gds] "block holds no cell of kind bjt_array"
} -result {rc 1: found}

test check_layout-wrong-top {a GDS without a top cell of the listed name fails} -body {
    outcome [check_layout [kinds wrong_top "wrong_top bjt_array"] $gds] "has no top cell wrong_top"
} -result {rc 1: found}

test check_layout-missing-gds {a listed cell with no GDS fails} -body {
    outcome [check_layout [kinds absent "good bjt_array\nabsent bjt_array"] $gds] "absent: no GDS"
} -result {rc 1: found}

test check_layout-garbled-line {a kinds line it cannot parse fails} -body {
    outcome [check_layout [kinds garbled "# case\ngood: bjt_array"] $gds] "line 2: cannot parse 'good: bjt_array'"
} -result {rc 1: found}

test check_layout-cell-only-line {a kinds line with a cell and no kind fails} -body {
    outcome [check_layout [kinds cell_only "good"] $gds] "line 1: cannot parse 'good'"
} -result {rc 1: found}

test check_layout-unknown-kind {an unknown kind fails} -body {
    outcome [check_layout [kinds unknown "good nokind_array"] $gds] "unknown kind 'nokind_array'"
} -result {rc 1: found}

#--- Pair cells ---------------------------------------------------------------

# Rows of four devices have their gates at x = 0.475, 1.875, 3.275 and 4.675 um, rows at y = 0.3 and 2.3 um.
# The rows of six start at 0.475 um and end at 7.475 um, and the rows of four beside them run 1.875 to 6.075 um.
foreach {case rows} {
    pair_one_row      "1 row"
    pair_two_rows     "2 rows"
    pair_long_bottom  "2 rows"
    pair_long_top     "2 rows"
} {
    test check_layout-$case "pair case $case passes on $rows" -body {
        outcome [check_layout [kinds $case "$case pair"] $gds] \
            "$case/waskel_pair_f pair: ring closed, contacts on 4 sides, dummies at both ends of $rows: PASS"
    } -result {rc 0: found}
}

foreach {case what message} {
    pair_no_left             "the left dummy absent"
        "row 1 has no dummy at its left end: the gate at (1.875,0.300 um) is not tied to the ring"
    pair_no_right            "the right dummy absent"
        "row 1 has no dummy at its right end: the gate at (3.275,0.300 um) is not tied to the ring"
    pair_row2_no_left        "row 2 without its left dummy and row 1 whole"
        "row 2 has no dummy at its left end: the gate at (1.875,2.300 um) is not tied to the ring"
    pair_drain_open          "the left dummy's gate and source tied and its drain not"
        "row 1 has no dummy at its left end: the gate at (0.475,0.300 um) is not tied to the ring"
    pair_other_net           "the left dummy tied to its neighbour's source"
        "row 1 has no dummy at its left end: the gate at (0.475,0.300 um) is not tied to the ring"
    pair_via_open            "the right dummy's metal2 without a via at the ring"
        "row 1 has no dummy at its right end: the gate at (4.675,0.300 um) is not tied to the ring"
    pair_nwell_only          "the left dummy joined to the ring only through nwell"
        "row 1 has no dummy at its left end: the gate at (0.475,0.300 um) is not tied to the ring"
    pair_short_top_left      "a short row 2 over a long row 1, row 2's left end untied"
        "row 2 has no dummy at its left end: the gate at (1.875,2.300 um) is not tied to the ring"
    pair_short_top_right     "a short row 2 over a long row 1, row 2's right end untied"
        "row 2 has no dummy at its right end: the gate at (6.075,2.300 um) is not tied to the ring"
    pair_short_bottom_left   "a short row 1 under a long row 2, row 1's left end untied"
        "row 1 has no dummy at its left end: the gate at (1.875,0.300 um) is not tied to the ring"
    pair_short_bottom_right  "a short row 1 under a long row 2, row 1's right end untied"
        "row 1 has no dummy at its right end: the gate at (6.075,0.300 um) is not tied to the ring"
    pair_no_gates            "devices without poly"
        "no gates: the cell's instances draw no poly 66/20 over diffusion 65/20"
    pair_open_top            "good dummies in a ring without its top side"
        "ring not closed: no polygon of the cell's own tap 65/44 has a hole"
} {
    test check_layout-$case "a pair with $what fails" -body {
        outcome [check_layout [kinds $case "$case pair"] $gds] "$case/waskel_pair_f pair: $message: FAIL"
    } -result {rc 1: found}
}

test check_layout-pair_both_ends_untied {a pair row untied at both ends fails on both} -body {
    set result [check_layout [kinds pair_both_ends_untied "pair_both_ends_untied pair"] $gds]
    list [outcome $result "row 1 has no dummy at its left end: the gate at (0.475,0.300 um) is not tied"] \
        [outcome $result "row 1 has no dummy at its right end: the gate at (4.675,0.300 um) is not tied"]
} -result {{rc 1: found} {rc 1: found}}

test check_layout-pair-mixed {a passing pair and a failing one in one kinds file fail together} -body {
    outcome [check_layout [kinds pair_mixed "pair_one_row pair\npair_no_left pair"] $gds] \
        "check-layout: FAIL (1 of 2 cells)"
} -result {rc 1: found}

#--- Mirror cells -------------------------------------------------------------

# Rows of six devices run from 0.475 to 7.475 um, the row of four beside them from 1.875 to 6.075 um,
# and the rows sit at y = 0.3, 2.3 and 4.3 um.
test check_layout-mirror_three_rows {a mirror of three rows of two lengths passes} -body {
    outcome [check_layout [kinds mirror_three_rows "mirror_three_rows mirror"] $gds] \
        "mirror_three_rows/waskel_mirror_f mirror: ring closed, contacts on 4 sides, dummies at both ends of 3 rows: PASS"
} -result {rc 0: found}

foreach {case what message} {
    mirror_row3_no_right  "row 3 without its right dummy"
        "row 3 has no dummy at its right end: the gate at (6.075,4.300 um) is not tied to the ring"
    mirror_row2_no_left   "the short middle row's left end untied"
        "row 2 has no dummy at its left end: the gate at (1.875,2.300 um) is not tied to the ring"
} {
    test check_layout-$case "a mirror with $what fails" -body {
        outcome [check_layout [kinds $case "$case mirror"] $gds] "$case/waskel_mirror_f mirror: $message: FAIL"
    } -result {rc 1: found}
}

test check_layout-mirror-as-pair {a mirror cell listed as kind pair is not found: the kinds are told apart by name} -body {
    outcome [check_layout [kinds mirror_as_pair "mirror_three_rows pair"] $gds] "block holds no cell of kind pair"
} -result {rc 1: found}

#--- Resistor strings ---------------------------------------------------------

# Strings drawn by waskel::res_string in Magic batch, each placed in a block res_CASE of its own and
# written to res_CASE.gds: the band-gap's string, a small one of three rows, the small one without row
# 1's left dummy, the small one with its ring's tap erased, and a string cell holding only a ring.
# Each block is written by a Magic run of its own. A second `gds write` in one Magic 8.3.629 session
# drops URPM 79/20 from the resistor cells it has written before.
set res_cases {bgr small no_dummy no_ring ring_only}
set res_script {
    lappend auto_path @ROOT@/waskel
    package require waskel
    set rules [waskel::rules load @ROOT@/kits/sky130/rules.tcl]
    file mkdir @GDS@
    cd @GDS@
    set case @CASE@
    set small {{RA IN MID 4 5.00} {RB MID OUT 4 5.00} {RC IN OUT2 2 10.00}}
    switch -- $case {
        bgr {
            waskel::res_string $rules -name bgr -width 1.41 -rows {206.01 1 29.43 2} -dummies 1 -guard psub -body VSS \
                -resistors {{R1 VB VE2 10 29.43} {R3T VREF ST 24 29.43} {R3B ST VSS 24 29.43} {R2AT VA TA 5 206.01}
                    {R2AB TA VSS 9 206.01} {R2BT VB TB 5 206.01} {R2BB TB VSS 9 206.01} {RM MS VSS 5 206.01}}
        }
        small {
            waskel::res_string $rules -name small -width 1.41 -resistors $small -guard psub -body VSS
        }
        no_dummy {
            waskel::res_string $rules -name no_dummy -width 1.41 -resistors $small -guard psub -body VSS
            select cell D1L1
            delete
            save waskel_res_no_dummy
        }
        no_ring {
            set drawn [waskel::res_string $rules -name no_ring -width 1.41 -resistors $small -guard psub -body VSS]
            box values {*}[lmap v [dict get $drawn ring] {format %.3fum $v}]
            erase psubdiff
            erase psubdiffcont
            save waskel_res_no_ring
        }
        ring_only {
            waskel::new_cell waskel_res_ring_only
            waskel::ring $rules -kind psub -box {0 0 10 10}
            save waskel_res_ring_only
        }
    }
    cellname create res_$case
    load res_$case -silent
    box values 0 0 0 0
    getcell waskel_res_$case
    save res_$case
    gds write res_$case
}

test check_layout-res-cases-made {Magic batch draws the resistor string cases and writes their GDS} -body {
    set failed {}
    foreach name $res_cases {
        set script [file join $tmp res_$name.tcl]
        set fh [open $script w]
        puts $fh [string map [list @ROOT@ $root @GDS@ $gds @CASE@ $name] $res_script]
        close $fh
        set made [run magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script]
        if {[lindex $made 0] != 0 || ![file exists [file join $gds res_$name.gds]]} {
            lappend failed "$name: rc [lindex $made 0]: [lrange [split [lindex $made 1] \n] end-5 end]"
        }
    }
    set failed
} -result {}

foreach {case rows} {res_bgr 3 res_small 3} {
    test check_layout-$case "the drawn string $case passes on $rows rows" -body {
        outcome [check_layout [kinds $case "$case res_string"] $gds] \
            "$case/waskel_$case res_string: ring closed, contacts on 4 sides, dummies at both ends of $rows rows: PASS"
    } -result {rc 0: found}
}

foreach {case what message} {
    res_no_dummy   "row 1's left dummy removed"
        "res_no_dummy/waskel_res_no_dummy res_string: row 1 has no dummy at its left end: the strip at"
    res_no_ring    "its ring's tap erased"
        "res_no_ring/waskel_res_no_ring res_string: no ring: the cell draws no tap 65/44 of its own: FAIL"
    res_ring_only  "a ring and no strips"
        "res_ring_only/waskel_res_ring_only res_string: no devices: the cell's instances draw no poly 66/20: FAIL"
} {
    test check_layout-$case "a string with $what fails" -body {
        outcome [check_layout [kinds $case "$case res_string"] $gds] $message
    } -result {rc 1: found}
}

test check_layout-res-no-dummy-alone {the string without row 1's left dummy fails on that end alone} -body {
    lassign [check_layout [kinds res_no_dummy_alone "res_no_dummy res_string"] $gds] rc out
    set line [lindex [split $out \n] 0]
    list $rc [regexp -all {no dummy at its} $line] [regexp {row 1 has no dummy at its left end} $line]
} -result {1 1 1}

test check_layout-res-as-mirror {a string listed as kind mirror is not found: waskel_res_* is kind res_string} -body {
    outcome [check_layout [kinds res_as_mirror "res_small mirror"] $gds] "block holds no cell of kind mirror"
} -result {rc 1: found}

test check_layout-res-kind-missing {a block with no waskel_res_* cell fails as kind res_string} -body {
    outcome [check_layout [kinds res_missing "good res_string"] $gds] "block holds no cell of kind res_string (waskel_res_*)"
} -result {rc 1: found}

test check_layout-res-garbled-gds {a string block whose GDS cannot be read fails} -body {
    outcome [check_layout [kinds res_garbled "garbled res_string"] $gds] "garbled res_string: cannot read GDS"
} -result {rc 1: found}

test check_layout-res-missing-gds {a string block with no GDS fails} -body {
    outcome [check_layout [kinds res_absent "res_small res_string\nres_absent res_string"] $gds] "res_absent res_string: no GDS"
} -result {rc 1: found}

test check_layout-garbled-gds {a GDS file that cannot be read fails} -body {
    outcome [check_layout [kinds garbled_gds "garbled pair"] $gds] "cannot read GDS"
} -result {rc 1: found}

test check_layout-missing-kinds {a missing kinds file fails} -body {
    outcome [check_layout [file join $tmp none.kinds] $gds] "cannot read kinds file"
} -result {rc 1: found}

test check_layout-empty-kinds {a kinds file that lists no cells fails} -body {
    outcome [check_layout [kinds empty "# nothing"] $gds] "lists no cells"
} -result {rc 1: found}

file delete -force $tmp
# build/tmp goes too when nothing else is in it.
catch {file delete [file dirname $tmp]}
cleanupTests
