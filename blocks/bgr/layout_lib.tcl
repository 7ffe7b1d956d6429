#-----------------------------------------------------------------------------
# layout_lib.tcl  Sizes and cell assembly for the band-gap layouts
#-----------------------------------------------------------------------------

# Sourced by each layout_CELL.tcl in Magic batch, with the output folder last on the command line.

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set outdir [file normalize [lindex $argv end]]
lappend auto_path [file join $root waskel]
package require waskel
set rules [waskel::rules load [file join $root kits sky130 rules.tcl]]

file mkdir [file join $outdir mag] [file join $outdir gds]
cd [file join $outdir mag]

#--- Sizes -------------------------------------------------------------------

# Sizes come from the sizing record that the schematic's netlist also reads, read as data.
set record [file join $root blocks bgr netlist bgr.sky130.sizing]
set sizes  [waskel::rules::read_table $record "sizing record"]

proc size {name} {
    if {![dict exists $::sizes $name]} { error "layout: the sizing record $::record has no $name" }
    set value [dict get $::sizes $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "layout: $name in the sizing record $::record is not a positive number: '$value'"
    }
    return $value
}

# A size that counts devices, as a whole number.
proc count {name} {
    set value [size $name]
    if {![string is integer -strict $value]} {
        error "layout: $name in the sizing record $::record is not a whole number: '$value'"
    }
    return $value
}

#--- Assembly ----------------------------------------------------------------

# Cell CELL of GROUPS ({drawn names} each: what a primitive returned, and its pins' nets where they
# differ from the pin names) stacked upward, left edges aligned. Each group's pins face a channel of
# metal3 buses at the left, one a net of NETS, reached on metal2; PORTS are labelled on their buses
# in the schematic's order. Writes the cell's .mag and GDS.
proc assemble {cell groups ports nets} {
    set rules $::rules
    waskel::new_cell $cell
    set gap    [dict get $rules route.cell_gap]
    set m2     [dict get $rules layer.m2]
    set m3     [dict get $rules layer.m3]
    set via2   [dict get $rules layer.via2]
    set w2     [dict get $rules route.m2_w]
    set w3     [dict get $rules route.m3_w]
    set pitch3 [expr {$w3 + [dict get $rules m3.space]}]

    # groups, bottom first
    set y 0.0
    set taps [dict create]
    foreach {group names} $groups {
        lassign [dict get $group bbox] llx lly urx ury
        set dx [expr {0.0 - $llx}]
        set dy [expr {$y - $lly}]
        box values {*}[lmap v [list 0 $y 0 $y] {format %.3fum $v}]
        getcell [dict get $group cell]
        dict for {pin spec} [dict get $group pins] {
            set net [expr {[dict exists $names $pin] ? [dict get $names $pin] : $pin}]
            lassign $spec layer pinbox
            dict lappend taps $net [waskel::shift $pinbox $dx $dy]
        }
        set y [expr {$y + ($ury - $lly) + $gap}]
    }

    # buses, one a net, right to left in the order of NETS
    set half2 [expr {$w2 / 2.0}]
    set half3 [expr {$w3 / 2.0}]
    set buses [dict create]
    set i 0
    foreach net $nets {
        if {![dict exists $taps $net]} { error "layout $cell: no group has a pin on net $net" }
        set x [format %.3f [expr {-$gap - $i * $pitch3}]]
        set ys {}
        foreach pinbox [dict get $taps $net] {
            lassign $pinbox px0 py0 px1 py1
            set py [expr {($py0 + $py1) / 2.0}]
            lappend ys $py
            waskel::draw $m2 [waskel::snap [list [expr {$x - $half3}] [expr {$py - $half2}] $px1 [expr {$py + $half2}]]]
            waskel::draw $via2 [waskel::snap [waskel::square $x $py [dict get $rules via2.w]]]
        }
        # A net with one pin still gets a bus of metal3's least area, which carries its port.
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $half3}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + $half3, $y0 + [dict get $rules m3.area] / $w3)}]
        set bus [waskel::snap [list [expr {$x - $half3}] $y0 [expr {$x + $half3}] $y1]]
        waskel::draw $m3 $bus
        dict set buses $net $bus
        incr i
    }
    dict for {net pinboxes} $taps {
        if {$net ni $nets} { error "layout $cell: net $net of a group's pin has no bus" }
    }

    # ports on the buses' metal3, in the schematic's order
    set order 0
    foreach net $ports {
        waskel::pin $m3 [dict get $buses $net] $net
        port $net index [incr order]
    }
    save $cell
    gds write [file join $::outdir gds $cell.gds]
}
