#-----------------------------------------------------------------------------
# amp_offset.test  Hand offset of bgr_amp and the kit's mismatch reader
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases amp_offset]
source [file join $root tools kit_match.tcl]

set tmp [file join $root build test amp_offset]
file delete -force $tmp
file mkdir $tmp

# The tool's output, and its message alone on a refusal.
proc hand {args} {
    if {[catch {exec tclsh [file join $::root tools amp_offset.tcl] {*}$args 2>@1} out]} {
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

# The schematic netlist with one edit, as a file in the scratch folder.
proc variant {name pattern replacement} {
    set text [case_text schematic.spice]
    if {![regsub -all -line $pattern $text $replacement text]} { error "no line matches $pattern" }
    write $name $text
}

# The schematic netlist in the form of Magic's extraction of the layout: the input devices split into
# eight 12 um fingers, a dummy on each supply, inner nets in lower case, ad/pd words and wiring
# capacitors, written to the scratch folder.
proc magic_form {name} {
    set ports {VDD VSS TA TB PB AOUT OTAS OTAA OTAD}
    set out [list "* bgr_amp in the form of Magic's extraction" ".subckt bgr_amp $ports"]
    set n 0
    foreach line [split [case_text schematic.spice] \n] {
        if {![regexp {^X\S+ (.*) (sky130_fd_pr__[pn]fet_01v8) W=(\S+) L=(\S+) m=(\S+)$} $line -> nets model w l m]} continue
        set nets [lmap net $nets { expr {$net in $ports ? $net : [string tolower $net]} }]
        set fingers [expr {$w == 96 ? 8 : $m}]
        set each [expr {$w == 96 ? $w / 8.0 : $w}]
        for {set k 0} {$k < $fingers} {incr k} {
            lappend out "X$n $nets $model ad=0.35 pd=2.58 as=0.35 ps=2.58 w=[format %g $each] l=$l"
            incr n
        }
    }
    lappend out "X$n VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.58 as=0.35 ps=2.58 w=12 l=10"
    lappend out "X[incr n] VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.58 as=0.35 ps=2.58 w=2 l=20"
    lappend out "Cw0 AOUT OTAA 2.21461e-15" "Cw1 OTAA na_\[1\] 3.67727e-15" ".ends"
    write $name [join $out \n]\n
}

# signoff sim output of the offset bench over samples, with the sigma given.
proc measured {name sigma_mv} {
    write $name "amp_offset tt_27 mismatch: offset_mv=-1.2..1.1(sigma $sigma_mv), idd_ua=0.37..0.41(sigma 0.0112)\nNot a sign-off.\n"
}

set schematic [file join $cases schematic.spice]
set op        [file join $cases op.txt]

#--- Hand value ----------------------------------------------------------------

# Worked by hand from the kit's coefficients (pfet 5.856e-3, nfet 3.356e-3 V um) and the
# width factors 0.972 + 0.196 / w (pfet) and 0.965 + 0.245 / w (nfet), with gm / I of 20,
# 10 and 8 per volt:
#   pair    2 legs of 96 x 10 = 960 um2, f = 0.97404:  sqrt(2) x 5.856e-3 x 0.97404 / sqrt(960) = 0.26035 mV
#   loads   4 legs of 4 x 2 x 20 = 160 um2, f = 1.0875: sqrt(4) x 3.356e-3 x 1.0875 / sqrt(160) = 0.57706 mV, x 10/20
#   pull-up 2 legs of 2 x 2 x 20 = 80 um2, f = 1.07:    sqrt(2) x 5.856e-3 x 1.07 / sqrt(80) = 0.99073 mV, x 8/20
#   sqrt(0.26035^2 + 0.28853^2 + 0.39629^2) = 0.55505 mV
test amp_offset-hand "the hand value of the schematic's areas, worked in the comment" -body {
    hand -netlist $schematic -op $op
} -match glob -result "*| pair | 2 | 960, 960 | 20 | 0.2604 | 0.2604 |\n| load | 4 | 160, 160, 160, 160 | 10 | 0.5771 | 0.2885 |\n| pullup | 2 | 80, 80 | 8 | 0.9907 | 0.3963 |\n| total | | | | | 0.555 |\n\nhand_offset_mv = 0.555"

test amp_offset-extracted "Magic's form of the netlist: fingers, dummies, parasitics and lower-case nets" -body {
    hand -netlist [magic_form magic_form.spice] -op $op
} -match glob -result "*| pair | 2 | 960, 960 | 20 | 0.2642 | 0.2642 |\n| load | 4 | 160, 160, 160, 160 | 10 | 0.5771 | 0.2885 |\n| pullup | 2 | 80, 80 | 8 | 0.9907 | 0.3963 |*"

# A 48 um side: sqrt(5.856e-3^2 x (0.97608^2 / 480 + 0.97404^2 / 960)) = 0.31931 mV, so
# sqrt(0.31931^2 + 0.28853^2 + 0.39629^2) = 0.58503 mV.
test amp_offset-pair-unequal "unequal input devices give the same value in both orders" -body {
    set first  [hand -netlist [variant pair_small_a.spice {^(XMA .*) W=96 } {\1 W=48 }] -op $op]
    set second [hand -netlist [variant pair_small_b.spice {^(XMB .*) W=96 } {\1 W=48 }] -op $op]
    concat [regexp -inline -line {^hand_offset_mv = .*$} $first] [regexp -inline -line {^hand_offset_mv = .*$} $second]
} -result {{hand_offset_mv = 0.585} {hand_offset_mv = 0.585}}

#--- Comparison ----------------------------------------------------------------

test amp_offset-above-inside "29.99% above the hand value passes" -body {
    hand -netlist $schematic -op $op -measured [measured above_inside.txt 0.721507]
} -match glob -result "*PASS: the measured sigma 0.7215 mV is 30.0% above the hand value 0.555 mV, within the 30% allowed"

test amp_offset-above-past "30.01% above the hand value fails" -body {
    hand -netlist $schematic -op $op -measured [measured above_past.txt 0.721618]
} -returnCodes error -match glob -result "*FAIL: the measured sigma 0.7216 mV is 30.0% above the hand value 0.555 mV, beyond the 30% allowed"

test amp_offset-below-inside "29.99% below the hand value passes" -body {
    hand -netlist $schematic -op $op -measured [measured below_inside.txt 0.388590]
} -match glob -result "*PASS: the measured sigma 0.3886 mV is 30.0% below the hand value 0.555 mV, within the 30% allowed"

test amp_offset-below-past "30.01% below the hand value fails" -body {
    hand -netlist $schematic -op $op -measured [measured below_past.txt 0.388479]
} -returnCodes error -match glob -result "*FAIL: the measured sigma 0.3885 mV is 30.0% below the hand value 0.555 mV, beyond the 30% allowed"

#--- Refusals ------------------------------------------------------------------

test amp_offset-missing-group "a netlist without the pull-ups fails" -body {
    hand -netlist [variant no_pullup.spice {^XP[DO].*\n} {}] -op $op
} -returnCodes error -match glob -result "*no pfet on OTAD with l=20 in *"

test amp_offset-missing-leg "an input side without its device fails" -body {
    hand -netlist [variant no_mb.spice {^XMB .*\n} {}] -op $op
} -returnCodes error -match glob -result "*no pfet on TB in *"

test amp_offset-split-leg "a load stack broken in two counts three legs and fails" -body {
    hand -netlist [variant split_leg.spice {^(XNA\[2\] NA_\[2\] OTAA) NA_\[1\]} {\1 NA_BROKEN}] -op $op
} -returnCodes error -match glob -result "*nfet on OTAA with l=20 forms 3 legs *, not 2"

test amp_offset-garbled-size "a fet whose width is no number fails" -body {
    hand -netlist [variant garbled_size.spice {^(XNB\[3\] .*) W=2 } {\1 W=two }] -op $op
} -returnCodes error -match glob -result "*cannot read size 'two'*"

test amp_offset-garbled-terminals "a fet with three terminals fails" -body {
    hand -netlist [variant garbled_terminals.spice {^XPO\[1\] PO_\[1\] OTAD VDD VDD } {XPO[1] PO_[1] OTAD VDD }] -op $op
} -returnCodes error -match glob -result "*a fet needs four terminals*"

test amp_offset-garbled-line "a line of no known kind fails" -body {
    hand -netlist [variant garbled_line.spice {^(XMT .*)$} "\\1\nsome text that is no device"] -op $op
} -returnCodes error -match glob -result "*cannot read line in *: some text that is no device"

test amp_offset-no-subcircuit "a netlist without the subcircuit bgr_amp fails" -body {
    hand -netlist [variant no_subcircuit.spice {^\.subckt bgr_amp } {.subckt bgr_other }] -op $op
} -returnCodes error -match glob -result "*no subcircuit bgr_amp in *"

test amp_offset-missing-netlist "a missing netlist fails" -body {
    hand -netlist [file join $tmp absent.spice] -op $op
} -returnCodes error -match glob -result "*no netlist file *absent.spice"

test amp_offset-missing-op "a missing operating point file fails" -body {
    hand -netlist $schematic -op [file join $tmp absent.txt]
} -returnCodes error -match glob -result "*no signoff sim output file *absent.txt"

test amp_offset-op-missing-figure "operating point output without the pull-up figure fails" -body {
    hand -netlist $schematic -op [write op_short.txt "amp_op tt_27: pair_gm_per_a=20, load_gm_per_a=10\n"]
} -returnCodes error -match glob -result "*no pullup_gm_per_a at corner tt_27*"

test amp_offset-op-garbled "an operating point figure that is no number fails" -body {
    hand -netlist $schematic -op [write op_nan.txt "amp_op tt_27: pair_gm_per_a=nan, load_gm_per_a=10, pullup_gm_per_a=8\n"]
} -returnCodes error -match glob -result "*cannot read 'pair_gm_per_a=nan'*"

test amp_offset-op-failed-run "a corner that ngspice voided fails" -body {
    hand -netlist $schematic -op [write op_voided.txt "amp_op tt_27: ngspice: vector load_gm_per_a is not available; see run.log\n"]
} -returnCodes error -match glob -result "*cannot read*"

test amp_offset-missing-measured "a missing measured file fails" -body {
    hand -netlist $schematic -op $op -measured [file join $tmp absent_offset.txt]
} -returnCodes error -match glob -result "*no signoff sim output file *absent_offset.txt"

test amp_offset-measured-no-sigma "offset output without a spread of samples fails" -body {
    hand -netlist $schematic -op $op -measured [write nominal.txt "amp_offset tt_27 mismatch: offset_mv=0.0165, idd_ua=0.398\n"]
} -returnCodes error -match glob -result "*cannot read the sigma of offset_mv*"

test amp_offset-measured-other-corner "offset output of another corner fails" -body {
    hand -netlist $schematic -op $op -measured [write other_corner.txt "amp_offset tt_m40 mismatch: offset_mv=-1..1(sigma 0.6)\n"]
} -returnCodes error -match glob -result "*0 mismatch lines of amp_offset at tt_27*"

test amp_offset-garbled-record "a sizing record with a line other than `set NAME VALUE` fails" -body {
    hand -netlist $schematic -op $op -sizing [write garbled.sizing "set load_l_um 20\nset pullup_l_um 20\nputs x\n"]
} -returnCodes error -match glob -result "*not a table of `set KEY VALUE` lines*"

test amp_offset-bad-record "a sizing record without the load length fails" -body {
    hand -netlist $schematic -op $op -sizing [write short.sizing "set pullup_l_um 20\n"]
} -returnCodes error -match glob -result "*has no load_l_um*"

#--- Kit reader ----------------------------------------------------------------

test kit_match-sky130 "the coefficients of the SKY130 file under PDK_ROOT" -body {
    kit_match::coefficients sky130 $::env(PDK_ROOT)
} -result {pfet 5.856e-03 nfet 3.356e-03 res 4.640e-02 pnp 1.662e-02}

test kit_match-nokit "an unknown kit is refused" -body {
    kit_match::coefficients nokit $::env(PDK_ROOT)
} -returnCodes error -result {unknown kit 'nokit': the kits are sg13g2 and sky130}

test kit_match-missing-file "a PDK_ROOT without the mismatch file is refused" -body {
    file mkdir [file join $tmp empty_pdk]
    kit_match::coefficients sky130 [file join $tmp empty_pdk]
} -returnCodes error -match glob -result "no mismatch file *empty_pdk/sky130A/libs.tech/combined/continuous/models_global.spice"

test kit_match-garbled "a coefficient that is no number is refused" -body {
    set folder [file join $tmp garbled_pdk sky130A libs.tech combined continuous]
    file mkdir $folder
    set fh [open [file join $folder models_global.spice] w]
    puts $fh ".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = three"
    puts $fh "+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02\n+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02"
    close $fh
    kit_match::coefficients sky130 [file join $tmp garbled_pdk]
} -returnCodes error -match glob -result "no value for sw_mm_vth0_sky130_fd_pr__nfet_01v8 in *"

test kit_match-tool-nokit "the hand tool stops on an unknown kit" -body {
    hand -netlist $schematic -op $op -kit nokit
} -returnCodes error -match glob -result "*unknown kit 'nokit'*"

test kit_match-width "the width factor at 7 um and at 2 um" -body {
    list [kit_match::width_factor sky130 pfet 7] [kit_match::width_factor sky130 nfet 2]
} -result {1.0 1.0875}

# The kit's pfet_01v8 model adds its mismatch term to delvto without the width factor, which
# scales only the global term. Its nfet_01v8 model scales the whole of swx_vth by a length,
# a width and an area factor. kit_match applies the width factor alone to both types.
test kit_match-pfet-mismatch-unscaled "a pfet's mismatch term takes no width factor, as in the kit's model" -body {
    kit_match::width_factor sky130 pfet 2
} -result 1.0

test kit_match-nfet-mismatch-factors "an nfet's mismatch term at 2/20 um takes the length, width and area factors" -body {
    format %.4f [kit_match::width_factor sky130 nfet 2]
} -result [format %.4f [expr {(0.992 + 0.008 * 8 / 20.0) * (0.965 + 0.035 * 7 / 2.0) * (0.999 + 0.001 * 56 / 40.0)}]]

#--- Benches -------------------------------------------------------------------

# Each bench's bias sizes equal the sizing record's.
test amp_offset-bench-sizes "the three amplifier benches carry the record's bias sizes" -body {
    set fh [open [file join $root blocks bgr netlist bgr.sky130.sizing]]; set record [read $fh]; close $fh
    set wrong {}
    foreach bench {amp_offset amp_gain amp_op} {
        set fh [open [file join $root blocks bgr tb $bench.spice]]; set deck [read $fh]; close $fh
        foreach name {multiplier_current_ua bias_w_um bias_l_um} {
            if {![regexp -line "^set $name\\s+(\\S+)" $record -> expected] ||
                ![regexp -line "^\\.param $name\\s*=\\s*(\\S+)" $deck -> value] || $value != $expected} {
                lappend wrong $bench.$name
            }
        }
    }
    set wrong
} -result {}

cleanupTests
