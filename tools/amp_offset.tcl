#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# amp_offset.tcl  Hand offset sigma of bgr_amp against a measured one
#-----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools kit_match.tcl]
source [file join $root tools hand_read.tcl]
source [file join $root waskel rules.tcl]

proc fail {message} { puts stderr "amp_offset.tcl: $message"; exit 1 }

# measured within this share of the hand value
set tolerance 0.30

#--- Options -----------------------------------------------------------------

set usage "usage: tclsh tools/amp_offset.tcl -netlist FILE -op FILE ?-measured FILE? ?-corner CORNER? ?-kit KIT? ?-sizing FILE? ?-pdk_root DIR?"
set options [dict create -netlist "" -op "" -measured "" -corner tt_27 -kit sky130 -sizing "" -pdk_root ""]
if {[llength $argv] % 2} { fail "option [lindex $argv end] has no value; $usage" }
foreach {option value} $argv {
    if {![dict exists $options $option]} { fail "unknown option $option; $usage" }
    dict set options $option $value
}
foreach {name option} {netlist -netlist op_file -op measured -measured corner -corner kit -kit sizing -sizing pdk_root -pdk_root} {
    set $name [dict get $options $option]
}
if {$netlist eq "" || $op_file eq ""} { fail $usage }
if {$sizing eq ""} { set sizing [file join $root blocks bgr netlist bgr.$kit.sizing] }
if {$pdk_root eq ""} {
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set and no -pdk_root was given" }
    set pdk_root $env(PDK_ROOT)
}

#--- Kit and sizing record -----------------------------------------------------

if {[catch {kit_match::coefficients $kit $pdk_root} match]} { fail $match }
set cells [kit_match::cells $kit]

# lengths of the loads and pull-ups, read as data
foreach name {load_l_um pullup_l_um} {
    if {[catch {hand_read::record_value $sizing $name} value]} { fail $value }
    set $name $value
}

#--- Netlist -----------------------------------------------------------------

# Root of a fet's leg in a list of parents.
proc leg_root {parents i} {
    while {[lindex $parents $i] != $i} { set i [lindex $parents $i] }
    return $i
}

# Legs of one gate net: fets joined through a drain or source net other than the rails.
# Each leg is {area_um2 factor}, with the width factor weighted by the area of its fets.
proc legs {fets type gate length} {
    global kit
    set group {}
    foreach fet $fets {
        lassign $fet fet_type drain fet_gate source w l m
        if {$fet_type ne $type || $fet_gate ne $gate} continue
        if {$length ne "" && abs($l - $length) > 1e-6} continue
        lappend group $fet
    }

    # joined legs
    set parents {}
    for {set i 0} {$i < [llength $group]} {incr i} { lappend parents $i }
    set owner [dict create]
    for {set i 0} {$i < [llength $group]} {incr i} {
        lassign [lindex $group $i] - drain - source
        foreach net [list $drain $source] {
            if {$net in {vdd vss}} continue
            if {[dict exists $owner $net]} {
                lset parents [leg_root $parents [dict get $owner $net]] [leg_root $parents $i]
            } else {
                dict set owner $net $i
            }
        }
    }

    # area and weighted width factor of each leg
    set sums [dict create]
    for {set i 0} {$i < [llength $group]} {incr i} {
        lassign [lindex $group $i] - - - - w l m
        set area   [expr {$w * $l * $m}]
        set factor [kit_match::width_factor $kit $type $w]
        set leg    [leg_root $parents $i]
        lassign [expr {[dict exists $sums $leg] ? [dict get $sums $leg] : {0 0}}] total weighted
        dict set sums $leg [list [expr {$total + $area}] [expr {$weighted + $factor * $area}]]
    }
    set result {}
    dict for {leg sum} $sums {
        lassign $sum total weighted
        lappend result [list $total [expr {$weighted / $total}]]
    }
    return $result
}

if {[catch {hand_read::fets $netlist bgr_amp $cells} fets]} { fail $fets }

# The pair is every pfet on TA and TB. The loads and pull-ups are the devices of the
# load and pull-up length, so the short cascodes on the same gates are left out.
set groups {
    pair   {pfet {ta tb}    ""           1}
    load   {nfet {otaa otab} load_l_um   2}
    pullup {pfet {otad}      pullup_l_um 2}
}
set terms [dict create]
foreach {term spec} $groups {
    lassign $spec type gates length_name expected
    set length [expr {$length_name eq "" ? "" : [set $length_name]}]
    set term_legs {}
    foreach gate $gates {
        set found [legs $fets $type $gate $length]
        set described "$type on [string toupper $gate][expr {$length eq "" ? "" : " with l=$length"}]"
        if {![llength $found]} { fail "no $described in $netlist" }
        if {[llength $found] != $expected} {
            fail "$described forms [llength $found] legs in $netlist, not $expected"
        }
        lappend term_legs {*}$found
    }
    dict set terms $term $term_legs
}

#--- Operating point -----------------------------------------------------------

if {[catch {hand_read::figures $op_file $corner {pair_gm_per_a load_gm_per_a pullup_gm_per_a}} gm_figures]} { fail $gm_figures }
lassign $gm_figures pair_gm load_gm pullup_gm
set ratios [dict create pair 1.0 load [expr {double($load_gm) / $pair_gm}] pullup [expr {double($pullup_gm) / $pair_gm}]]
set gm_per_a [dict create pair $pair_gm load $load_gm pullup $pullup_gm]

#--- Hand value ----------------------------------------------------------------

# Each leg's threshold sigma is the kit coefficient x width factor / sqrt(area), so two
# equal legs give sqrt(2) x that, and the two load pairs give twice its square.
set total_v2 0.0
set rows {}
foreach term {pair load pullup} {
    set coefficient [dict get $match [expr {$term eq "load" ? "nfet" : "pfet"}]]
    set variance 0.0
    foreach leg [dict get $terms $term] {
        lassign $leg area factor
        set variance [expr {$variance + ($coefficient * $factor) ** 2 / $area}]
    }
    set input_v [expr {sqrt($variance) * [dict get $ratios $term]}]
    set total_v2 [expr {$total_v2 + $input_v ** 2}]
    set areas [join [lmap leg [dict get $terms $term] {format %.5g [lindex $leg 0]}] ", "]
    lappend rows [list $term [llength [dict get $terms $term]] $areas [format %.4g [dict get $gm_per_a $term]] \
        [format %.4g [expr {sqrt($variance) * 1e3}]] [format %.4g [expr {$input_v * 1e3}]]]
}
set hand_mv [expr {sqrt($total_v2) * 1e3}]

puts "| term | legs | area a leg, um2 | gm / I, 1/V | sigma of the term, mV | at the input, mV |"
puts "|---|---|---|---|---|---|"
foreach row $rows { puts "| [join $row { | }] |" }
puts "| total | | | | | [format %.4g $hand_mv] |"
puts ""
puts "hand_offset_mv = [format %.4g $hand_mv]"

#--- Comparison ----------------------------------------------------------------

if {$measured eq ""} { exit 0 }

if {[catch {hand_read::sigma $measured amp_offset $corner offset_mv} measured_mv]} { fail $measured_mv }

set deviation [expr {$measured_mv / $hand_mv - 1}]
set side      [expr {$deviation < 0 ? "below" : "above"}]
set verdict   [expr {abs($deviation) <= $tolerance ? "PASS" : "FAIL"}]
puts "measured_offset_mv = [format %.4g $measured_mv]"
puts ""
puts "$verdict: the measured sigma [format %.4g $measured_mv] mV is [format %.1f [expr {abs($deviation) * 100}]]% $side\
the hand value [format %.4g $hand_mv] mV, [expr {$verdict eq "PASS" ? "within" : "beyond"}] the [format %.0f [expr {$tolerance * 100}]]% allowed"
exit [expr {$verdict eq "PASS" ? 0 : 1}]
