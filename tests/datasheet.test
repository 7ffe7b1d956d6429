#-----------------------------------------------------------------------------
# datasheet.test  Datasheet yaml, tclsh path and document writer
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
package require yaml
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases  [file join $root tests cases datasheet]
set tmp    [file join $root build test datasheet]
set limits [file join $root signoff bgr_sky130.limits.toml]
file delete -force $tmp
file mkdir $tmp
source [file join $root tools limits_table.tcl]
proc fail {msg} { error $msg }

proc run {args} { exec tclsh {*}$args 2>@1 }

# PATH without any folder that holds cace
proc path_without_cace {} {
    set folders {}
    foreach folder [split $::env(PATH) :] {
        if {![file executable [file join $folder cace]]} { lappend folders $folder }
    }
    return [join $folders :]
}

#--- Datasheet yaml --------------------------------------------------------------

test datasheet-yaml-current "the committed CACE datasheet equals the one written from the locked table" -body {
    run tools/cace_yaml.tcl $limits blocks/bgr/tb [file join $tmp bgr_sky130.yaml]
    set fh [open [file join $tmp bgr_sky130.yaml]]; set built [read $fh]; close $fh
    set fh [open blocks/bgr/cace/bgr_sky130.yaml]; set committed [read $fh]; close $fh
    expr {$built eq $committed}
} -result 1

# Each bound in the yaml is the locked row's, read here from the table itself.
test datasheet-yaml-limits "every limit of the CACE datasheet is the locked row's" -body {
    set sheet [::yaml::yaml2dict -file blocks/bgr/cace/bgr_sky130.yaml]
    set wrong {}
    set count 0
    foreach row [dict get [read_table $limits] spec] {
        regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure
        if {![dict exists $sheet parameters $bench]} continue
        if {[dict exists $row statistic]} { set figure ${figure}_sigma_ratio }
        foreach {bound key} {min minimum max maximum} {
            if {![dict exists $row $bound]} continue
            incr count
            set value [dict get $sheet parameters $bench spec $figure $key value]
            if {$value != [dict get $row $bound]} { lappend wrong "[dict get $row name] $bound $value" }
        }
    }
    list $count $wrong
} -result {12 {}}

test datasheet-yaml-nokit "a limits table of a kit the project does not know is refused" -body {
    set fh [open $limits]; set text [read $fh]; close $fh
    set copy [file join $tmp nokit.limits.toml]
    set fh [open $copy w]; puts $fh [string map {{kit = "sky130"} {kit = "nokit"}} $text]; close $fh
    run tools/cace_yaml.tcl $copy blocks/bgr/tb [file join $tmp nokit.yaml]
} -returnCodes error -match glob -result "*unknown kit 'nokit'*"

test datasheet-yaml-point "a short-form point that is no corner of the table is refused" -body {
    run tools/cace_yaml.tcl -points {tt_27 tt_99} $limits blocks/bgr/tb [file join $tmp point.yaml]
} -returnCodes error -match glob -result "*no corner tt_99*"

test datasheet-yaml-short "the short form runs each bench at tt_27, ss_m40 and ff_125, tempco at 27 C, mismatch at tt_27" -body {
    run tools/cace_yaml.tcl -points {tt_27 ss_m40 ff_125} $limits blocks/bgr/tb [file join $tmp short.yaml]
    set sheet [::yaml::yaml2dict -file [file join $tmp short.yaml]]
    set names [dict keys [dict get $sheet parameters]]
    list [llength $names] [lsearch -all -inline $names tempco_*] [lsearch -all -inline $names mc_*] \
        [dict get $sheet parameters mc_tt_27 conditions corner enumerate] \
        [dict get $sheet parameters mc_tt_27 conditions iterations maximum] \
        [dict get $sheet parameters supply_ss_m40 conditions corner enumerate] \
        [dict get $sheet parameters supply_ff_125 conditions temperature enumerate]
} -result {28 {tempco_tt_27 tempco_ss_27 tempco_ff_27} mc_tt_27 tt_mm 40 ss_high 125}

#--- tclsh path ----------------------------------------------------------------

test datasheet-path-named "with cace hidden from PATH the tclsh path runs and is named" -body {
    set saved $::env(PATH)
    set ::env(PATH) [path_without_cace]
    set rc [catch {run tools/datasheet.tcl -benches supply -points tt_27 -path auto -work [file join $tmp hidden]} output]
    set ::env(PATH) $saved
    set fh [open [file join $tmp hidden path.txt]]; set text [read $fh]; close $fh
    list $rc [regexp {datasheet: path tclsh \(cace is not on PATH\)} $output] [regexp -line {^path tclsh$} $text]
} -result {0 1 1}

test datasheet-path-divider "the tclsh path renders a template at each condition set and reads its figures" -body {
    run tools/datasheet.tcl -sheet [file join $cases rc.yaml] -templates $cases -path tclsh -work [file join $tmp rc]
    set fh [open [file join $tmp rc results.tsv]]; set lines [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    lmap line $lines { lrange [split $line \t] 5 6 }
} -result {{vout 0.9} {iin_ua 900} {vout 0.6} {iin_ua 600}}

test datasheet-path-garbled "a garbled datasheet yaml fails" -body {
    run tools/datasheet.tcl -sheet [file join $cases garbled.yaml] -templates $cases -path tclsh -work [file join $tmp garbled]
} -returnCodes error -match glob -result "*cannot read the datasheet yaml*"

test datasheet-path-no-figure "a bench that prints no figure fails" -body {
    run tools/datasheet.tcl -sheet [file join $cases no_figure.yaml] -templates $cases -path tclsh -work [file join $tmp no_figure]
} -returnCodes error -match glob -result "*printed no figure*"

test datasheet-path-short-line "a bench that writes fewer figures than its variables fails" -body {
    run tools/datasheet.tcl -sheet [file join $cases short_line.yaml] -templates $cases -path tclsh -work [file join $tmp short_line]
} -returnCodes error -match glob -result "*holds 1 figures for 2 variables*"

test datasheet-path-cace-missing "asking for the CACE path with cace hidden from PATH fails" -body {
    set saved $::env(PATH)
    set ::env(PATH) [path_without_cace]
    set rc [catch {run tools/datasheet.tcl -benches supply -points tt_27 -path cace -work [file join $tmp no_cace]} output]
    set ::env(PATH) $saved
    list $rc [string match "*cace is not on PATH*" $output]
} -result {1 1}

test datasheet-path-unknown "an unknown path is refused" -body {
    run tools/datasheet.tcl -path spectre -work [file join $tmp unknown]
} -returnCodes error -match glob -result "*-path takes auto, cace or tclsh*"

# The stand-in cace leaves CACE's run folders, so the CACE path's reading is held to them.
proc with_fake_cace {settings body} {
    set saved [array get ::env]
    set ::env(PATH) [file join $::cases fake_cace]:[path_without_cace]
    foreach {name value} $settings { set ::env($name) $value }
    set rc [catch {uplevel 1 $body} result]
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} { unset ::env($name) }
    }
    foreach {name value} $saved { set ::env($name) $value }
    return -code $rc $result
}

test datasheet-cace-read "the CACE path reads the figures from CACE's run folders" -body {
    with_fake_cace {FAKE_CACE_LOG ""} {
        run tools/datasheet.tcl -sheet [file join $cases rc.yaml] -templates $cases -path cace -work [file join $tmp fake]
    }
    set fh [open [file join $tmp fake results.tsv]]; set lines [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    lmap line $lines { lrange [split $line \t] 5 6 }
} -result {{vout 0.9} {iin_ua 900} {vout 0.9} {iin_ua 900}}

test datasheet-cace-log-error "an ngspice error in a CACE run's log fails, though CACE read a figure" -body {
    with_fake_cace {FAKE_CACE_LOG "Error: no such vector vref"} {
        run tools/datasheet.tcl -sheet [file join $cases rc.yaml] -templates $cases -path cace -work [file join $tmp fake_error]
    }
} -returnCodes error -match glob -result "*cace path: ngspice failed in*no such vector*"

test datasheet-cace-lost-run "a CACE run folder that is missing fails, though every other run gave its figures" -body {
    with_fake_cace {FAKE_CACE_RUNS 1} {
        run tools/datasheet.tcl -sheet [file join $cases rc.yaml] -templates $cases -path cace -work [file join $tmp fake_lost]
    }
} -returnCodes error -match glob -result "*rc_tt_27 left 1 runs*not 2*"

test datasheet-cace-fallback "where cace fails, auto takes the tclsh path and names the reason" -body {
    with_fake_cace {FAKE_CACE_EXIT 1} {
        run tools/datasheet.tcl -sheet [file join $cases rc.yaml] -templates $cases -path auto -work [file join $tmp fake_exit]
    }
} -match glob -result "*datasheet: path tclsh (cace exited with 1 (stand-in stopped))*"

#--- Rendering -----------------------------------------------------------------

test datasheet-render-seed "a CACE expression takes the sample's seed, as CACE renders it" -body {
    set values [list vdd 1.8 temperature 27 corner tt_mm root $root DUT_path x.spice simpath $tmp filename mc N 0 seed 0 iterations 7]
    run tools/render_bench.tcl -values $values blocks/bgr/tb/mc.sch sky130 [file join $tmp mc.spice]
    set fh [open [file join $tmp mc.spice]]; set text [read $fh]; close $fh
    list [regexp -line {^\.option seed=7$} $text] [regexp -line {^\.lib \S+/build/sky130/models/corners\.lib\.spice tt_mm$} $text] \
        [regexp {CACE[\{\[]} [lrange [split $text \n] 1 end]]
} -result {1 1 0}

test datasheet-render-missing "a template variable with no value fails" -body {
    run tools/render_bench.tcl -values {vdd 1.8} blocks/bgr/tb/supply.sch sky130 [file join $tmp missing.spice]
} -returnCodes error -match glob -result "*-values gives it none*"

test datasheet-render-expression "an expression that is not arithmetic is refused" -body {
    set fh [open [file join $cases rc.sch]]; set text [read $fh]; close $fh
    set template [file join $tmp rc.sch]
    set fh [open $template w]; puts $fh [string map {{CACE\{vdd\}} {CACE[exit]}} $text]; close $fh
    run tools/render_bench.tcl -values {vdd 1.8 simpath x filename rc N 0} $template sky130 [file join $tmp expression.spice]
} -returnCodes error -match glob -result "*cannot evaluate CACE\\\[exit\\\]*"

test datasheet-bench-cace-spice "a CACE run of a plain deck is refused" -body {
    run tools/bench.tcl -cace {N 0} -variables vref blocks/bgr/tb/decks/supply.spice
} -returnCodes error -match glob -result "*-cace renders a template*"

test datasheet-bench-cace-corner "a CACE run refuses a corner option that its values would override" -body {
    run tools/bench.tcl -cace {N 0 corner tt} -variables vref -corner ss blocks/bgr/tb/supply.sch
} -returnCodes error -match glob -result "*-cace takes -corner from its values*"

test datasheet-bench-cace-variables "a CACE run with no variables is refused" -body {
    run tools/bench.tcl -cace {N 0} blocks/bgr/tb/supply.sch
} -returnCodes error -match glob -result "*-cace needs -variables*"

#--- Document writer -----------------------------------------------------------

# A work folder as tools/datasheet.tcl leaves it, from a list of PARAMETER FIGURE VALUE.
proc work {name figures args} {
    set folder [file join $::tmp doc_$name]
    file delete -force $folder
    file mkdir [file join $folder plots]
    foreach plot {vref_temperature loop_gain_phase psrr_frequency startup startup_fast startup_slow vref_mismatch} {
        close [open [file join $folder plots $plot.png] w]
    }
    set fh [open [file join $folder path.txt] w]
    puts $fh "path tclsh\nreason asked for with -path tclsh\nversion \nparameters x\nseconds 1\njobs 2"
    close $fh
    set fh [open [file join $folder results.tsv] w]
    puts $fh [join {parameter run sample corner temperature figure value} \t]
    set sample 0
    foreach {parameter figure value} $figures {
        puts $fh [join [list $parameter run_0 [incr sample] tt 27 $figure $value] \t]
    }
    close $fh
    file copy [file join $::cases doc.yaml] [file join $folder datasheet.yaml]
    set fh [open [file join $folder second.txt] w]
    puts $fh "tt_27 supply.idd_ua = 1.5\ntt_27 tempco.tc_ppm = 50.0\nss_27 tempco.tc_ppm = 60.0"
    close $fh
    dict for {file text} $args {
        set fh [open [file join $folder $file] w]; puts $fh $text; close $fh
    }
    set out [file join $folder datasheet.md]
    run tools/datasheet_doc.tcl -work $folder -second [file join $folder second.txt] -plots [file join $folder plots] \
        -stamp "test" -command "test" $out
    set fh [open $out]; set text [read $fh]; close $fh
    return $text
}

proc row {text name} {
    foreach line [split $text \n] {
        if {[string match "| $name |*" $line]} { return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}] }
    }
    return "no row $name"
}

test datasheet-doc-worst-first "the worst of two points is found when it comes first" -body {
    lrange [row [work worst_first {supply_ss_m40 idd_ua 2.8 supply_tt_27 idd_ua 2.5}] supply_current] 2 6
} -result {ss_m40 {2.800 uA} {3.0 uA max} 6.7% met}

test datasheet-doc-worst-last "the worst of two points is found when it comes last" -body {
    lrange [row [work worst_last {supply_ss_m40 idd_ua 2.5 supply_tt_27 idd_ua 2.8}] supply_current] 2 6
} -result {tt_27 {2.800 uA} {3.0 uA max} 6.7% met}

test datasheet-doc-past-max "a value just past a maximum is missed" -body {
    lindex [row [work past_max {supply_tt_27 idd_ua 3.0001}] supply_current] 6
} -result missed

test datasheet-doc-at-max "a value at a maximum is met" -body {
    lindex [row [work at_max {supply_tt_27 idd_ua 3.0}] supply_current] 6
} -result met

test datasheet-doc-past-min "a value just past a minimum is missed" -body {
    lrange [row [work past_min {psrr_tt_27 psrr_1k_db 39.99}] psrr_1k] 4 6
} -result {{40 dB min} -0.0% missed}

# 20 samples at 0.60 V and 20 at 0.62 V, as many as the row takes
proc halves {count} {
    set figures {}
    for {set i 0} {$i < $count} {incr i} { lappend figures mc_tt_27 vref [expr {$i % 2 ? 0.62 : 0.60}] }
    return $figures
}

test datasheet-doc-sigma "sigma over mean of 40 samples matches the hand value" -body {
    # mean 0.61 V, sample sigma 0.01 * sqrt(40 / 39) = 10.13 mV, 1.66% of the mean
    lrange [row [work sigma [halves 40]] {0.6100 V}] 1 3
} -result {{10.13 mV} 1.66% {0.6000 V}}

test datasheet-doc-samples "a mismatch figure with one sample fewer than the row takes fails" -body {
    work samples [halves 39]
} -returnCodes error -match glob -result "*has 39 samples, and row vref_sigma takes 40*"

test datasheet-doc-missing-figure "a row whose bench the sheet runs, with no figure in the results, fails" -body {
    set fh [open [file join $cases doc.yaml]]; set sheet [read $fh]; close $fh
    append sheet "parameters:\n  supply_tt_27:\n    tool:\n      ngspice:\n        template: supply.sch\n"
    work missing_figure {supply_tt_27 vref 0.6} datasheet.yaml $sheet
} -returnCodes error -match glob -result "*results.tsv holds no supply.idd_ua*"

test datasheet-doc-empty-second "an empty result file of the second simulation fails" -body {
    work empty_second {supply_tt_27 idd_ua 2.5} second.txt ""
} -returnCodes error -match glob -result "*holds no result*"

test datasheet-doc-garbled "a garbled results line fails" -body {
    work garbled {supply_tt_27 idd_ua 2.5} results.tsv "parameter\trun\tsample\tcorner\ttemperature\tfigure\tvalue\nsupply_tt_27 idd_ua"
} -returnCodes error -match glob -result "*cannot read*"

test datasheet-doc-no-number "a figure that is no number fails" -body {
    work no_number {supply_tt_27 idd_ua nan}
} -returnCodes error -match glob -result "*is no number*"

test datasheet-doc-missing-path "a run with no path.txt fails" -body {
    set folder [file join $tmp doc_missing_path]
    file delete -force $folder
    file mkdir $folder
    run tools/datasheet_doc.tcl -work $folder -second x -plots x -stamp test -command test [file join $folder out.md]
} -returnCodes error -match glob -result "*cannot read*path.txt*"

test datasheet-doc-failed-second "a failed run of the second simulation fails" -body {
    work failed_second {supply_tt_27 idd_ua 2.5} second.txt "tt_27 supply: failed: ngspice stopped"
} -returnCodes error -match glob -result "*cannot read 'tt_27 supply: failed*"

# the sentence of section 4 that gives the second simulation's worst tempco
proc second_tempco {text} {
    if {![regexp {tempco is at most (\S+) ppm/C at\s+(\w+), a margin of (\S+) against} $text -> value corner margin]} {
        return "no sentence"
    }
    return [list $value $corner $margin]
}

test datasheet-doc-second-worst-first "the second simulation's worst tempco is found when it comes first" -body {
    second_tempco [work second_first {supply_tt_27 idd_ua 2.5} second.txt "ss_27 tempco.tc_ppm = 75.01\ntt_27 tempco.tc_ppm = 60.0"]
} -result {75.01 ss_27 -0.0%}

test datasheet-doc-second-worst-last "the second simulation's worst tempco is found when it comes last" -body {
    second_tempco [work second_last {supply_tt_27 idd_ua 2.5} second.txt "tt_27 tempco.tc_ppm = 60.0\nss_27 tempco.tc_ppm = 72.47"]
} -result {72.47 ss_27 3.4%}

test datasheet-doc-second-no-tempco "a second simulation with no tempco fails" -body {
    work second_no_tempco {supply_tt_27 idd_ua 2.5} second.txt "tt_27 supply.idd_ua = 1.5"
} -returnCodes error -match glob -result "*holds no tempco.tc_ppm*"

test datasheet-doc-quoted-row "a limits table without the PSRR row that section 3 quotes fails" -body {
    set folder [file join $tmp doc_quoted_row]
    work quoted_row {supply_tt_27 idd_ua 2.5}
    set fh [open [file join $root signoff bgr_sky130.limits.toml]]; set limits [read $fh]; close $fh
    set cut [regsub {\[\[spec\]\]\nname = "psrr_1k"\n[^\[]*} $limits ""]
    if {$cut eq $limits} { error "the psrr_1k row was not found to cut" }
    set fh [open [file join $folder limits.toml] w]; puts -nonewline $fh $cut; close $fh
    run tools/datasheet_doc.tcl -work $folder -second [file join $folder second.txt] -plots [file join $folder plots] \
        -stamp test -command test -limits [file join $folder limits.toml] [file join $folder out.md]
} -returnCodes error -match glob -result "*has no row on psrr.psrr_1k_db*"

test datasheet-doc-one-sample "a mismatch figure of one sample fails" -body {
    work one_sample {mc_tt_27 vref 0.60}
} -returnCodes error -match glob -result "*has 1 samples, and row vref_sigma takes 40*"

#--- Plots and the mismatch script -----------------------------------------------

set python [file join $root build venv bin python]

test datasheet-plots-missing "the plots of a folder that does not exist fail" -body {
    exec $python tools/datasheet_plots.py [file join $tmp no_such_runs] [file join $tmp plots] test 2>@1
} -returnCodes error -match glob -result "*no folder*"

test datasheet-plots-garbled "a curve file with a garbled line fails" -body {
    set folder [file join $tmp garbled_runs tempco_tt_27 run_0]
    file mkdir $folder
    set fh [open [file join $folder tempco_curve_0.txt] w]
    puts $fh "Index   temp_c          vref_v          iptat_a\n0\t-40\t0.60\t1e-7\n1\t-35\tabc\t1e-7"
    close $fh
    exec $python tools/datasheet_plots.py [file join $tmp garbled_runs] [file join $tmp plots] test 2>@1
} -returnCodes error -match glob -result "*is no number*"

test datasheet-sigma-script "CACE's sigma over mean of three samples matches the hand value" -body {
    exec $python -c {import sys; sys.path.insert(0, "blocks/bgr/cace"); import sigma_ratio; \
        print(round(sigma_ratio.postprocess({"vref": [0.60, 0.61, 0.62]}, {})["vref_sigma_ratio"][0], 6))}
} -result 0.016393

test datasheet-sigma-script-one "CACE's sigma over mean of one sample fails" -body {
    exec $python -c {import sys; sys.path.insert(0, "blocks/bgr/cace"); import sigma_ratio; \
        sigma_ratio.postprocess({"vref": [0.60]}, {})} 2>@1
} -returnCodes error -match glob -result "*sigma needs two or more*"

cleanupTests
