#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# cace_yaml.tcl  Writes a block's CACE datasheet from the locked limits
#-----------------------------------------------------------------------------

proc fail {msg} { puts stderr "cace_yaml.tcl: $msg"; exit 1 }

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools limits_table.tcl]

#--- Arguments ---------------------------------------------------------------

# The short form runs each bench at a few points, and -benches keeps some benches only.
set usage "usage: tclsh tools/cace_yaml.tcl ?-points {CORNER ...}? ?-benches {BENCH ...}? ?-work FOLDER? LIMITS.toml TEMPLATES OUT.yaml"
set options [dict create -points {} -benches {} -work ""]
set args $argv
while {[llength $args] > 3} {
    set args [lassign $args key value]
    if {![dict exists $options $key]} { fail "unknown option '$key' ($usage)" }
    if {![llength $value]} { fail "$key takes at least one name" }
    dict set options $key $value
}
if {[llength $args] != 3} { fail $usage }
lassign $args limits_path templates out
set points [dict get $options -points]
if {![file isdirectory $templates]} { fail "no template folder $templates" }

#--- Block ---------------------------------------------------------------------

# benches in datasheet order
set benches  {supply tempco mc psrr loop startup startup_fast startup_slow line line_step}
foreach bench [dict get $options -benches] {
    if {$bench ni $benches} { fail "-benches: no bench $bench (known: $benches)" }
}
if {[llength [dict get $options -benches]]} {
    set benches [lmap bench $benches {expr {$bench in [dict get $options -benches] ? $bench : [continue]}}]
}
# the bench that runs the mismatch seeds, the block and its kits
set mismatch mc
set block    bgr
set kits     {sky130 {pdk sky130A display SKY130 vdd_pin "supply, 1.8 V nominal"}}

set pins {
    VDD   {power  inout  "supply"}
    VSS   {ground inout  "ground"}
    VREF  {signal output "reference voltage, about 0.6 V, to the gate of a nearby buffer"}
    IPTAT {signal output "current proportional to absolute temperature, into a node near VDD / 2"}
}

set table [read_table $limits_path]
if {![dict exists $table top kit]} { fail "$limits_path names no kit" }
set kit [dict get $table top kit]
if {![dict exists $kits $kit]} { fail "$limits_path: unknown kit '$kit' (known: [dict keys $kits])" }
if {![dict exists $table corner]} { fail "$limits_path has no \[\[corner\]\]" }

#--- Corners -----------------------------------------------------------------

# A corner is a section of the project's corner library and a temperature. The
# library names the passive corner after the process (ss_high), and the kit's
# resistor and capacitor corners go together.
set corners [dict create]
foreach entry [dict get $table corner] {
    foreach key {name process vdd temp} {
        if {![dict exists $entry $key]} { fail "$limits_path: a \[\[corner\]\] has no $key" }
    }
    set res [expr {[dict exists $entry res] ? [dict get $entry res] : "typical"}]
    set cap [expr {[dict exists $entry cap] ? [dict get $entry cap] : "typical"}]
    if {$res ne $cap} { fail "$limits_path: corner [dict get $entry name] pairs res $res with cap $cap" }
    set section [dict get $entry process][expr {$res eq "typical" ? "" : "_$res"}]
    dict set corners [dict get $entry name] [dict create section $section temp [dict get $entry temp] \
        vdd [dict get $entry vdd] process [dict get $entry process]]
}
set vdds [lsort -unique [lmap {name corner} $corners {dict get $corner vdd}]]
if {[llength $vdds] != 1} { fail "$limits_path: corners at more than one VDD ($vdds)" }
set vdd [lindex $vdds 0]
foreach point $points {
    if {![dict exists $corners $point]} { fail "-points: no corner $point in $limits_path" }
}

#--- Rows ----------------------------------------------------------------------

# rows of each bench, by figure
set rows [dict create]
foreach entry [dict get $table spec] {
    if {![regexp {^(\w+)\.(\w+)$} [dict get $entry figure] -> bench figure]} continue
    if {$bench ni $benches} continue
    dict lappend rows $bench [dict set entry variable $figure]
}

# Figures of a bench, in the order of the line that writes CACE's result file.
proc variables {bench} {
    global templates
    set path [file join $templates $bench.sch]
    if {![file readable $path]} { fail "no template $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set pattern {^echo((?:\s+\$&\w+)+)\s*>\s*CACE\\?\{simpath\\?\}/CACE\\?\{filename\\?\}_CACE\\?\{N\\?\}\.data\s*$}
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} { fail "$path: no single echo line writes CACE's result file" }
    return [lmap word [lindex $found 1] {string range $word 2 end}]
}

# Corners a bench runs at: those its rows name, or every one.
proc bench_corners {bench} {
    global rows corners
    set named {}
    if {[dict exists $rows $bench]} {
        foreach row [dict get $rows $bench] {
            if {[dict exists $row corners]} { lappend named {*}[dict get $row corners] }
        }
    }
    if {![llength $named]} { return [dict keys $corners] }
    foreach name $named {
        if {![dict exists $corners $name]} { fail "a row names corner $name, which the table does not define" }
    }
    return [lsort -unique $named]
}

proc samples {bench} {
    global rows
    set samples 0
    if {[dict exists $rows $bench]} {
        foreach row [dict get $rows $bench] {
            if {[dict exists $row samples]} { set samples [expr {max($samples, [dict get $row samples])}] }
        }
    }
    return $samples
}

#--- Writer --------------------------------------------------------------------

proc quote {text} { return "\"[string map {\\ \\\\ \" \\\"} $text]\"" }

# conditions of one run set: lists of sections and temperatures whose product CACE runs
proc conditions_yaml {sections temps samples} {
    set lines [list "    conditions:"]
    lappend lines "      corner:" "        enumerate: \[[join $sections {, }]\]"
    lappend lines "      temperature:" "        enumerate: \[[join $temps {, }]\]"
    if {$samples} {
        lappend lines "      seed:" "        typical: 0"
        lappend lines "      iterations:" "        minimum: 1" "        maximum: $samples" "        step: linear"
    }
    return $lines
}

proc spec_yaml {bench variables} {
    global rows mismatch
    set lines [list "    spec:"]
    set judged [dict create]
    if {[dict exists $rows $bench]} {
        foreach row [dict get $rows $bench] {
            if {[dict exists $row statistic]} continue
            dict lappend judged [dict get $row variable] $row
        }
    }
    foreach variable $variables {
        lappend lines "      $variable:"
        set bounds {minimum "value: any" maximum "value: any"}
        set about ""
        if {[dict exists $judged $variable]} {
            foreach row [dict get $judged $variable] {
                set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
                foreach {key bound} {min minimum max maximum} {
                    if {![dict exists $row $key]} continue
                    set text "value: [dict get $row $key]"
                    if {$stretch} { append text "\n          fail: false" }
                    dict set bounds $bound $text
                }
                lappend about "[dict get $row name][expr {$stretch ? " (stretch)" : ""}]: [dict get $row about]"
            }
        }
        lappend lines "        display: [quote $variable]"
        if {[llength $about]} { lappend lines "        description: [quote [join $about {; }]]" }
        foreach bound {minimum maximum} {
            lappend lines "        $bound:"
            foreach part [split [dict get $bounds $bound] \n] { lappend lines "          [string trim $part]" }
        }
    }

    # sigma over mean of the mismatch samples, from the script
    if {$bench eq $mismatch && [dict exists $rows $bench]} {
        foreach row [dict get $rows $bench] {
            if {![dict exists $row statistic]} continue
            if {[dict get $row statistic] ne "sigma/mean"} { fail "row [dict get $row name]: no script for statistic [dict get $row statistic]" }
            lappend lines "      [dict get $row variable]_sigma_ratio:"
            lappend lines "        display: [quote "[dict get $row variable] sigma/mean"]"
            lappend lines "        description: [quote "[dict get $row name]: [dict get $row about]"]"
            lappend lines "        maximum:" "          value: [dict get $row max]"
        }
    }
    return $lines
}

proc tool_yaml {bench variables} {
    global mismatch
    set lines [list "    tool:" "      ngspice:" "        template: $bench.sch" "        format: ascii" \
        "        suffix: .data" "        variables: \[[join $variables {, }]\]" \
        "        spiceinit_path: blocks/bgr/cace/spiceinit" "        jobs: 1"]
    if {$bench eq $mismatch} {
        lappend lines "        collate: iterations" "        script: sigma_ratio.py" \
            "        script_variables: \[[join [lmap v $variables {string cat $v _sigma_ratio}] {, }]\]"
    }
    return $lines
}

#--- Datasheet -----------------------------------------------------------------

set made "generated by tools/cace_yaml.tcl from [file tail $limits_path]"
if {[llength $points]} { append made ", short form at [join $points {, }]" }
set lines [list "#[string repeat - 77]" "# [file tail $out]  CACE datasheet of $block on $kit" "#[string repeat - 77]" \
    "" "# $made; do not edit" ""]
lappend lines "name: $block" \
    "description: [quote "Sub-1 V current-mode band-gap reference on [dict get $kits $kit display] at $vdd V"]" \
    "PDK: [dict get $kits $kit pdk]" "cace_format: 5.2" ""
# root from the datasheet's own folder, and the work folder from the root
set here [file split [file dirname [file normalize $out]]]
set base [file split $root]
if {[lrange $here 0 [llength $base]-1] ne $base} { fail "$out lies outside the project" }
set up [lrepeat [expr {[llength $here] - [llength $base]}] ..]
set work [dict get $options -work]
if {$work eq ""} { set work build/$kit/cace }
lappend lines "paths:" "  root: [join $up /]" "  schematic: blocks/bgr" "  templates: build/$kit/cace/templates" \
    "  netlist: $work/netlist" "  runs: $work/runs" "  scripts: blocks/bgr/cace" ""
lappend lines "pins:"
foreach {pin info} $pins {
    lassign $info type direction description
    lappend lines "  $pin:" "    description: [quote $description]" "    type: $type" "    direction: $direction"
}
lappend lines "" "default_conditions:" \
    "  vdd:" "    display: VDD" "    description: [quote [dict get $kits $kit vdd_pin]]" "    typical: $vdd" \
    "  temperature:" "    display: temperature" "    typical: 27" \
    "  corner:" "    display: corner" "    description: [quote "section of build/$kit/models/corners.lib.spice"]" \
    "    typical: tt" "" "parameters:"

foreach bench $benches {
    set variables [variables $bench]
    set samples   [samples $bench]
    set names     [bench_corners $bench]

    # runs of this bench: one for the whole table, or one a point of the short form
    set runs {}
    if {![llength $points]} {
        set sections [lsort -unique [lmap name $names {dict get $corners $name section}]]
        set temps    [lsort -real -unique [lmap name $names {dict get $corners $name temp}]]
        if {$samples} {
            set names [lmap name $names {expr {[dict get $corners $name process] eq "tt" ? $name : [continue]}}]
            set sections {tt}
            set temps [lsort -real -unique [lmap name $names {dict get $corners $name temp}]]
        }
        if {[llength $sections] * [llength $temps] != [llength $names]} {
            fail "$bench: corners [join $names {, }] are no product of sections and temperatures"
        }
        lappend runs $bench $sections $temps
    } else {
        foreach point $points {

            # a point outside the bench's corners takes the bench's corner of the same process
            set process [dict get $corners $point process]
            set name $point
            if {$name ni $names} {
                set name ""
                foreach candidate $names {
                    if {[dict get $corners $candidate process] eq $process} { set name $candidate; break }
                }
                if {$name eq ""} continue
            }
            if {$samples && ($process ne "tt" || [dict get $corners $name temp] != 27)} continue
            if {"${bench}_$name" in $runs} continue
            lappend runs ${bench}_$name [list [dict get $corners $name section]] [list [dict get $corners $name temp]]
        }
    }

    foreach {parameter sections temps} $runs {
        if {$samples} { set sections [lmap section $sections {string cat $section _mm}] }
        lappend lines "  $parameter:" "    display: [quote $bench]"
        if {$samples} {
            lappend lines "    description: [quote "$bench, $samples fixed mismatch seeds"]"
        }
        lappend lines {*}[spec_yaml $bench $variables]
        lappend lines {*}[tool_yaml $bench $variables]
        lappend lines {*}[conditions_yaml $sections $temps $samples]
    }
}

file mkdir [file dirname [file normalize $out]]
set fh [open $out w]; puts $fh [join $lines \n]; close $fh
