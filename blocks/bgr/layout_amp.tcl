#-----------------------------------------------------------------------------
# layout_amp.tcl  Layout of the band-gap's amplifier cell
#-----------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set outdir [file normalize [lindex $argv end]]
lappend auto_path [file join $root waskel]
package require waskel
set rules [waskel::rules load [file join $root kits sky130 rules.tcl]]

# Sizes come from the sizing record that the schematic's netlist also reads, read as data.
set record [file join $root blocks bgr netlist bgr.sky130.sizing]
set sizes  [waskel::rules::read_table $record "sizing record"]
proc size {name} {
    if {![dict exists $::sizes $name]} { error "layout_amp: the sizing record $::record has no $name" }
    set value [dict get $::sizes $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "layout_amp: $name in the sizing record $::record is not a positive number: '$value'"
    }
    return $value
}

# Eight fingers a side keep each input device 12 um tall, so that every point of its diffusion
# stays within the latch-up distance of a tap.
set pair_fingers 8

file mkdir [file join $outdir mag] [file join $outdir gds]
cd [file join $outdir mag]

#--- Matched groups ----------------------------------------------------------

# input pair
set pair [waskel::diff_pair $rules -name amp -type pmos -w [list [size pair_a_w_um] [size pair_b_w_um]] \
    -l [size pair_l_um] -fingers $pair_fingers -dummies 1 -guard nwell]
set pair_nets {A_G TA A_D OTAA B_G TB B_D OTAB S OTAS B VDD}

# Series stack LEG of a mirror: COUNT unit devices from SOURCE, then its cascode to DRAIN, all on GATE.
# Names follow the schematic (NA[1] to NA[4], then NA_5). Returns name -> {w l gate source drain}.
proc stack {leg count unit cascode gate source drain} {
    set devices [dict create]
    set from $source
    for {set k 1} {$k <= $count} {incr k} {
        dict set devices $leg\[$k\] [list {*}$unit $gate $from ${leg}_$k]
        set from ${leg}_$k
    }
    dict set devices ${leg}_[expr {$count + 1}] [list {*}$cascode $gate $from $drain]
    return $devices
}

# Row of DEVICES named in ORDER, with a dummy at each end as large as its neighbour, tied to BODY.
proc row {devices order body tag} {
    set first [lrange [dict get $devices [lindex $order 0]] 0 1]
    set last  [lrange [dict get $devices [lindex $order end]] 0 1]
    set row [list [list D${tag}L {*}$first $body $body $body]]
    foreach name $order { lappend row [list $name {*}[dict get $devices $name]] }
    lappend row [list D${tag}R {*}$last $body $body $body]
    return $row
}

# tail: tail_m units on PB
set tail [dict create]
for {set k 1} {$k <= [size tail_m]} {incr k} {
    dict set tail MT$k [list [size bias_w_um] [size bias_l_um] PB VDD OTAS]
}
set tail [waskel::device_rows $rules -cell bgr_amp_tail -type pmos -body VDD -guard nwell -pins {PB OTAS VDD} \
    -rows [list [row $tail [dict keys $tail] VDD 1]]]

# NMOS loads: NA and NC on OTAA, NB and NO on OTAB. One stack position a row, the legs' order
# reversed on every other row, so that every leg's centroid sits at the group's centre; then the cascodes.
set count   [size load_stack]
set unit    [list [size load_w_um] [size load_l_um]]
set cascode [list [size load_cascode_w_um] [size load_cascode_l_um]]
set loads [dict merge \
    [stack NA $count $unit $cascode OTAA VSS OTAA] [stack NC $count $unit $cascode OTAA VSS OTAD] \
    [stack NB $count $unit $cascode OTAB VSS OTAB] [stack NO $count $unit $cascode OTAB VSS AOUT]]
set legs {NA NC NB NO}
set rows {}
for {set k 1} {$k <= $count} {incr k} {
    set order [expr {$k % 2 ? $legs : [lreverse $legs]}]
    lappend rows [row $loads [lmap leg $order { string cat $leg \[ $k \] }] VSS $k]
}
set top [expr {$count + 1}]
lappend rows [row $loads [list NA_$top NB_$top NO_$top NC_$top] VSS C]
set load [waskel::device_rows $rules -cell bgr_amp_load -type nmos -body VSS -guard psub \
    -pins {OTAA OTAB OTAD AOUT VSS} -rows $rows]

# PMOS pull-up: PD (diode on OTAD) and PO (to AOUT) in the same way, then the cascodes
set count   [size pullup_stack]
set unit    [list [size pullup_w_um] [size pullup_l_um]]
set cascode [list [size pullup_cascode_w_um] [size pullup_cascode_l_um]]
set pullups [dict merge [stack PD $count $unit $cascode OTAD VDD OTAD] [stack PO $count $unit $cascode OTAD VDD AOUT]]
set legs {PD PO}
set rows {}
for {set k 1} {$k <= $count} {incr k} {
    set order [expr {$k % 2 ? $legs : [lreverse $legs]}]
    lappend rows [row $pullups [lmap leg $order { string cat $leg \[ $k \] }] VDD $k]
}
set top [expr {$count + 1}]
lappend rows [row $pullups [list PD_$top PO_$top] VDD C]
set pullup [waskel::device_rows $rules -cell bgr_amp_pullup -type pmos -body VDD -guard nwell \
    -pins {OTAD AOUT VDD} -rows $rows]

#--- Top cell ----------------------------------------------------------------

# Groups stacked upward, left edges aligned; each group's pins face a channel of metal3 buses at
# the left, one a net, reached on metal2.
waskel::new_cell bgr_amp
set gap    [dict get $rules route.cell_gap]
set m2     [dict get $rules layer.m2]
set m3     [dict get $rules layer.m3]
set via2   [dict get $rules layer.via2]
set w2     [dict get $rules route.m2_w]
set w3     [dict get $rules route.m3_w]
set pitch3 [expr {$w3 + [dict get $rules m3.space]}]
set ports  {VDD VSS TA TB PB AOUT OTAS OTAA OTAD}
set nets   [concat $ports OTAB]

set y 0.0
set taps [dict create]
foreach {group names} [list $load {} $pullup {} $tail {} $pair $pair_nets] {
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
set height [expr {$y - $gap}]

# buses, one a net, right to left in the order of the ports
set half2 [expr {$w2 / 2.0}]
set half3 [expr {$w3 / 2.0}]
set i 0
foreach net $nets {
    if {![dict exists $taps $net]} { error "layout_amp: no group has a pin on net $net" }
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

# ports on the buses' metal3, in the schematic's order
set order 0
foreach net $ports {
    waskel::pin $m3 [dict get $buses $net] $net
    port $net index [incr order]
}
save bgr_amp
gds write [file join $outdir gds bgr_amp.gds]
quit -noprompt
