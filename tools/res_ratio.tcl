#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# res_ratio.tcl  Resistor ratios of bgr_res against the sizing record
#-----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools hand_read.tcl]
source [file join $root waskel rules.tcl]

proc fail {message} { puts stderr "res_ratio.tcl: $message"; exit 1 }

# allowed deviation from the record
set tolerance_pct 0.5
set model         sky130_fd_pr__res_xhigh_po_1p41

#--- Chains --------------------------------------------------------------------

# Each resistor is a series chain of segments between two ports, as {from to count length}.
# The count is an expression of the record's names, and length names the record's segment.
set chains {
    R1    {VB    VE2   {$r1_segments}                           segment_l_um}
    R2AT  {VA    TA    {$r2_top_segments}                       long_segment_l_um}
    R2AB  {TA    VSS   {$r2_bottom_segments}                    long_segment_l_um}
    R2BT  {VB    TB    {$r2_top_segments}                       long_segment_l_um}
    R2BB  {TB    VSS   {$r2_bottom_segments}                    long_segment_l_um}
    R3T   {VREF  ST    {$r3_segments - $startup_tap_segments}   segment_l_um}
    R3B   {ST    VSS   {$startup_tap_segments}                  segment_l_um}
    RM    {MS    VSS   {$rbm_segments}                          rbm_segment_l_um}
}

# Each figure is the sum of some chains over the sum of others.
set figures {
    R2a:R2b              {{R2AT R2AB}  {R2BT R2BB}}
    R2a/R1               {{R2AT R2AB}  {R1}}
    R2b/R1               {{R2BT R2BB}  {R1}}
    R3/R1                {{R3T R3B}    {R1}}
    "R2a tap, R2AB/R2a"  {{R2AB}       {R2AT R2AB}}
    "R2b tap, R2BB/R2b"  {{R2BB}       {R2BT R2BB}}
    "R3 tap, R3B/R3"     {{R3B}        {R3T R3B}}
}

set record_names {
    segment_w_um  segment_end_ohm  segment_slope_ohm_per_um  segment_l_um  long_segment_l_um  rbm_segment_l_um
    r1_segments   r3_segments      startup_tap_segments      r2_top_segments  r2_bottom_segments  rbm_segments
}

#--- Options -------------------------------------------------------------------

set usage "usage: tclsh tools/res_ratio.tcl -netlist FILE ?-sizing FILE? ?-cell CELL?"
set options [dict create -netlist "" -sizing "" -cell bgr_res]
if {[llength $argv] % 2} { fail "option [lindex $argv end] has no value. $usage" }
foreach {option value} $argv {
    if {![dict exists $options $option]} { fail "unknown option $option. $usage" }
    dict set options $option $value
}
foreach {name option} {netlist -netlist sizing -sizing cell -cell} {
    set $name [dict get $options $option]
}
if {$netlist eq ""} { fail $usage }
if {$sizing eq ""} { set sizing [file join $root blocks bgr netlist bgr.sky130.sizing] }

#--- Sizing record -------------------------------------------------------------

set record [dict create]
foreach name $record_names {
    if {[catch {hand_read::record_value $sizing $name} value]} { fail $value }
    if {[string match *_segments $name] && ![string is integer -strict $value]} {
        fail "sizing record $sizing: $name is not a whole number of segments: '$value'"
    }
    dict set record $name $value
}

# Resistance of one segment at 27 C, ohm.
proc segment_ohm {length_um} {
    global record
    expr {[dict get $record segment_end_ohm] + [dict get $record segment_slope_ohm_per_um] * $length_um}
}

proc record_count {formula} {
    global record
    dict with record { return [expr $formula] }
}

# segments of each chain by the record
set expected_count [dict create]
foreach {chain spec} $chains {
    set count [record_count [lindex $spec 2]]
    if {$count < 1} { fail "sizing record $sizing leaves $chain with $count segments" }
    dict set expected_count $chain $count
}

#--- Netlist -------------------------------------------------------------------

# Ports and segments of one subcircuit, nets in lower case, because Magic writes the
# inner nets in lower case and the ports as labelled. Each segment is {name net net l_um}.
proc read_string {path cell} {
    global model record
    variable ::hand_read::number

    set lines {}
    foreach line [split [hand_read::text $path netlist] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found    0
    set inside   0
    set closed   0
    set ports    {}
    set segments {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set lower [lmap word $words {string tolower $word}]
        if {!$inside} {
            if {[lrange $lower 0 1] eq [list .subckt [string tolower $cell]]} {
                incr found
                set inside 1
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            }
            continue
        }
        if {[lindex $lower 0] eq ".ends"} {
            set inside 0
            set closed 1
            continue
        }

        # parasitic capacitors and Magic's substrate ties
        set kind [string index [lindex $lower 0] 0]
        if {$kind eq "c"} continue
        if {$kind eq "r" && [llength $lower] == 4 && [lrange $lower 1 2] eq {untied_substrate 0}} continue
        if {$kind ne "x"} { error "cannot read line in $path: $line" }

        set nodes {}
        set parameters [dict create]
        foreach word [lrange $lower 1 end] {
            if {[regexp {^([a-z]+)=(.+)$} $word -> key value]} {
                dict set parameters $key $value
            } elseif {[dict size $parameters] || [string match *=* $word]} {
                error "cannot read line in $path: $line"
            } else {
                lappend nodes $word
            }
        }
        if {![llength $nodes]} { error "cannot read line in $path: $line" }
        if {[lindex $nodes end] ne $model} {
            error "$cell holds a device other than a $model segment in $path: $line"
        }
        if {[llength $nodes] != 4} { error "a segment needs three terminals in $path: $line" }
        dict for {key value} $parameters {
            if {$key ni {l w m mult}} { error "cannot read parameter $key= in $path: $line" }
            if {![regexp "^$number\$" $value] || $value <= 0} { error "cannot read $key='$value' in $path: $line" }
        }
        if {![dict exists $parameters l]} { error "a segment without l= in $path: $line" }

        # Refuse parallel units. The chain walk counts drawn segments, and a unit in
        # parallel would halve a segment's resistance without showing in the count.
        foreach key {m mult} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                error "$key=[dict get $parameters $key] puts segments in parallel, which the string does not use, in $path: $line"
            }
        }
        if {[dict exists $parameters w] && abs([dict get $parameters w] - [dict get $record segment_w_um]) > 1e-6} {
            error "a segment of width [dict get $parameters w] um, not the record's [dict get $record segment_w_um] um, in $path: $line"
        }
        lappend segments [list [lindex $words 0] [lindex $nodes 0] [lindex $nodes 1] [dict get $parameters l]]
    }
    if {!$found} { error "no subcircuit $cell in $path" }
    if {$found > 1} { error "$found subcircuits $cell in $path, not one" }
    if {$inside || !$closed} { error "subcircuit $cell has no .ends in $path" }
    return [list $ports $segments]
}

if {[catch {read_string $netlist $cell} result]} { fail $result }
lassign $result ports segments

# ports as the table names them
set port_names [dict create]
foreach {chain spec} $chains {
    foreach port [lrange $spec 0 1] { dict set port_names [string tolower $port] $port }
}
set written [lmap port $ports {string tolower $port}]
set missing {}
dict for {port name} $port_names {
    if {$port ni $written} { lappend missing $name }
}
set extra {}
foreach port $ports {
    if {![dict exists $port_names [string tolower $port]]} { lappend extra $port }
}
if {[llength $missing]} { fail "subcircuit $cell lacks the ports [join $missing { }] in $netlist" }
if {[llength $extra]} { fail "subcircuit $cell has ports beyond the string's, [join $extra { }], in $netlist" }
if {![llength $segments]} { fail "subcircuit $cell holds no $model segment in $netlist" }

#--- Chain walk ----------------------------------------------------------------

# Segment ends on each net. A dummy has both ends on one net, and stays out of the chains.
set ends    [dict create]
set dummies [dict create]
set i 0
foreach segment $segments {
    lassign $segment name a b
    if {$a eq $b} {
        dict lappend dummies $a $i
    } else {
        dict lappend ends $a $i
        dict lappend ends $b $i
    }
    incr i
}

proc net_name {net} {
    global port_names
    if {[dict exists $port_names $net]} { return [dict get $port_names $net] }
    return $net
}

# Walk from each segment end on a port through inner nets of exactly two ends.
set problems [dict create]
set used     [dict create]
set paths    {}
foreach port [dict keys $port_names] {
    if {![dict exists $ends $port]} continue
    foreach first [dict get $ends $port] {
        if {[dict exists $used $first]} continue
        set net  $port
        set step $first
        set path {}
        while 1 {
            dict set used $step 1
            lappend path $step
            lassign [lindex $segments $step] name a b
            if {$a eq $net} { set net $b } else { set net $a }
            if {[dict exists $port_names $net]} {
                lappend paths [list $port $net $path]
                break
            }
            set others [lsearch -all -inline -not -exact [dict get $ends $net] $step]
            if {![llength $others]} {
                dict set problems "the chain from [net_name $port] ends at inner net $net, which no other segment reaches" 1
                break
            }
            if {[llength $others] > 1} {
                dict set problems "the string branches at inner net $net, where [expr {[llength $others] + 1}] segment ends meet" 1
                break
            }
            set step [lindex $others 0]
        }
    }
}

set stray {}
set i 0
foreach segment $segments {
    lassign $segment name a b
    if {$a ne $b && ![dict exists $used $i]} { lappend stray $name }
    incr i
}
if {[llength $stray]} {
    dict set problems "the segments [join $stray { }] lie on no chain between two ports" 1
}

# Each path between two ports is the chain of the table between them, read from its first port.
set chain_steps [dict create]
foreach path $paths {
    lassign $path from to steps
    set match ""
    foreach {chain spec} $chains {
        set ends_of_chain [string tolower [lrange $spec 0 1]]
        if {$ends_of_chain eq [list $from $to]} { set match $chain }
        if {$ends_of_chain eq [list $to $from]} { set match $chain; set steps [lreverse $steps] }
    }
    if {$match eq ""} {
        dict set problems "a chain of [llength $steps] segments runs between [net_name $from] and [net_name $to],\
where the string has no resistor" 1
    } elseif {[dict exists $chain_steps $match]} {
        dict set problems "two chains run between [join [lrange [dict get $chains $match] 0 1] { and }]" 1
    } else {
        dict set chain_steps $match $steps
    }
}
foreach {chain spec} $chains {
    if {![dict exists $chain_steps $chain]} {
        dict set problems "no chain $chain from [lindex $spec 0] to [lindex $spec 1]" 1
    }
}
if {[dict size $problems]} {
    fail [join [lmap problem [dict keys $problems] {string cat $problem " in " $netlist}] "\nres_ratio.tcl: "]
}

#--- Resistances ---------------------------------------------------------------

set measured_ohm [dict create]
set expected_ohm [dict create]
set chain_rows   {}
set count_fails  {}
foreach {chain spec} $chains {
    lassign $spec from to
    set length_name [lindex $spec 3]
    set lengths {}
    set ohm 0.0
    foreach step [dict get $chain_steps $chain] {
        set length [lindex $segments $step 3]
        lappend lengths $length
        set ohm [expr {$ohm + [segment_ohm $length]}]
    }
    dict set measured_ohm $chain $ohm

    set count [dict get $expected_count $chain]
    set record_length [dict get $record $length_name]
    dict set expected_ohm $chain [expr {$count * [segment_ohm $record_length]}]
    if {[llength $lengths] != $count} { lappend count_fails [list $chain [llength $lengths] $count] }

    set shortest [tcl::mathfunc::min {*}$lengths]
    set longest  [tcl::mathfunc::max {*}$lengths]
    set spread [format %.6g $shortest]
    if {$longest > $shortest} { append spread " to [format %.6g $longest]" }
    lappend chain_rows [list $chain $from $to [llength $lengths] $count $spread [format %.6g $record_length] \
        [format %.6g [tcl::mathop::+ {*}$lengths]] [format %.6g [expr {$ohm / 1e3}]]]
}

proc sum_ohm {table names} { tcl::mathop::+ {*}[lmap name $names {dict get $table $name}] }

set figure_rows {}
set figure_fails {}
foreach {figure parts} $figures {
    lassign $parts over under
    set measured  [expr {[sum_ohm $measured_ohm $over] / [sum_ohm $measured_ohm $under]}]
    set expected  [expr {[sum_ohm $expected_ohm $over] / [sum_ohm $expected_ohm $under]}]
    set deviation_pct [expr {($measured / $expected - 1) * 100}]
    if {abs($deviation_pct) > $tolerance_pct} { lappend figure_fails [list $figure $measured $expected $deviation_pct] }
    lappend figure_rows [list $figure [format %.6g $measured] [format %.6g $expected] [format %+.3f [expr {round($deviation_pct * 1e3) / 1e3}]]]
}

#--- Report --------------------------------------------------------------------

puts "| figure | measured | record | deviation, % |"
puts "|---|---|---|---|"
foreach row $figure_rows { puts "| [join $row { | }] |" }
puts ""

puts "| chain | from | to | segments | record segments | segment l, um | record segment l, um | length, um | resistance, kohm |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach row $chain_rows { puts "| [join $row { | }] |" }
puts ""

set dummy_count 0
if {[dict size $dummies]} {
    puts "| dummy net | dummy segments | length, um |"
    puts "|---|---|---|"
    dict for {net steps} $dummies {
        set length [tcl::mathop::+ {*}[lmap step $steps {lindex $segments $step 3}]]
        puts "| [net_name $net] | [llength $steps] | [format %.6g $length] |"
        incr dummy_count [llength $steps]
    }
} else {
    puts "No dummy segment was found."
}
puts ""

#--- Verdict -------------------------------------------------------------------

foreach row $figure_fails {
    lassign $row figure measured expected deviation_pct
    puts "FAIL: $figure is [format %.6g $measured], [format %.2f [expr {abs($deviation_pct)}]]%\
[expr {$deviation_pct < 0 ? "below" : "above"}] the record's [format %.6g $expected], beyond the $tolerance_pct% allowed"
}
foreach row $count_fails {
    lassign $row chain count expected
    puts "FAIL: $chain has $count segments where the record gives $expected"
}
if {[llength $figure_fails] || [llength $count_fails]} { exit 1 }
puts "PASS: the [expr {[llength $figures] / 2}] ratios are within $tolerance_pct% of the record and the\
[expr {[llength $chains] / 2}] chains hold the record's segment counts, with $dummy_count dummy segments left out"
exit 0
