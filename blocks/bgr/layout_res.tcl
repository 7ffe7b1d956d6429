#-----------------------------------------------------------------------------
# layout_res.tcl  Layout of the band-gap's resistor string
#-----------------------------------------------------------------------------

source [file join [file dirname [info script]] layout_lib.tcl]

set ports {VA VB VE2 TA TB VREF ST MS VSS}

#--- Chains ------------------------------------------------------------------

# The string is read from the cell's own netlist, which xschem writes from bgr_res.sch with the
# record's lengths. Counts therefore come from the schematic, so that an edited count reaches
# both views.
set netlist [file join $outdir netlist bgr_res.spice]
if {![file readable $netlist]} { error "layout: no netlist $netlist; run make netlists first" }
set fh [open $netlist]
set text [read $fh]
close $fh
if {![regexp -line {^\.subckt bgr_res (.*)$} $text -> header] || [lsort $header] ne [lsort $ports]} {
    error "layout: $netlist has no subcircuit bgr_res with the ports $ports"
}

# segments: array -> {index {a b length}}; ends: net -> {array index}
set model  [dict get $rules device.res.model]
set arrays [dict create]
set ends   [dict create]
foreach line [split $text \n] {
    if {![string match X* $line]} continue
    if {![regexp "^X(\\w+)\\\[(\\d+)\\\] (\\S+) (\\S+) VSS $model L=(\\S+) m=1$" $line -> array index a b length]} {
        error "layout: cannot read '$line' in $netlist"
    }
    dict set arrays $array $index [list $a $b $length]
    foreach net [list $a $b] {
        if {$net ni $ports} { dict lappend ends $net [list $array $index] }
    }
}
dict for {net users} $ends {
    if {[llength $users] != 2} { error "layout: inner net $net of $netlist joins [llength $users] segments" }
}

# Series chains from port to port, each named by its array. An array that a port splits (R3 at ST)
# gives two chains, T from its first segment's end and B from the other. Segments at a chain's start
# with both ends on its first net are strapped out, and are drawn shorted.
set resistors {}
dict for {array segments} $arrays {
    set indices [lsort -integer [dict keys $segments]]
    set chains {}
    set chain {}
    set shorted 0
    foreach index $indices {
        lassign [dict get $segments $index] a b length
        if {![llength $chain]} { set from $a; set lengths {} }
        lappend chain $index
        lappend lengths $length
        if {$a eq $b} {
            if {$a ne $from || [llength $chain] != $shorted + 1} {
                error "layout: $array\[$index\] has both ends on $a, and only a chain's first segments may"
            }
            incr shorted
            continue
        }
        if {$b in $ports} {
            if {[llength [lsort -unique $lengths]] != 1} { error "layout: $array holds segments of unequal length $lengths" }
            set spec [list $from $b [llength $chain] $length]
            if {$shorted} { lappend spec shorted $shorted }
            lappend chains $spec
            set chain {}
            set shorted 0
        } elseif {[dict exists $segments [expr {$index + 1}]] && [lindex [dict get $segments [expr {$index + 1}]] 0] ne $b} {
            error "layout: $array\[$index\] and $array\[[expr {$index + 1}]\] are not in series"
        }
    }
    if {[llength $chain]} { error "layout: $array ends on an inner net" }
    switch [llength $chains] {
        1 { lappend resistors [list $array {*}[lindex $chains 0]] }
        2 {
            lappend resistors [list ${array}T {*}[lindex $chains 0]]
            lappend resistors [list ${array}B {*}[lindex $chains 1]]
        }
        default { error "layout: $array splits into [llength $chains] chains" }
    }
}

#--- String ------------------------------------------------------------------

# R2a and R2b in the middle row, R1 and R3 in a unit row below and one above. RM's segments are
# of a length of their own, and join the middle row.
set long [size long_segment_l_um]
set unit [size segment_l_um]
set resistors [lmap res $resistors {
    if {[lindex $res 0] eq "RM"} { lappend res row $long }
    set res
}]
set string [waskel::res_string $rules -name bgr -width [size segment_w_um] -resistors $resistors \
    -rows [list $long 1 $unit 2] -dummies 1 -guard psub -body VSS]

#--- Top cell ----------------------------------------------------------------

assemble bgr_res [list $string {}] $ports $ports
quit -noprompt
