#-----------------------------------------------------------------------------
# mirror_match.test  Hand ratio sigmas of bgr_mirror and bgr_bias
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases mirror_match]

set tmp [file join $root build test mirror_match]
file delete -force $tmp
file mkdir $tmp

# The tool's output, and its message alone on a refusal.
proc hand {args} {
    if {[catch {exec tclsh [file join $::root tools mirror_match.tcl] {*}$args 2>@1} out]} {
        return -code error [regsub {\nchild process exited abnormally$} $out {}]
    }
    return $out
}
proc write {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}
proc case_text {name} {
    set fh [open [file join $::cases $name]]; set text [read $fh]; close $fh; return $text
}

# A case netlist with one edit, as a file in the scratch folder.
proc variant {case name pattern replacement} {
    set text [case_text $case]
    if {![regsub -all -line $pattern $text $replacement text]} { error "no line matches $pattern" }
    write $name $text
}

# One figure line of the tool's output.
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> value]} { error "no $name in: $out" }
    return $value
}

# signoff sim output of the mirror bench over samples, with the two ratios' sigmas given.
proc mirror_measured {name p2_sigma p3_sigma} {
    write $name "mirror_ratio tt_27 mismatch: p1_ua=0.2884..0.29105(sigma 0.000556),\
p2_p1_ratio=0.99302..1.0064(sigma $p2_sigma), p3_p1_ratio=0.99417..1.005(sigma $p3_sigma), p1_gm_per_a=7.2298..7.2581(sigma 0.00604)\nNot a sign-off.\n"
}
proc bias_measured {name sigma} {
    write $name "bias_ratio tt_27 mismatch: nm1_ua=0.044141..0.048529(sigma 0.000969), nm2_nm1_ratio=0.97388..1.1104(sigma $sigma)\nNot a sign-off.\n"
}

set mirror    [file join $cases bgr_mirror.spice]
set bias      [file join $cases bgr_bias.spice]
set mirror_op [file join $cases mirror_op.txt]
set bias_op   [file join $cases bias_op.txt]
set record    [file join $cases mirror.sizing]
set mirror_args [list -cell bgr_mirror -netlist $mirror -op $mirror_op -sizing $record]
set bias_args   [list -cell bgr_bias -netlist $bias -op $bias_op]

# Read the hand values of the two cases once. A tool that fails here leaves 0, so that the
# cases below fail one by one rather than the whole file.
if {[catch {figure [hand {*}$mirror_args] hand_p2_p1_pct} mirror_hand]} { set mirror_hand 0 }
if {[catch {figure [hand {*}$bias_args] hand_nm2_nm1_pct} bias_hand]} { set bias_hand 0 }

# A measured sigma that stands SHARE above the hand value (below where negative), as a fraction.
proc off {hand share} { format %.6g [expr {$hand / 100 * (1 + $share)}] }

#--- Hand value ----------------------------------------------------------------

# Worked by hand from the kit's coefficient 5.856e-3 V um and the width factor 0.972 + 0.196 / w,
# with gm / I of 8 on every leg. A leg is three 8/20 um devices in series under one 32/4 um
# device. Each step's share of the chain's L / W is 2.5 / 7.625 = 0.32787 for an 8/20 um device
# and 0.125 / 7.625 = 0.016393 for the 32/4 um one, with factors 0.9965 and 0.97813:
#   leg    sqrt(3 x (0.32787 x 5.856e-3 x 0.9965)^2 / 160 + (0.016393 x 5.856e-3 x 0.97813)^2 / 128)
#          = 0.26212 mV
#   ratio  sqrt(2) x 8 x 0.26212 mV = 0.29655%
# The check allows 2%, which holds through a change of the width factors (0.7% at most here).
test mirror_match-hand-mirror "the P2:P1 sigma of the schematic's areas, worked in the comment" -body {
    expr {abs($mirror_hand / 0.29655 - 1) < 0.02}
} -result 1

# NM1 is one 4/4 um device and NM2 eight, factor 0.965 + 0.245 / 4 = 1.02625, coefficient
# 3.356e-3 V um, gm / I 24 on NM1 and 20 on NM2:
#   NM1    3.356e-3 x 1.02625 / sqrt(16)  = 0.86102 mV
#   NM2    3.356e-3 x 1.02625 / sqrt(128) = 0.30442 mV
#   ratio  sqrt((24 x 0.86102)^2 + (20 x 0.30442)^2) mV = 2.1543%
test mirror_match-hand-bias "the NM2:NM1 sigma of the schematic's areas, worked in the comment" -body {
    expr {abs($bias_hand / 2.1543 - 1) < 0.02}
} -result 1

test mirror_match-legs "each mirror leg holds four devices and 608 um2 in four steps" -body {
    regexp -all -inline -line {^\| P[123] \| .*$} [hand {*}$mirror_args]
} -match glob -result {{| P1 | VA | VDD | 4 | 4 | 608 | *} {| P2 | VB | VDD | 4 | 4 | 608 | *} {| P3 | VREF | VDD | 4 | 4 | 608 | *}}

test mirror_match-multiplier "NM2's m=8 counts eight units of area" -body {
    regexp -inline -line {^\| NM2 \| .*$} [hand {*}$bias_args]
} -match glob -result {{| NM2 | PB | MS | 8 | 1 | 128 | *}}

#--- Extracted form ------------------------------------------------------------

# The mirror as Magic writes it: inner nets in lower case, area and perimeter words, wiring
# capacitors, the substrate's resistor, a dummy on VDD and a dummy on the gate line whose
# drain and source are shorted.
proc magic_mirror {name} {
    set ports {VDD PG VA VB VREF SUT SUK}
    set out [list "* bgr_mirror in the form of Magic's extraction" ".subckt bgr_mirror $ports"]
    set n 0
    foreach line [split [case_text bgr_mirror.spice] \n] {
        if {![regexp {^X\S+ (.*) (sky130_fd_pr__pfet_01v8) W=(\S+) L=(\S+) m=1$} $line -> nets model w l]} continue
        set nets [lmap net $nets { expr {$net in $ports ? $net : [string tolower $net]} }]
        lappend out "X$n $nets $model ad=0.35 pd=2.58 as=0.35 ps=2.58 w=$w l=$l"
        incr n
    }
    lappend out "X$n VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.58 as=0.35 ps=2.58 w=8 l=20"
    lappend out "X[incr n] VDD PG VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.58 as=0.35 ps=2.58 w=8 l=20"
    lappend out "C0 PG VA 1.2e-15" "C1 p1_\[1\] VDD 3.4e-15" "Rfloat0 untied_substrate 0 1e15" ".ends bgr_mirror"
    write $name [join $out \n]\n
}

# The bias cell as Magic writes it: NM2 as eight devices.
proc magic_bias {name} {
    set text [case_text bgr_bias.spice]
    set units [join [lmap k {1 2 3 4 5 6 7 8} {string cat "X1$k PB MG MS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4"}] \n]
    if {![regsub -line {^XNM2 .*$} $text $units text]} { error "no NM2 in the bias case" }
    write $name $text
}

# the two forms' leg tables and hand values, which must agree
proc legs_and_hand {out} {
    list [regexp -all -inline -line {^\| (?:P[123]|NM[12]) \| .*$} $out] [regexp -all -inline -line {^hand_.*$} $out]
}

test mirror_match-extracted-mirror "Magic's form of the mirror gives the schematic's legs and sigmas" -body {
    set extracted [hand -cell bgr_mirror -netlist [magic_mirror magic_mirror.spice] -op $mirror_op -sizing $record]
    expr {[legs_and_hand $extracted] eq [legs_and_hand [hand {*}$mirror_args]]}
} -result 1

test mirror_match-extracted-bias "eight NM2 devices give the area of one line with m=8" -body {
    set extracted [hand -cell bgr_bias -netlist [magic_bias magic_bias.spice] -op $bias_op]
    expr {[legs_and_hand $extracted] eq [legs_and_hand [hand {*}$bias_args]]}
} -result 1

test mirror_match-fingers "two 4 um fingers in place of one 8 um device keep the leg's area" -body {
    set netlist [variant bgr_mirror.spice fingers.spice {^XP2\[2\] (P2_\[2\] PG P2_\[1\] VDD \S+) W=8 (.*)$} \
        "XP2\[2\]a \\1 W=4 \\2\nXP2\[2\]b \\1 W=4 \\2"]
    regexp -inline -line {^\| P2 \| .*$} [hand -cell bgr_mirror -netlist $netlist -op $mirror_op -sizing $record]
} -match glob -result {{| P2 | VB | VDD | 5 | 4 | 608 | *}}

#--- Comparison ----------------------------------------------------------------

test mirror_match-above-inside "29.9% above the hand value passes" -body {
    hand {*}$mirror_args -measured [mirror_measured above_inside.txt [off $mirror_hand 0] [off $mirror_hand 0.299]]
} -match glob -result "*PASS: the furthest ratio from its hand value is p3_p1_ratio, whose measured sigma * is 29.9% above the hand value *, within the 30% allowed"

test mirror_match-above-past "30.1% above the hand value fails" -body {
    hand {*}$mirror_args -measured [mirror_measured above_past.txt [off $mirror_hand 0] [off $mirror_hand 0.301]]
} -returnCodes error -match glob -result "*FAIL: the furthest ratio from its hand value is p3_p1_ratio, whose measured sigma * is 30.1% above the hand value *, beyond the 30% allowed"

test mirror_match-below-inside "29.9% below the hand value passes" -body {
    hand {*}$mirror_args -measured [mirror_measured below_inside.txt [off $mirror_hand -0.299] [off $mirror_hand 0]]
} -match glob -result "*PASS: the furthest ratio from its hand value is p2_p1_ratio, whose measured sigma * is 29.9% below the hand value *, within the 30% allowed"

test mirror_match-below-past "30.1% below the hand value fails" -body {
    hand {*}$mirror_args -measured [mirror_measured below_past.txt [off $mirror_hand -0.301] [off $mirror_hand 0]]
} -returnCodes error -match glob -result "*FAIL: the furthest ratio from its hand value is p2_p1_ratio, whose measured sigma * is 30.1% below the hand value *, beyond the 30% allowed"

test mirror_match-bias-past "the NM2:NM1 sigma 30.1% above its hand value fails" -body {
    hand {*}$bias_args -measured [bias_measured bias_past.txt [off $bias_hand 0.301]]
} -returnCodes error -match glob -result "*FAIL: the furthest ratio from its hand value is nm2_nm1_ratio, whose measured sigma * is 30.1% above *"

test mirror_match-relative "a sigma is taken over the nominal ratio" -body {
    set op [write op_high.txt [string map {nm2_nm1_ratio=1, nm2_nm1_ratio=1.25,} [case_text bias_op.txt]]]
    figure [hand -cell bgr_bias -netlist $bias -op $op -measured [bias_measured relative.txt 0.025]] measured_nm2_nm1_pct
} -result 2

# The furthest ratio is named whichever side it stands and in whichever order it comes.
test mirror_match-worst-p3 "P3:P1 further out than P2:P1 is named" -body {
    set out [hand {*}$mirror_args -measured [mirror_measured worst_p3.txt [off $mirror_hand 0.2] [off $mirror_hand -0.25]]]
    regexp -line {^PASS: .* is p3_p1_ratio, .* 25.0% below .*$} $out
} -result 1

test mirror_match-worst-p2 "P2:P1 further out than P3:P1 is named" -body {
    set out [hand {*}$mirror_args -measured [mirror_measured worst_p2.txt [off $mirror_hand -0.25] [off $mirror_hand 0.2]]]
    regexp -line {^PASS: .* is p2_p1_ratio, .* 25.0% below .*$} $out
} -result 1

test mirror_match-fail-p3 "P3:P1 beyond the limit fails with P2:P1 inside" -body {
    hand {*}$mirror_args -measured [mirror_measured fail_p3.txt [off $mirror_hand 0.1] [off $mirror_hand 0.35]]
} -returnCodes error -match glob -result "*FAIL: * is p3_p1_ratio, * 35.0% above *"

test mirror_match-fail-p2 "P2:P1 beyond the limit fails with P3:P1 inside" -body {
    hand {*}$mirror_args -measured [mirror_measured fail_p2.txt [off $mirror_hand 0.35] [off $mirror_hand 0.1]]
} -returnCodes error -match glob -result "*FAIL: * is p2_p1_ratio, * 35.0% above *"

#--- Sizing record -------------------------------------------------------------

# The record's ratio term at -40 C is sqrt(2) x 5.856e-3 x 0.9965 / sqrt(480) x 8.23 = 0.31001%,
# so sqrt(1 + p2_gain^2) = 0.573 / 0.31001 = 1.8483 and p2_gain = 1.5545. A measured sigma of
# 0.25% on both ratios at gm / I 8 reaches -40 C as 0.25 x 8.23 / 8 = 0.25719%, which gives
# the mirror term 0.25719 x 1.8483 = 0.47536%.
test mirror_match-record "p2_gain recovered from the record, and the measured mirror term" -body {
    set out [hand {*}$mirror_args -measured [mirror_measured record.txt 0.0025 0.0025]]
    list [figure $out record_p2_gain] [figure $out measured_mirror_term_pct]
} -result {1.554 0.4754}

test mirror_match-record-short "a record without the mirror's gm / I fails" -body {
    hand -cell bgr_mirror -netlist $mirror -op $mirror_op -sizing [write short.sizing "set mirror_w_um 8\nset mirror_l_um 20\nset mirror_stack 3\nset sigma_mirror_pct 0.573\n"]
} -returnCodes error -match glob -result "*has no mirror_gm_per_a"

test mirror_match-record-small "a mirror term below one ratio's sigma fails" -body {
    hand -cell bgr_mirror -netlist $mirror -op $mirror_op -sizing [write small.sizing "set mirror_w_um 8\nset mirror_l_um 20\nset mirror_stack 3\nset mirror_gm_per_a 8.23\nset sigma_mirror_pct 0.2\n"]
} -returnCodes error -match glob -result "*sigma_mirror_pct 0.2 is less than one ratio's sigma, 0.31%"

#--- Refusals ------------------------------------------------------------------

test mirror_match-unknown-cell "a cell other than the two fails" -body {
    hand -cell bgr_amp -netlist $mirror -op $mirror_op
} -returnCodes error -match glob -result "*unknown cell 'bgr_amp'*"

test mirror_match-no-op "a run without the operating point file fails" -body {
    hand -cell bgr_mirror -netlist $mirror
} -returnCodes error -match glob -result "*usage: *"

test mirror_match-missing-netlist "a missing netlist fails" -body {
    hand -cell bgr_mirror -netlist [file join $tmp absent.spice] -op $mirror_op -sizing $record
} -returnCodes error -match glob -result "*no netlist file *absent.spice"

test mirror_match-no-subcircuit "a netlist of another cell fails" -body {
    hand -cell bgr_mirror -netlist $bias -op $mirror_op -sizing $record
} -returnCodes error -match glob -result "*no subcircuit bgr_mirror in *"

test mirror_match-garbled-line "a line of no known kind fails" -body {
    hand -cell bgr_mirror -netlist [variant bgr_mirror.spice garbled_line.spice {^(XPK .*)$} "\\1\nsome text that is no device"] -op $mirror_op -sizing $record
} -returnCodes error -match glob -result "*cannot read line in *: some text that is no device"

test mirror_match-garbled-size "a fet whose length is no number fails" -body {
    hand -cell bgr_bias -netlist [variant bgr_bias.spice garbled_size.spice {^(XNM1 .*) L=4 } {\1 L=four }] -op $bias_op
} -returnCodes error -match glob -result "*cannot read size 'four'*"

test mirror_match-missing-leg "a leg without its cascode fails" -body {
    hand -cell bgr_mirror -netlist [variant bgr_mirror.spice no_cascode.spice {^XP3_4 .*\n} {}] -op $mirror_op -sizing $record
} -returnCodes error -match glob -result "*no pfet on PG from VREF in *"

test mirror_match-short-leg "a leg broken inside its stack fails" -body {
    hand -cell bgr_mirror -netlist [variant bgr_mirror.spice broken.spice {^XP1\[1\] .*\n} {}] -op $mirror_op -sizing $record
} -returnCodes error -match glob -result {*the pfet chain on PG from VA ends at net p1_\[1\] in *, short of VDD}

test mirror_match-branch "a leg with a device off its inner net fails" -body {
    hand -cell bgr_mirror -netlist [variant bgr_mirror.spice branch.spice {^(XPK .*)$} "\\1\nXPX VB PG P1_\[2\] VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1"] -op $mirror_op -sizing $record
} -returnCodes error -match glob -result {*the pfet chain on PG from VA branches at net p1_\[2\] in *}

test mirror_match-unequal-lengths "fets in parallel of unequal length fail" -body {
    hand -cell bgr_mirror -netlist [variant bgr_mirror.spice lengths.spice {^(XP1_4 VA PG P1_\[3\] VDD \S+) W=32 L=4 (.*)$} "\\0\n\\1 W=32 L=8 \\2"] -op $mirror_op -sizing $record
} -returnCodes error -match glob -result "*the fets in parallel between nets * differ in length in *"

test mirror_match-missing-op "a missing operating point file fails" -body {
    hand {*}$bias_args -op [file join $tmp absent_op.txt]
} -returnCodes error -match glob -result "*no signoff sim output file *absent_op.txt"

test mirror_match-op-missing-figure "an operating point without NM2's gm / I fails" -body {
    hand -cell bgr_bias -netlist $bias -op [write op_short.txt "bias_ratio tt_27: nm2_nm1_ratio=1, nm1_gm_per_a=24\n"]
} -returnCodes error -match glob -result "*no nm2_gm_per_a at corner tt_27*"

test mirror_match-op-garbled "an operating point figure that is no number fails" -body {
    hand -cell bgr_bias -netlist $bias -op [write op_nan.txt "bias_ratio tt_27: nm2_nm1_ratio=nan, nm1_gm_per_a=24, nm2_gm_per_a=20\n"]
} -returnCodes error -match glob -result "*cannot read 'nm2_nm1_ratio=nan'*"

test mirror_match-op-samples "a run over samples in place of the nominal run fails" -body {
    hand -cell bgr_bias -netlist $bias -op [bias_measured op_samples.txt 0.02]
} -returnCodes error -match glob -result "*0 lines of corner tt_27 in *"

test mirror_match-missing-measured "a missing measured file fails" -body {
    hand {*}$bias_args -measured [file join $tmp absent_measured.txt]
} -returnCodes error -match glob -result "*no signoff sim output file *absent_measured.txt"

test mirror_match-measured-nominal "measured output without a spread of samples fails" -body {
    hand {*}$bias_args -measured [write nominal.txt "bias_ratio tt_27 mismatch: nm2_nm1_ratio=1.03\n"]
} -returnCodes error -match glob -result "*cannot read the sigma of nm2_nm1_ratio*"

test mirror_match-measured-garbled "a sigma that is no number fails" -body {
    hand {*}$bias_args -measured [bias_measured garbled_sigma.txt nan]
} -returnCodes error -match glob -result "*cannot read the sigma of nm2_nm1_ratio*"

test mirror_match-measured-other-bench "the mirror's samples given for the bias cell fail" -body {
    hand {*}$bias_args -measured [mirror_measured other_bench.txt 0.0025 0.0025]
} -returnCodes error -match glob -result "*0 mismatch lines of bias_ratio at tt_27*"

test mirror_match-measured-one-ratio "samples without P3:P1 fail" -body {
    hand {*}$mirror_args -measured [write one_ratio.txt "mirror_ratio tt_27 mismatch: p2_p1_ratio=0.99..1.01(sigma 0.0025)\n"]
} -returnCodes error -match glob -result "*cannot read the sigma of p3_p1_ratio*"

#--- Signoff report ------------------------------------------------------------

# A signoff report.json with the cell's area and its LVS item.
proc report {name area status} {
    write $name "{\"figures\": {\"bgr_bias.area_um2\": $area}, \"checks\": {\"lvs\": {\"status\": \"$status\",\
\"items\": \[{\"name\": \"bgr_bias\", \"status\": \"$status\", \"text\": \"14 devices and 7 ports match\"}\]}}}"
}

test mirror_match-report "the cell's area and LVS verdict, and the gate area of its fets" -body {
    regexp -inline -line {^\| bgr_bias \| .*$} [hand {*}$bias_args -report [report report.json 812.5 pass]]
} -result {{| bgr_bias | 812.5 | 232.4 | pass: 14 devices and 7 ports match |}}

test mirror_match-report-lvs "a cell whose LVS did not pass fails" -body {
    hand {*}$bias_args -report [report report_fail.json 812.5 fail]
} -returnCodes error -match glob -result "*LVS of bgr_bias is fail in *"

test mirror_match-report-no-area "a report without the cell's area fails" -body {
    hand {*}$bias_args -report [write report_no_area.json "{\"figures\": {\"bgr_qarray.area_um2\": 198.9}, \"checks\": {}}"]
} -returnCodes error -match glob -result "*no bgr_bias.area_um2 in *"

test mirror_match-report-garbled "a report that is no JSON fails" -body {
    hand {*}$bias_args -report [write report_garbled.json "figures: bgr_bias.area_um2 = 812.5\n"]
} -returnCodes error -match glob -result "*cannot read * as JSON"

test mirror_match-report-missing "a missing report fails" -body {
    hand {*}$bias_args -report [file join $tmp absent.json]
} -returnCodes error -match glob -result "*no signoff report file *absent.json"

#--- Benches -------------------------------------------------------------------

# Each bench holds every port of its cell, so no node floats on the extracted netlist.
test mirror_match-bench-ports "the two benches place their cells with the configuration's ports" -body {
    set fh [open [file join $root signoff bgr_sky130.toml]]; set config [read $fh]; close $fh
    set wrong {}
    foreach {bench cell} {mirror_ratio bgr_mirror bias_ratio bgr_bias} {
        set fh [open [file join $root blocks bgr tb $bench.spice]]; set deck [read $fh]; close $fh
        if {![regexp "name = \"$cell\"\[^\\\[\]*ports = \"(\[^\"\]*)\"" $config -> ports] ||
            ![regexp -line "^x1\\s+(.*)\\s+$cell\\s*\$" $deck -> placed] || [regexp -all -inline {\S+} $placed] ne $ports} {
            lappend wrong $bench
        }
    }
    set wrong
} -result {}

cleanupTests
