#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# mirror_match.tcl  Hand ratio sigmas of bgr_mirror and bgr_bias
#-----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools kit_match.tcl]
source [file join $root tools hand_read.tcl]
source [file join $root waskel rules.tcl]

proc fail {message} { puts stderr "mirror_match.tcl: $message"; exit 1 }

# measured within this share of the hand value
set tolerance 0.30

#--- Cells -------------------------------------------------------------------

# Each leg is a chain of fets on one gate from a port to a rail, as {type gate port rail
# gm_figure}. Each ratio is a bench figure of two legs, measured over the nominal ratio.
set designs {
    bgr_mirror {
        bench  mirror_ratio
        legs {
            P1  {pfet pg va   vdd p1_gm_per_a}
            P2  {pfet pg vb   vdd p2_gm_per_a}
            P3  {pfet pg vref vdd p3_gm_per_a}
        }
        ratios {
            p2_p1_ratio {P2 P1}
            p3_p1_ratio {P3 P1}
        }
    }
    bgr_bias {
        bench  bias_ratio
        legs {
            NM1 {nfet mg mg   vss nm1_gm_per_a}
            NM2 {nfet mg pb   ms  nm2_gm_per_a}
        }
        ratios {
            nm2_nm1_ratio {NM2 NM1}
        }
    }
}

#--- Options -----------------------------------------------------------------

set usage "usage: tclsh tools/mirror_match.tcl -cell bgr_mirror|bgr_bias -netlist FILE -op FILE ?-measured FILE? ?-report FILE? ?-corner CORNER? ?-kit KIT? ?-sizing FILE? ?-pdk_root DIR?"
set options [dict create -cell "" -netlist "" -op "" -measured "" -report "" -corner tt_27 -kit sky130 -sizing "" -pdk_root ""]
if {[llength $argv] % 2} { fail "option [lindex $argv end] has no value; $usage" }
foreach {option value} $argv {
    if {![dict exists $options $option]} { fail "unknown option $option; $usage" }
    dict set options $option $value
}
foreach {name option} {cell -cell netlist -netlist op_file -op measured -measured report -report corner -corner
                       kit -kit sizing -sizing pdk_root -pdk_root} {
    set $name [dict get $options $option]
}
if {$cell eq "" || $netlist eq "" || $op_file eq ""} { fail $usage }
if {![dict exists $designs $cell]} { fail "unknown cell '$cell': the cells are [join [dict keys $designs] { and }]" }
if {$sizing eq ""} { set sizing [file join $root blocks bgr netlist bgr.$kit.sizing] }
if {$pdk_root eq ""} {
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set and no -pdk_root was given" }
    set pdk_root $env(PDK_ROOT)
}
set design [dict get $designs $cell]
set bench  [dict get $design bench]

#--- Kit and netlist -----------------------------------------------------------

if {[catch {kit_match::coefficients $kit $pdk_root} match]} { fail $match }
set cells [kit_match::cells $kit]
if {[catch {hand_read::fets $netlist $cell $cells} fets]} { fail $fets }

# Steps of one leg from its port to its rail. A step is every fet in parallel between
# two nets, as {width_um length_um area_um2 factor devices}, the factor weighted by area.
proc leg_steps {fets type gate port rail} {
    global kit netlist
    set parallel [dict create]
    foreach fet $fets {
        lassign $fet fet_type drain fet_gate source w l m
        if {$fet_type ne $type || $fet_gate ne $gate || $drain eq $source} continue
        dict lappend parallel [lsort [list $drain $source]] [list $w $l $m]
    }

    set described "$type chain on [string toupper $gate] from [string toupper $port]"
    set steps {}
    set visited [list $port]
    set net $port
    while {$net ne $rail} {
        set next {}
        foreach key [dict keys $parallel] {
            if {$net in $key && $key ni $steps} { lappend next $key }
        }
        if {![llength $next]} {
            if {$net eq $port} { error "no $type on [string toupper $gate] from [string toupper $port] in $netlist" }
            error "the $described ends at net $net in $netlist, short of [string toupper $rail]"
        }
        if {[llength $next] > 1} { error "the $described branches at net $net in $netlist" }
        set key [lindex $next 0]
        lappend steps $key
        set net [lindex [lsearch -inline -all -not -exact $key $net] 0]
        if {$net in $visited} { error "the $described closes on itself at net $net in $netlist" }
        lappend visited $net
    }

    set result {}
    foreach key $steps {
        set width 0.0
        set area  0.0
        set weighted 0.0
        set devices 0
        set lengths {}
        foreach device [dict get $parallel $key] {
            lassign $device w l m
            set width    [expr {$width + $w * $m}]
            set area     [expr {$area + $w * $l * $m}]
            set weighted [expr {$weighted + [kit_match::width_factor $kit $type $w] * $w * $l * $m}]
            set devices  [expr {$devices + $m}]
            lappend lengths $l
        }
        if {[llength [lsort -unique -real $lengths]] > 1} {
            error "the fets in parallel between nets [join $key { and }] differ in length in $netlist"
        }
        lappend result [list $width [lindex $lengths 0] $area [expr {$weighted / $area}] $devices]
    }
    return $result
}

# Threshold sigma of a leg, V. Each step's threshold acts on the current in proportion
# to its share of the chain's L / W, so equal steps in series add their areas.
proc leg_sigma {steps coefficient} {
    set squares 0.0
    foreach step $steps {
        lassign $step width length
        set squares [expr {$squares + $length / $width}]
    }
    set variance 0.0
    foreach step $steps {
        lassign $step width length area factor
        set weight [expr {$length / $width / $squares}]
        set variance [expr {$variance + ($weight * $coefficient * $factor) ** 2 / $area}]
    }
    expr {sqrt($variance)}
}

#--- Operating point -----------------------------------------------------------

set gm_names    [lmap {leg spec} [dict get $design legs] {lindex $spec 4}]
set ratio_names [dict keys [dict get $design ratios]]
if {[catch {hand_read::figures $op_file $corner [concat $gm_names $ratio_names]} values]} { fail $values }
set nominal [dict create]
foreach name [concat $gm_names $ratio_names] value $values { dict set nominal $name $value }

#--- Hand value ----------------------------------------------------------------

set leg_rows {}
set leg_sigma_v [dict create]
set gm_per_a    [dict create]
foreach {leg spec} [dict get $design legs] {
    lassign $spec type gate port rail gm_name
    if {[catch {leg_steps $fets $type $gate $port $rail} steps]} { fail $steps }
    set sigma_v [leg_sigma $steps [dict get $match $type]]
    dict set leg_sigma_v $leg $sigma_v
    dict set gm_per_a    $leg [dict get $nominal $gm_name]
    set area    [tcl::mathop::+ {*}[lmap step $steps {lindex $step 2}]]
    set devices [tcl::mathop::+ {*}[lmap step $steps {lindex $step 4}]]
    lappend leg_rows [list $leg [string toupper $port] [string toupper $rail] $devices [llength $steps] \
        [format %.5g $area] [format %.4g [expr {$sigma_v * 1e3}]] [format %.4g [dict get $gm_per_a $leg]]]
}

# A ratio's sigma adds each leg's gm / I x threshold sigma in quadrature.
set hand_pct [dict create]
foreach {ratio legs} [dict get $design ratios] {
    set variance 0.0
    foreach leg $legs {
        set variance [expr {$variance + ([dict get $gm_per_a $leg] * [dict get $leg_sigma_v $leg]) ** 2}]
    }
    dict set hand_pct $ratio [expr {sqrt($variance) * 100}]
}

#--- Measured value ------------------------------------------------------------

# The sigma of each ratio over the samples, as a share of the nominal ratio.
set measured_pct [dict create]
if {$measured ne ""} {
    foreach ratio $ratio_names {
        if {[catch {hand_read::sigma $measured $bench $corner $ratio} sigma]} { fail $sigma }
        dict set measured_pct $ratio [expr {$sigma / [dict get $nominal $ratio] * 100}]
    }
}

#--- Sizing record -------------------------------------------------------------

# The record's mirror term at -40 C is one ratio's sigma x sqrt(1 + p2_gain^2), with one
# ratio's sigma = sqrt(2) x the threshold sigma of a leg's stack x mirror_gm_per_a. The
# record does not hold p2_gain, so it is recovered from the term and the ratio's sigma.
# A sigma at the run's corner reaches -40 C through the record's gm / I over P1's.
if {$cell eq "bgr_mirror"} {
    foreach name {mirror_w_um mirror_l_um mirror_stack mirror_gm_per_a sigma_mirror_pct} {
        if {[catch {hand_read::record_value $sizing $name} value]} { fail $value }
        set $name $value
    }
    set record_leg_v   [expr {[dict get $match pfet] * [kit_match::width_factor $kit pfet $mirror_w_um] / sqrt($mirror_w_um * $mirror_l_um * $mirror_stack)}]
    set record_ratio   [expr {sqrt(2) * $record_leg_v * $mirror_gm_per_a * 100}]
    set record_factor  [expr {$sigma_mirror_pct / $record_ratio}]
    if {$record_factor < 1} {
        fail "sizing record $sizing: sigma_mirror_pct $sigma_mirror_pct is less than one ratio's sigma, [format %.4g $record_ratio]%"
    }
    set p2_gain [expr {sqrt($record_factor ** 2 - 1)}]
    set scale   [expr {$mirror_gm_per_a / [dict get $gm_per_a P1]}]
    set columns [list record hand]
    set terms   [dict create record [dict create p3 $record_ratio p2 $record_ratio]]
    dict set terms hand [dict create p3 [expr {[dict get $hand_pct p3_p1_ratio] * $scale}] p2 [expr {[dict get $hand_pct p2_p1_ratio] * $scale}]]
    if {$measured ne ""} {
        lappend columns measured
        dict set terms measured [dict create p3 [expr {[dict get $measured_pct p3_p1_ratio] * $scale}] p2 [expr {[dict get $measured_pct p2_p1_ratio] * $scale}]]
    }
    foreach column $columns {
        dict set terms $column mirror [expr {hypot([dict get $terms $column p3], $p2_gain * [dict get $terms $column p2])}]
    }
}

#--- Report --------------------------------------------------------------------

puts "| leg | port | rail | devices | steps in series | gate area, um2 | threshold sigma, mV | gm / I, 1/V |"
puts "|---|---|---|---|---|---|---|---|"
foreach row $leg_rows { puts "| [join $row { | }] |" }
puts ""

set deviations [dict create]
if {$measured eq ""} {
    puts "| ratio | legs | nominal | hand sigma, % |"
    puts "|---|---|---|---|"
} else {
    puts "| ratio | legs | nominal | hand sigma, % | measured sigma, % | measured against hand |"
    puts "|---|---|---|---|---|---|"
}
foreach {ratio legs} [dict get $design ratios] {
    set hand [dict get $hand_pct $ratio]
    set row [list $ratio [join $legs :] [dict get $nominal $ratio] [format %.4g $hand]]
    if {$measured ne ""} {
        set deviation [expr {[dict get $measured_pct $ratio] / $hand - 1}]
        dict set deviations $ratio $deviation
        lappend row [format %.4g [dict get $measured_pct $ratio]] \
            "[format %.1f [expr {abs($deviation) * 100}]]% [expr {$deviation < 0 ? "below" : "above"}]"
    }
    puts "| [join $row { | }] |"
}
puts ""

if {$cell eq "bgr_mirror"} {
    puts "| term at -40 C | [join [lmap column $columns {string cat $column ", %"}] { | }] |"
    puts "|---|[string repeat ---| [llength $columns]]"
    foreach {key label} {p3 "P3:P1 ratio" p2 "P2:P1 ratio" mirror "mirror term, sqrt(P3:P1^2 + (p2_gain x P2:P1)^2)"} {
        puts "| $label | [join [lmap column $columns {format %.4g [dict get $terms $column $key]}] { | }] |"
    }
    puts ""
}

# cell area and LVS verdict from a signoff report
if {$report ne ""} {
    if {[catch {package require json}]} { fail "tcllib's json package is missing" }
    if {[catch {hand_read::text $report "signoff report"} text]} { fail $text }
    if {[catch {json::json2dict $text} data]} { fail "cannot read $report as JSON" }
    set figure $cell.area_um2
    if {![dict exists $data figures $figure]} { fail "no $figure in $report" }
    set cell_area [dict get $data figures $figure]
    if {![string is double -strict $cell_area] || $cell_area <= 0} { fail "$figure is not a positive number in $report" }
    set items {}
    if {[dict exists $data checks lvs items]} { set items [dict get $data checks lvs items] }
    set found {}
    foreach item $items {
        if {[dict get $item name] eq $cell} { lappend found $item }
    }
    if {[llength $found] != 1} { fail "[llength $found] LVS items of $cell in $report, not one" }
    set item [lindex $found 0]
    if {[dict get $item status] ne "pass"} { fail "LVS of $cell is [dict get $item status] in $report: [dict get $item text]" }
    set gate_area [tcl::mathop::+ 0 {*}[lmap fet $fets {expr {[lindex $fet 4] * [lindex $fet 5] * [lindex $fet 6]}}]]
    puts "| cell | cell area, um2 | gate area of its fets, um2 | LVS |"
    puts "|---|---|---|---|"
    puts "| $cell | [format %.6g $cell_area] | [format %.6g $gate_area] | [dict get $item status]: [dict get $item text] |"
    puts ""
}

foreach ratio $ratio_names {
    set stem [string map {_ratio ""} $ratio]
    puts "hand_${stem}_pct = [format %.4g [dict get $hand_pct $ratio]]"
    if {$measured ne ""} { puts "measured_${stem}_pct = [format %.4g [dict get $measured_pct $ratio]]" }
}
if {$cell eq "bgr_mirror"} {
    puts "record_p2_gain = [format %.4g $p2_gain]"
    foreach column $columns { puts "${column}_mirror_term_pct = [format %.4g [dict get $terms $column mirror]]" }
}

#--- Comparison ----------------------------------------------------------------

if {$measured eq ""} { exit 0 }

# The worst ratio is the one furthest from its hand value. Of equal ones, the first is kept.
set worst ""
dict for {ratio deviation} $deviations {
    if {$worst eq "" || abs($deviation) > abs([dict get $deviations $worst])} { set worst $ratio }
}
set deviation [dict get $deviations $worst]
set verdict   [expr {abs($deviation) <= $tolerance ? "PASS" : "FAIL"}]
puts ""
puts "$verdict: the furthest ratio from its hand value is $worst, whose measured sigma\
[format %.4g [dict get $measured_pct $worst]]% is [format %.1f [expr {abs($deviation) * 100}]]%\
[expr {$deviation < 0 ? "below" : "above"}] the hand value [format %.4g [dict get $hand_pct $worst]]%,\
[expr {$verdict eq "PASS" ? "within" : "beyond"}] the [format %.0f [expr {$tolerance * 100}]]% allowed"
exit [expr {$verdict eq "PASS" ? 0 : 1}]
