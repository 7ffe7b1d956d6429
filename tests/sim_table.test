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

set tmp [file join $root build test sim_table]
file delete -force $tmp
file mkdir $tmp

# A folder of runs as signoff sim leaves it, with each run's log copied from cases/runs.
# The logs are kept there as .txt files because the project ignores *.log.
proc runs_folder {name runs} {
    set folder [file join $::tmp $name]
    file mkdir [file join $folder spec startup_fast]
    dict for {run log} $runs {
        file mkdir [file join $folder spec startup_fast $run]
        file copy [file join $::cases runs $log.txt] [file join $folder spec startup_fast $run run.log]
    }
    return $folder
}
set good_runs {tt_m40_sample_1 tt_m40_sample_1 tt_m40_sample_2 tt_m40_sample_2 tt_m40_sample_3 tt_m40_sample_3}

#--- Table -------------------------------------------------------------------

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

#--- Worst row ---------------------------------------------------------------

test sim_table-worst-first "the greatest value first is the worst, by number rather than text" -body {
    table "startup tt_m40: settle_us=1e4\nstartup tt_27: settle_us=200" -worst settle_us startup settle_us
} -result "| corner | settle_us |\n|---|---|\n| tt_m40 | 1e4 |\n| tt_27 | 200 |\n\nworst: tt_m40 settle_us = 1e4"

test sim_table-worst-last "the greatest value last is the worst" -body {
    table "startup tt_m40: settle_us=200\nstartup tt_27: settle_us=1e4" -worst settle_us startup settle_us
} -result "| corner | settle_us |\n|---|---|\n| tt_m40 | 200 |\n| tt_27 | 1e4 |\n\nworst: tt_27 settle_us = 1e4"

test sim_table-worst-equal "of equal values the first row is kept" -body {
    table "startup tt_m40: settle_us=1.502e2\nstartup tt_27: settle_us=150.2" -worst settle_us startup settle_us
} -match glob -result "*\n\nworst: tt_m40 settle_us = 1.502e2"

test sim_table-worst-missing "the worst figure absent at one row fails" -body {
    table "startup tt_m40: settle_us=150.2, vref_final=0.6\nstartup tt_27: vref_final=0.6" \
        -worst settle_us startup settle_us vref_final
} -returnCodes error -match glob -result "*no settle_us at corner tt_27*"

test sim_table-worst-nan "a nan worst figure fails" -body {
    table "startup tt_m40: settle_us=150.2\nstartup tt_27: settle_us=nan" -worst settle_us startup settle_us
} -returnCodes error -match glob -result "*cannot read 'settle_us=nan' at tt_27*"

test sim_table-worst-garbled "a garbled worst figure fails" -body {
    table "startup tt_m40: settle_us=150.2.1\nstartup tt_27: settle_us=99.8" -worst settle_us startup settle_us
} -returnCodes error -match glob -result "*cannot read 'settle_us=150.2.1' at tt_m40*"

test sim_table-worst-not-asked "a worst figure that is not among those asked fails" -body {
    table "startup tt_m40: settle_us=150.2, vref_final=0.6" -worst settle_us startup vref_final
} -returnCodes error -match glob -result "*-worst settle_us is not among the figures asked*"

test sim_table-unknown-option "an unknown option fails" -body {
    table "startup tt_m40: settle_us=150.2" -best settle_us startup settle_us
} -returnCodes error -match glob -result "*unknown option -best*"

#--- Margin to a maximum -----------------------------------------------------

test sim_table-max-below "just inside the maximum" -body {
    table "startup tt_m40: settle_us=199.9" -worst settle_us -max 200 startup settle_us
} -match glob -result "*\n\nworst: tt_m40 settle_us = 199.9, 0.1 below the maximum 200"

test sim_table-max-above "just past the maximum" -body {
    table "startup tt_m40: settle_us=200.1" -worst settle_us -max 200 startup settle_us
} -match glob -result "*\n\nworst: tt_m40 settle_us = 200.1, 0.1 above the maximum 200"

test sim_table-max-equal "exactly at the maximum" -body {
    table "startup tt_m40: settle_us=200" -worst settle_us -max 200 startup settle_us
} -match glob -result "*\n\nworst: tt_m40 settle_us = 200, 0 below the maximum 200"

test sim_table-max-alone "a maximum without a worst figure fails" -body {
    table "startup tt_m40: settle_us=150.2" -max 200 startup settle_us
} -returnCodes error -match glob -result "*-max needs -worst*"

test sim_table-max-garbled "a maximum that is no number fails" -body {
    table "startup tt_m40: settle_us=150.2" -worst settle_us -max 2OO startup settle_us
} -returnCodes error -match glob -result "*-max takes a number*"

#--- Mismatch samples --------------------------------------------------------

test sim_table-samples "the nominal run, then each sample from its run log" -body {
    table [case_text startup_samples.txt] -runs [runs_folder samples $good_runs] -worst settle_us -max 200 \
        startup_fast settle_us vref_final t_out_us
} -result [join {
    "| corner | settle_us | vref_final | t_out_us |"
    "|---|---|---|---|"
    "| tt_m40 | 100.11 | 0.60244 | 101.11 |"
    "| tt_m40_sample_1 | 99.495 | 0.60342 | 100.49 |"
    "| tt_m40_sample_2 | 123.41 | 0.5973 | 124.41 |"
    "| tt_m40_sample_3 | 98.158 | 0.59373 | 99.158 |"
    ""
    "worst: tt_m40_sample_2 settle_us = 123.41, 76.59 below the maximum 200"} \n]

test sim_table-samples-order "samples in the order of their numbers" -body {
    table [case_text startup_samples.txt] \
        -runs [runs_folder order {tt_m40_sample_10 tt_m40_sample_3 tt_m40_sample_2 tt_m40_sample_2 tt_m40_sample_1 tt_m40_sample_1}] \
        startup_fast settle_us
} -match glob -result "*| tt_m40_sample_1 | 99.495 |\n| tt_m40_sample_2 | 123.41 |\n| tt_m40_sample_10 | 98.158 |"

test sim_table-samples-one-value "a spread of a single value" -body {
    table "startup_fast tt_m40 mismatch: settle_us=99.495" -runs [runs_folder one {tt_m40_sample_1 tt_m40_sample_1}] \
        startup_fast settle_us
} -result "| corner | settle_us |\n|---|---|\n| tt_m40_sample_1 | 99.495 |"

test sim_table-samples-no-runs "samples without -runs fail" -body {
    table [case_text startup_samples.txt] startup_fast settle_us
} -returnCodes error -match glob -result "*the samples of startup_fast at tt_m40 need -runs DIR*"

test sim_table-samples-none "a folder without sample runs fails" -body {
    table [case_text startup_samples.txt] -runs [runs_folder none {}] startup_fast settle_us
} -returnCodes error -match glob -result "*no sample run of startup_fast at tt_m40*"

test sim_table-samples-other-greatest "run logs of another run, by their greatest value, fail" -body {
    table [string map {98.158..123.41 98.158..99.495} [case_text startup_samples.txt]] \
        -runs [runs_folder other_greatest $good_runs] startup_fast settle_us
} -returnCodes error -match glob -result "*give settle_us = 98.158..123.41, and the output 98.158..99.495*"

test sim_table-samples-other-least "run logs of another run, by their least value, fail" -body {
    table [string map {98.158..123.41 98.157..123.41} [case_text startup_samples.txt]] \
        -runs [runs_folder other_least $good_runs] startup_fast settle_us
} -returnCodes error -match glob -result "*give settle_us = 98.158..123.41, and the output 98.157..123.41*"

test sim_table-samples-nan "a nan in a run log fails" -body {
    table "startup_fast nan mismatch: settle_us=99.495..123.41(sigma 16.9)" \
        -runs [runs_folder nan {nan_sample_1 nan_sample_1}] startup_fast settle_us
} -returnCodes error -match glob -result "*cannot read settle_us = nan*"

test sim_table-samples-missing "a figure absent from a run log fails" -body {
    table "startup_fast missing mismatch: settle_us=99.495..123.41(sigma 16.9)" \
        -runs [runs_folder missing {missing_sample_1 missing_sample_1}] startup_fast settle_us
} -returnCodes error -match glob -result "*settle_us printed 0 times*"

test sim_table-samples-twice "a figure printed twice in a run log fails" -body {
    table "startup_fast twice mismatch: settle_us=99.495..123.41(sigma 16.9)" \
        -runs [runs_folder twice {twice_sample_1 twice_sample_1}] startup_fast settle_us
} -returnCodes error -match glob -result "*settle_us printed 2 times*"

test sim_table-spread-garbled "a spread that is no number fails" -body {
    table "startup_fast tt_m40 mismatch: settle_us=none" -runs [runs_folder garbled $good_runs] startup_fast settle_us
} -returnCodes error -match glob -result "*cannot read 'settle_us=none' at tt_m40 mismatch*"

test sim_table-spread-missing "a figure absent from the spread fails" -body {
    table "startup_fast tt_m40 mismatch: settle_us=98.158..123.41(sigma 14.2)" \
        -runs [runs_folder absent $good_runs] startup_fast settle_us t_out_us
} -returnCodes error -match glob -result "*no t_out_us at corner tt_m40 mismatch*"

test sim_table-samples-count "the count that -samples asks for passes" -body {
    table [case_text startup_samples.txt] -runs [runs_folder count $good_runs] -samples 3 startup_fast settle_us
} -match glob -result "*| tt_m40_sample_3 | 98.158 |"

test sim_table-samples-short "a folder one sample short fails, though the spread matches" -body {
    table [case_text startup_samples.txt] -runs [runs_folder short $good_runs] -samples 4 startup_fast settle_us
} -returnCodes error -match glob -result "*holds 3 sample runs of startup_fast at tt_m40, not samples 1 to 4*"

test sim_table-samples-extra "a folder with one sample too many fails" -body {
    table [case_text startup_samples.txt] -runs [runs_folder extra $good_runs] -samples 2 startup_fast settle_us
} -returnCodes error -match glob -result "*holds 3 sample runs of startup_fast at tt_m40, not samples 1 to 2*"

test sim_table-samples-gap "samples 1, 3 and 4 in place of 1 to 3 fail" -body {
    table [case_text startup_samples.txt] \
        -runs [runs_folder gap {tt_m40_sample_1 tt_m40_sample_1 tt_m40_sample_3 tt_m40_sample_2 tt_m40_sample_4 tt_m40_sample_3}] \
        -samples 3 startup_fast settle_us
} -returnCodes error -match glob -result "*not samples 1 to 3*"

test sim_table-samples-garbled "a sample count that is no whole number fails" -body {
    table [case_text startup_samples.txt] -runs [runs_folder garbled_count $good_runs] -samples 4.0 startup_fast settle_us
} -returnCodes error -match glob -result "*-samples takes a whole number*"

test sim_table-samples-alone "a sample count without -runs fails" -body {
    table [case_text startup_samples.txt] -samples 3 startup_fast settle_us
} -returnCodes error -match glob -result "*-samples needs -runs*"

test sim_table-runs-unused "-runs without a mismatch line fails" -body {
    table "startup_fast tt_m40: settle_us=100.11" -runs [runs_folder unused $good_runs] startup_fast settle_us
} -returnCodes error -match glob -result "*-runs was given, and no mismatch line of bench startup_fast*"

#--- Hand value --------------------------------------------------------------

# Hand value: dVBE = nf k T / q ln 8 with the kit PNP's nf = 1.028, at 300.15 K: 55.29 mV. The extracted array
# adds the base current's share (ne = 1.64); within 5% it is the same figure, and a factor of 2 or a sign is not.
test sim_table-dvbe-hand "reported dVBE at tt_27 against the hand value" -body {
    set fh [open [file join $root doc reports bgr_qarray_dvbe.md]]; set text [read $fh]; close $fh
    regexp -line {^\| tt_27 \| (\S+) \|} $text -> dvbe_mv
    set hand_mv [expr {1.028 * 8.617333e-5 * 300.15 * log(8) * 1000}]
    expr {abs($dvbe_mv / $hand_mv - 1) < 0.05}
} -result 1

cleanupTests
