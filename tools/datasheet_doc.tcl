#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# datasheet_doc.tcl  Writes the band-gap datasheet from a bench run
#-----------------------------------------------------------------------------

proc fail {msg} { puts stderr "datasheet_doc.tcl: $msg"; exit 1 }

set root   [file normalize [file join [file dirname [info script]] ..]]
set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
source [file join $root tools limits_table.tcl]
package require yaml

#--- Arguments ---------------------------------------------------------------

set usage "usage: tclsh tools/datasheet_doc.tcl -work FOLDER -second FILE -plots FOLDER -stamp TEXT -command TEXT ?-limits TABLE? OUT.md"
set options [dict create -work "" -second "" -plots "" -stamp "" -command "" \
    -limits [file join $root signoff bgr_sky130.limits.toml]]
set args $argv
while {[llength $args] > 1} {
    set args [lassign $args key value]
    if {![dict exists $options $key]} { fail "unknown option '$key' ($usage)" }
    dict set options $key $value
}
if {[llength $args] != 1} { fail $usage }
set out [lindex $args 0]
dict with options {}
foreach key {-work -second -plots -stamp -command} {
    if {[dict get $options $key] eq ""} { fail "$key is missing ($usage)" }
}

#--- Inputs ------------------------------------------------------------------

set table [read_table ${-limits}]

proc read_lines {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    return [lsearch -all -inline -not [split [string trim $text] \n] ""]
}

# path of the run
set run [dict create]
foreach line [read_lines [file join ${-work} path.txt]] {
    if {![regexp {^(\w+) ?(.*)$} $line -> key value]} { fail "path.txt: cannot read '$line'" }
    dict set run $key $value
}
foreach key {path reason version seconds jobs} {
    if {![dict exists $run $key]} { fail "path.txt has no $key" }
}

# figures: parameter -> names in order, and values: {parameter figure} -> every value
set figures [dict create]
set values_of [dict create]
set lines [read_lines [file join ${-work} results.tsv]]
if {[lindex $lines 0] ne [join {parameter run sample corner temperature figure value} \t]} {
    fail "results.tsv has no header line"
}
foreach line [lrange $lines 1 end] {
    set fields [split $line \t]
    if {[llength $fields] != 7} { fail "results.tsv: cannot read '$line'" }
    lassign $fields parameter -> sample corner temperature figure value
    if {![regexp $number $value]} { fail "results.tsv: $parameter $figure = $value is no number" }
    if {![dict exists $figures $parameter] || $figure ni [dict get $figures $parameter]} { dict lappend figures $parameter $figure }
    dict lappend values_of [list $parameter $figure] $value
}
if {![dict size $figures]} { fail "results.tsv holds no figure" }

set sheet [::yaml::yaml2dict -file [file join ${-work} datasheet.yaml]]

# benches that the sheet runs, whose rows must each have a figure
set sheet_benches {}
if {[dict exists $sheet parameters]} {
    dict for {name parameter} [dict get $sheet parameters] {
        lappend sheet_benches [file rootname [dict get $parameter tool ngspice template]]
    }
}

# second simulation: corner -> figure -> value
set second [dict create]
set lines [read_lines ${-second}]
if {![llength $lines]} { fail "${-second} holds no result" }
foreach line $lines {
    if {[regexp {^(\S+) (\w+\.\w+) = (\S+)$} $line -> corner figure value] && [regexp $number $value]} {
        dict set second $corner $figure $value
    } else {
        fail "${-second}: cannot read '$line'"
    }
}

# worst tempco of the second simulation
set second_worst {}
dict for {corner entries} $second {
    if {![dict exists $entries tempco.tc_ppm]} continue
    set value [dict get $entries tempco.tc_ppm]
    if {$second_worst eq "" || $value > [lindex $second_worst 0]} { set second_worst [list $value $corner] }
}
if {$second_worst eq ""} { fail "${-second} holds no tempco.tc_ppm" }

# rows that the text names, with the bound it quotes
set quoted {tempco.tc_ppm max tempco.iptat_ratio "" startup.settle_us max psrr.psrr_1k_db min}
set quoted_rows [dict create]
foreach row [dict get $table spec] {
    if {[dict exists $quoted [dict get $row figure]]} { dict set quoted_rows [dict get $row figure] $row }
}
dict for {figure bound} $quoted {
    if {![dict exists $quoted_rows $figure]} { fail "${-limits} has no row on $figure" }
    if {$bound ne "" && ![dict exists $quoted_rows $figure $bound]} { fail "${-limits}: the row on $figure has no $bound" }
}
set settle_row [dict get $quoted_rows startup.settle_us]
set psrr_row   [dict get $quoted_rows psrr.psrr_1k_db]

#--- Helpers -----------------------------------------------------------------

# parameter names are BENCH_POINT
proc split_parameter {parameter} {
    global figures
    if {![regexp {^(\w+?)_((?:tt|ss|ff|sf)_m?\d+)$} $parameter -> bench point]} { fail "cannot read parameter $parameter" }
    return [list $bench $point]
}

proc value_at {bench point figure} {
    global values_of
    set key [list ${bench}_$point $figure]
    if {![dict exists $values_of $key]} { return "" }
    set values [dict get $values_of $key]
    if {[llength $values] != 1} { fail "$parameter $figure has [llength $values] values, not one" }
    return [lindex $values 0]
}

proc show {value} {
    if {$value eq ""} { return "not run" }
    if {$value == 0} { return 0 }
    set digits [expr {abs($value) >= 1000 ? 0 : (abs($value) >= 100 ? 1 : (abs($value) >= 10 ? 2 : (abs($value) >= 1 ? 3 : 4)))}]
    return [format "%.${digits}f" $value]
}

proc share {numerator denominator} { return [format "%.1f%%" [expr {100.0 * $numerator / $denominator}]] }

proc points_of {bench} {
    global figures
    set points {}
    foreach parameter [dict keys $figures] {
        lassign [split_parameter $parameter] name point
        if {$name eq $bench} { lappend points $point }
    }
    return $points
}

set units {idd_ua uA vref V iptat_ua uA tc_ppm ppm/C iptat_ratio "" vref_min V vref_max V psrr_1k_db dB
    psrr_dc_db dB psrr_100k_db dB pm_deg deg ugf_hz Hz dc_gain_db dB settle_us us vref_final V t_out_us us
    reg_mv_per_v mV/V peak_mv mV recovery_us us peak_up_mv mV peak_down_mv mV recovery_up_us us recovery_down_us us}

#--- Document ----------------------------------------------------------------

set doc {}
proc say {args} { global doc; lappend doc {*}$args }

set path [dict get $run path]
set how [expr {$path eq "cace" ? "the CACE path ([dict get $run version])" : "the tclsh path (tools/bench.tcl), because [dict get $run reason]"}]
set stamp "`${-command}` (${-stamp})"

say "<!-- generated by make datasheet (tools/datasheet.tcl, tools/datasheet_doc.tcl, tools/datasheet_plots.py); do not edit -->"
say "# bgr: band-gap reference on SKY130, datasheet" ""
say "## 1 Path and run" ""
say "The figures below are from $stamp, on the schematic, by $how."
say "The benches ran at the three points of the short form and, for mismatch, at 40 fixed seeds at tt_27."
say "The benches took [dict get $run seconds] s with [dict get $run jobs] runs at a time." ""
say "The table below names the path that ran and the reason."
say "" "| item | value |" "|---|---|"
say "| path | $path |"
say "| reason | [dict get $run reason] |"
say "| CACE datasheet | blocks/bgr/cace/bgr_sky130.yaml (the short form is written from the same limits table) |"
say "| netlist | bgr.sch netlisted by [expr {$path eq "cace" ? "CACE" : "tools/render_bench.tcl"}] with the project's xschemrc, and the loop view bgr_loop from make build |"
say "| models | build/sky130/models/corners.lib.spice, written by tools/corner_lib.tcl from the kit's combined models |"
say ""

say "## 2 Design" ""
say "The band-gap is a sub-1 V current-mode (Banba) reference. A PMOS mirror feeds two diode branches and the"
say "resistors that sum a PTAT and a CTAT current, and the amplifier holds the two diode nodes equal."
say "The output VREF is the drop of the summed current on R3, and IPTAT is a PTAT current for the bias distributor." ""
say "The pins are listed below."
say "" "| pin | type | direction | description |" "|---|---|---|---|"
dict for {pin info} [dict get $sheet pins] {
    say "| $pin | [dict get $info type] | [dict get $info direction] | [dict get $info description] |"
}
say ""
say "The benches leave VREF unloaded, so the rows hold with VREF driving only the gate of a nearby buffer."
say "The start-up comparator senses VREF, so load capacitance on VREF delays the comparator's release and"
say "lengthens the kick, beyond the time constant of R3 (2.014 Mohm in the sizing record) with the load. The table below gives settle_us"
say "on the 10 us ramp at ss_m40 against the load, from `tools/bench.tcl` on the startup deck with a capacitor from"
say "VREF to ground (2026-12-21, commit 0956015)."
say "" "| load on VREF | startup.settle_us | limit |" "|---|---|---|"
foreach {load_pf settle_us} {0 114.2 2 115.5 5 100.0 10 143.8 15 175.4 20 201.2 30 87.5 40 302.1 50 143.4 70 310.8 100 310.3} {
    say "| $load_pf pF | $settle_us us | [dict get $settle_row max] us max |"
}
say ""
say "The settling time does not grow steadily with the load, because the load also moves the point at which the"
say "kick ends. With 50 pF the same run gives 294.3 us at tt_27, 283.3 us at sf_m40 and 266.6 us at ff_m40. A load"
say "of tens of picofarads fails the [dict get $settle_row name] row, so VREF must be buffered before it is decoupled or taken to"
say "several blocks." ""

say "## 3 Conditions" ""
say "Each point below is a corner of the locked table. The passives go to their own extremes with the slow and"
say "fast transistors. The tempco bench sweeps -40 to 125 C itself, so it runs once at 27 C for each process."
say "" "| point | process | resistors and capacitors | temperature | VDD |" "|---|---|---|---|---|"
set corner_entries [dict get $table corner]
set points [lsort -unique [concat {*}[lmap bench {supply psrr loop startup} {points_of $bench}]]]
set ordered {}
foreach entry $corner_entries {
    set name [dict get $entry name]
    if {$name in $points} { lappend ordered $name }
    set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typical"}]
    if {$name in $points} {
        say "| $name | [dict get $entry process] | $passives | [dict get $entry temp] C | [dict get $entry vdd] V |"
    }
}
set points $ordered
say ""
say "Every row is specified at VDD = 1.8 V. Line regulation is the only row measured over a supply range, 10%"
say "either way (1.62 to 1.98 V), and the line-step goal steps VDD by the same 10%. At 1.62 V the amplifier's tail"
say "leaves saturation at sf -40 C (VSD 0.057 V against VDSAT 0.069 V, from the op bench), and the PSRR at 1 kHz"
say "there falls to 33.52 dB, against [dict get $psrr_row min] dB. The other eleven corners give 42.07 dB or more at 1.62 V, and all"
say "twelve give 42.26 dB or more at 1.98 V. These figures are from `tools/bench.tcl` on the op and psrr decks at"
say "-vdd 1.62 and 1.98, on the schematic (2026-12-21, commit 0956015)." ""

#--- Characteristics -------------------------------------------------------------

say "## 4 Electrical characteristics" ""
say "Each row of the locked table that a bench of the short form measures is listed below, with its worst value"
say "over the points. Margin is the distance to the limit as a share of the limit. Stretch rows are goals."
set tempco_row [dict get $quoted_rows tempco.tc_ppm]
set iptat_row  [dict get $quoted_rows tempco.iptat_ratio]
lassign $second_worst second_value second_corner
set tempco_limit [dict get $tempco_row max]
say "The rows [dict get $tempco_row name] and [dict get $iptat_row name] are on the combined models, which give the resistors no"
say "temperature coefficient. On the kit's resistor-TC models (section 7), [dict get $tempco_row name] is at most [show $second_value] ppm/C at"
say "$second_corner, a margin of [share [expr {$tempco_limit - $second_value}] $tempco_limit] against $tempco_limit ppm/C."
say "" "| row | figure | worst point | value | limit | margin | result |" "|---|---|---|---|---|---|---|"
set mismatch_rows {}
foreach row [dict get $table spec] {
    if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} continue
    if {[dict exists $row statistic]} { lappend mismatch_rows $row; continue }
    set found {}
    foreach point [points_of $bench] {
        set value [value_at $bench $point $figure]
        if {$value ne ""} { lappend found $point $value }
    }
    if {![llength $found]} {
        if {$bench in $sheet_benches} { fail "the sheet runs $bench, and results.tsv holds no $bench.$figure" }
        continue
    }
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]

    # the least margin over every bound and point
    set worst ""
    foreach {point value} $found {
        foreach {bound sign} {min 1 max -1} {
            if {![dict exists $row $bound]} continue
            set limit [dict get $row $bound]
            set margin [expr {$sign * ($value - $limit) / abs($limit)}]
            if {$worst eq "" || $margin < [lindex $worst 0]} { set worst [list $margin $point $value $bound $limit] }
        }
    }
    lassign $worst margin point value bound limit
    set result [expr {$margin >= 0 ? "met" : "missed"}]
    if {$stretch} { append result " (stretch)" }
    set text [expr {$bound eq "min" ? "$limit$unit min" : "$limit$unit max"}]
    say "| [dict get $row name] | $bench.$figure | $point | [show $value]$unit | $text | [format %.1f%% [expr {100 * $margin}]] | $result |"
}
say ""

say "## 5 Figures at each point" ""
say "Every figure that the benches write is listed below at each point of the short form."
say "" "| figure | unit | [join $points { | }] |" "|---|---|[string repeat ---| [llength $points]]"
foreach bench {supply tempco psrr loop startup startup_fast startup_slow line line_step} {
    set bench_points [points_of $bench]
    if {![llength $bench_points]} continue
    set names [dict get $figures ${bench}_[lindex $bench_points 0]]
    foreach figure $names {
        set cells {}
        foreach point $points {
            set value [value_at $bench $point $figure]
            if {$value eq "" && $bench eq "tempco"} {
                # tempco runs at 27 C of the point's process
                set value [value_at $bench [regsub {_m?\d+$} $point _27] $figure]
            }
            lappend cells [show $value]
        }
        say "| $bench.$figure | [expr {[dict exists $units $figure] ? [dict get $units $figure] : ""}] | [join $cells { | }] |"
    }
}
say "" "The tempco columns of ss_m40 and ff_125 are the sweeps at ss_27 and ff_27, which cover -40 to 125 C." ""

#--- Mismatch ------------------------------------------------------------------

say "## 6 Mismatch" ""
foreach row $mismatch_rows {
    regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure
    foreach point [points_of $bench] {
        set values [dict get $values_of [list ${bench}_$point $figure]]
        set count [llength $values]
        if {$count != [dict get $row samples]} { fail "$bench at $point has $count samples, and row [dict get $row name] takes [dict get $row samples]" }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set sum 0.0
        foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
        set sigma [expr {sqrt($sum / ($count - 1))}]
        set ratio [expr {$sigma / $mean}]
        set limit [dict get $row max]
        say "The row [dict get $row name] takes sigma over mean of $bench.$figure over $count fixed seeds (seeds 1 to $count) at $point."
        say "Sigma is the sample deviation, with $count - 1 in the denominator. The figures are below."
        say "" "| mean | sigma | sigma / mean | least | greatest | limit | margin | result |" "|---|---|---|---|---|---|---|---|"
        say "| [show $mean] V | [format %.2f [expr {$sigma * 1e3}]] mV | [format %.2f%% [expr {100 * $ratio}]] |\
            [show [tcl::mathfunc::min {*}$values]] V | [show [tcl::mathfunc::max {*}$values]] V |\
            [format %.0f%% [expr {100 * $limit}]] max | [format %.1f%% [expr {100 * ($limit - $ratio) / $limit}]] |\
            [expr {$ratio <= $limit ? "met" : "missed"}] |"
        say ""
    }
}

#--- Second simulation ---------------------------------------------------------

say "## 7 Resistor-TC second simulation" ""
say "The combined models that signoff loads give the high-ohmic poly no temperature coefficient. The kit's"
say "libs.tech/ngspice models do, so supply and tempco also run on them (tools/second_sim.tcl, the project's"
say "second simulation). Its figures are below, beside the combined-model figures of the same run where the short"
say "form has the corner."
say "" "| corner | figure | combined models | resistor-TC models |" "|---|---|---|---|"
set second_corners [lmap entry $corner_entries {expr {[dict exists $second [dict get $entry name]] ? [dict get $entry name] : [continue]}}]
if {[llength $second_corners] != [dict size $second]} { fail "${-second} names a corner that the limits table does not" }
foreach corner $second_corners {
    foreach figure [lsort [dict keys [dict get $second $corner]]] {
        lassign [split $figure .] bench name
        set combined [value_at $bench $corner $name]
        if {$combined eq ""} {
            set combined "not in the short form"
        } else {
            set combined [show $combined]
        }
        say "| $corner | $figure | $combined | [show [dict get $second $corner $figure]] |"
    }
}
say ""

#--- Plots ---------------------------------------------------------------------

say "## 8 Plots" ""
say "The plots are generated by tools/datasheet_plots.py from the runs of section 1, and each names that run."
say ""
set plots {
    vref_temperature.png "VREF against temperature, from the tempco bench at each process corner."
    loop_gain_phase.png  "Loop gain and phase from the Tian probe of the loop bench (bgr_loop)."
    psrr_frequency.png   "Supply rejection at VREF against frequency, from the psrr bench."
    startup.png          "Start-up on the 10 us supply ramp (the startup bench), VREF solid and VDD dotted."
    startup_fast.png     "Start-up on the 1 us supply ramp (the startup_fast bench)."
    startup_slow.png     "Start-up on the 1 ms supply ramp (the startup_slow bench)."
    vref_mismatch.png    "VREF over the 40 mismatch seeds at tt_27, from the mc bench."
}
set number_plot 0
foreach {name caption} $plots {
    if {![file exists [file join ${-plots} $name]]} { fail "no plot ${-plots}/$name" }
    incr number_plot
    say "Figure $number_plot. $caption" "" "!\[$name\]([file tail ${-plots}]/$name)" ""
}

file mkdir [file dirname $out]
set fh [open $out w]; puts $fh [join $doc \n]; close $fh
puts "datasheet_doc: wrote $out"
