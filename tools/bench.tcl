#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# bench.tcl  Runs one bench deck in plain ngspice at one condition
#-----------------------------------------------------------------------------

proc fail {msg} { puts stderr "bench.tcl: $msg"; exit 1 }

set root [file normalize [file join [file dirname [info script]] ..]]
set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}

#--- Libraries ---------------------------------------------------------------

source [file join $root tools models.tcl]
source [file join $root tools runs.tcl]

#--- Arguments ---------------------------------------------------------------

set options {-kit sky130 -models combined -corner tt -passives typical -temp 27 -vdd 1.8 -seed "" -dir "" -deck_only 0
    -cace "" -variables "" -spiceinit ""}
set duts {}
set given {}
set args $argv
while {[llength $args] > 1} {
    set args [lassign $args key value]
    if {$key eq "-dut"} { lappend duts $value; continue }
    if {![dict exists $options $key]} { fail "unknown option '$key' (known: -dut [dict keys $options])" }
    dict set options $key $value
    lappend given $key
}
if {[llength $args] != 1 || [string index [lindex $args 0] 0] eq "-"} {
    fail "usage: tclsh tools/bench.tcl ?option value ...? DECK.spice|TEMPLATE.sch"
}
set source [file normalize [lindex $args 0]]
dict with options {}

if {${-kit} ni {sky130 sg13g2}} { fail "unknown kit '${-kit}' (known: sky130 sg13g2)" }
if {${-corner} ni {tt ss ff sf}} { fail "unknown corner '${-corner}' (known: tt ss ff sf)" }
if {${-passives} ni {typical high low}} { fail "unknown passive corner '${-passives}' (known: typical high low)" }
foreach {name value} [list -temp ${-temp} -vdd ${-vdd}] {
    if {![regexp $number $value]} { fail "$name takes a number, not '$value'" }
}
if {${-seed} ne "" && ![regexp {^[1-9]\d*$} ${-seed}]} { fail "-seed takes a whole number from 1, not '${-seed}'" }
if {![file readable $source]} { fail "cannot read '[lindex $args 0]'" }

# A CACE run takes its models, temperature and supply from the template, at the values given.
if {${-cace} ne ""} {
    if {[file extension $source] ne ".sch"} { fail "-cace renders a template, not '[file tail $source]'" }
    if {[catch {dict size ${-cace}}] || ![dict exists ${-cace} N]} { fail "-cace takes names and values, N among them" }
    if {![llength ${-variables}]} { fail "-cace needs -variables, the columns of the result file" }
    if {[llength $duts]} { fail "-cace takes the DUT from the template, not from -dut" }
    foreach key {-models -corner -passives -temp -vdd -seed} {
        if {$key in $given} { fail "-cace takes $key from its values, not from $key" }
    }
}
if {${-spiceinit} ne "" && ![file readable ${-spiceinit}]} { fail "cannot read the spiceinit file '${-spiceinit}'" }
foreach dut $duts {
    if {![file readable $dut]} { fail "cannot read DUT netlist '$dut'" }
}

#--- Run folder --------------------------------------------------------------

set bench [file rootname [file tail $source]]
set label [string map {- m . p} "${-temp}"]
set folder ${-dir}
if {$folder eq ""} {
    set folder [file join $root build bench \
        [join [list $bench ${-models} ${-corner} ${-passives} $label ${-vdd}V {*}[expr {${-seed} eq "" ? "" : "seed${-seed}"}]] _]]
}
set folder [file normalize $folder]
file delete -force $folder
file mkdir $folder

#--- Deck --------------------------------------------------------------------

if {${-cace} ne ""} {
    set deck [file join $folder $bench.spice]
    set values [dict merge ${-cace} [list simpath $folder filename $bench]]
    if {[catch {exec tclsh [file join $root tools render_bench.tcl] -values $values $source ${-kit} $deck 2>@1} message]} {
        fail "cannot render $source: $message"
    }
} elseif {[file extension $source] eq ".sch"} {
    set deck [file join $folder $bench.spice]
    if {[catch {exec tclsh [file join $root tools render_bench.tcl] $source ${-kit} $deck 2>@1} message]} {
        fail "cannot render $source: $message"
    }
} else {
    set deck $source
}
set fh [open $deck]; set text [read $fh]; close $fh

set run_deck [file join $folder run.spice]
if {${-cace} ne ""} {
    set figures ${-variables}
    set condition [join [lmap {name value} ${-cace} {expr {$name in {corner temperature vdd seed iterations} ? "$name=$value" : [continue]}}] {, }]
    file copy -force $deck $run_deck
} else {
    set body {}
    foreach line [lrange [split [string trimright $text \n] \n] 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.lib\s} $line]} { fail "$deck: '$line': a deck loads no library of its own" }
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> path] && [file pathtype $path] ne "absolute"} {
            set here [file join [file dirname $deck] $path]
            set path [expr {[file exists $here] ? $here : [file join $root $path]}]
            set line ".include \"[file normalize $path]\""
        }
        lappend body $line
    }

    # Figures: every plain name that the control block prints.
    set figures {}
    set control 0
    foreach line $body {
        if {[regexp -nocase {^\s*\.control\s*$} $line]} { set control 1; continue }
        if {[regexp -nocase {^\s*\.endc\s*$} $line]} { set control 0; continue }
        if {$control && [regexp -nocase {^\s*print\s+(.*)$} $line -> names]} {
            foreach name $names {
                if {[regexp {^[A-Za-z_]\w*$} $name] && $name ni $figures} { lappend figures $name }
            }
        }
    }
    if {![llength $figures]} { fail "$deck prints no figure" }

    set condition "${-models} models, ${-corner}, ${-passives} passives, ${-temp} C, ${-vdd} V"
    if {${-seed} ne ""} { append condition ", seed ${-seed}" }
    set lines [list "* $bench at $condition: written by tools/bench.tcl"]
    lappend lines {*}[models ${-kit} ${-models} ${-corner} ${-passives} ${-seed}]
    if {${-seed} ne ""} { lappend lines ".option seed=${-seed}" }
    lappend lines ".temp ${-temp}" ".param vdd=${-vdd}"
    foreach dut $duts { lappend lines ".include \"[file normalize $dut]\"" }
    lappend lines {*}$body .end
    set fh [open $run_deck w]; puts $fh [join $lines \n]; close $fh
}

# ngspice reads its start-up file from here.
if {${-spiceinit} ne ""} {
    file copy -force ${-spiceinit} [file join $folder .spiceinit]
} else {
    set fh [open [file join $folder .spiceinit] w]
    puts $fh [join {"set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa" "set numdgt=10"} \n]
    close $fh
}
if {${-deck_only}} { puts $run_deck; exit 0 }

#--- Run ---------------------------------------------------------------------

# No wall clock: an operating point or a DC sweep ends within ngspice's own iteration limits
# (itl1, itl2, gmin and source stepping), and a run that hits them prints an error that fails below.
set env(SPICE_USERINIT_DIR) $folder
cd $folder
set status 0
if {[catch {exec ngspice -b run.spice > run.log 2> run.err} message options]} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code ne "CHILDSTATUS"} { fail "ngspice did not run: $message" }
    set status [lindex [dict get $options -errorcode] 2]
}
set fh [open run.log]; set log [read $fh]; close $fh
set fh [open run.err]; set err [read $fh]; close $fh

set errors [ngspice_errors $log\n$err]
if {[llength $errors]} { fail "ngspice failed on $bench ($condition): [lindex $errors 0] (see $folder/run.log)" }
if {$status != 0} { fail "ngspice exited with $status on $bench ($condition) (see $folder/run.log)" }
if {![string match "*Doing analysis at TEMP*" $log$err]} { fail "$bench ran no analysis (see $folder/run.log)" }

#--- Figures -----------------------------------------------------------------

# A CACE run writes one line of figures to its result file. A plain deck prints name = value.
set found [dict create]
if {${-cace} ne ""} {
    set data [file join $folder ${bench}_[dict get ${-cace} N].data]
    if {![file readable $data]} { fail "$bench printed no figure: no result file [file tail $data] (see $folder/run.log)" }
    foreach name $figures value [read_result_file $data $figures] { dict lappend found $name $value }
} else {
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $figures} {
            dict lappend found $name $value
        }
    }
}
set out {}
foreach name $figures {
    if {![dict exists $found $name]} { fail "$bench printed no $name (see $folder/run.log)" }
    set values [dict get $found $name]
    if {[llength $values] != 1} { fail "$bench printed $name [llength $values] times (see $folder/run.log)" }
    # A plain number: nan and inf, which Tcl also reads as doubles, are refused.
    if {![regexp $number $values]} { fail "$bench printed $name = $values, which is no number" }
    lappend out "$name = $values"
}
set fh [open [file join $folder figures.txt] w]; puts $fh [join $out \n]; close $fh
puts [join $out \n]
