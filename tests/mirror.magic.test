#-----------------------------------------------------------------------------
# mirror.magic.test  Ratioed current mirror tests in Magic batch
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
# ::argv holds Magic's command line: set tcltest's options here so that it never reads them.
configure -verbose {body error}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root waskel]
package require waskel
set rules [waskel::rules load [file join $root kits sky130 rules.tcl]]
source [file join $root tests magic_lib.tcl]

# mirror saves its cell, and extraction writes .ext and .spice, into the working folder: a scratch one.
set here [pwd]
close [file tempfile tmp waskel_mirror]
file delete $tmp
file mkdir $tmp
cd $tmp

set pmos [dict get $rules device.pmos.model]
set nmos [dict get $rules device.nmos.model]
set wmin [dict get $rules device.pmos.wmin]
set lmin [dict get $rules device.pmos.lmin]
set grid [dict get $rules grid]

#--- Readers -----------------------------------------------------------------

# Devices of each row of a drawn cell, left to right by their placed x: {{name ...} ...}.
proc row_order {drawn} {
    set rows {}
    dict for {name place} [dict get $drawn devices] {
        dict lappend rows [dict get $place row] [list $name [dict get $place x]]
    }
    lmap r [lsort -integer [dict keys $rows]] { lmap d [lsort -real -index 1 [dict get $rows $r]] { lindex $d 0 } }
}

# Magic's flat netlist of CELL: {model gate {source/drain sorted} body w l} a device, with every net
# that is not in PORTS written "inner".
proc flat_devices {cell ports} {
    load $cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    if {![file exists $cell.spice]} { error "flat_devices: ext2spice wrote no $cell.spice" }
    set found {}
    dict for {name sub} [read_spice $cell.spice] {
        if {$name ne $cell} continue
        foreach device [dict get $sub devices] {
            lassign $device - nets model params
            set nets [lmap n $nets { expr {$n in $ports ? $n : "inner"} }]
            lassign $nets d g s b
            lappend found [list $model $g [lsort [list $d $s]] $b [dict get $params w] [dict get $params l]]
        }
    }
    return $found
}

# Count of each distinct entry of LIST, as a sorted dict.
proc tally {list} {
    set count {}
    foreach item $list { dict incr count $item }
    return [lsort -stride 2 -index 0 $count]
}

# Gate-area centroid of the instances of CELL whose names start with each of LEGS, read from Magic's
# own instance boxes: leg -> {x y}, um.
proc magic_centroids {drawn legs} {
    load [dict get $drawn cell]
    set result {}
    foreach leg $legs {
        set sx 0.0
        set sy 0.0
        set sa 0.0
        dict for {name place} [dict get $drawn devices] {
            if {![string match ${leg}_* $name]} continue
            select clear
            select cell $name
            lassign [lmap v [select bbox] { magic::i2u $v }] x0 y0 x1 y1
            set a [expr {[dict get $place w] * [dict get $place l]}]
            set sx [expr {$sx + $a * ($x0 + $x1) / 2.0}]
            set sy [expr {$sy + $a * ($y0 + $y1) / 2.0}]
            set sa [expr {$sa + $a}]
        }
        select clear
        dict set result $leg [list [expr {$sx / $sa}] [expr {$sy / $sa}]]
    }
    return $result
}

# 1 when every point of CENTROIDS lies within TOLERANCE um of the first.
proc coincide {centroids {tolerance 0.006}} {
    lassign [lindex [dict values $centroids] 0] x0 y0
    foreach p [dict values $centroids] {
        lassign $p x y
        if {abs($x - $x0) > $tolerance || abs($y - $y0) > $tolerance} { return 0 }
    }
    return 1
}

# Mean slot of each leg over ROWS of leg names: leg -> mean, and the middle slot.
proc mean_slots {rows} {
    set sums {}
    set counts {}
    foreach row $rows {
        set i 0
        foreach leg $row {
            dict set sums $leg [expr {[expr {[dict exists $sums $leg] ? [dict get $sums $leg] : 0}] + $i}]
            dict incr counts $leg
            incr i
        }
    }
    set middle [expr {([llength [lindex $rows 0]] - 1) / 2.0}]
    list [dict map {leg sum} $sums { expr {double($sum) / [dict get $counts $leg]} }] $middle
}

#--- Patterns ----------------------------------------------------------------

test mirror-deal-even {legs of one count each are dealt in turn} -body {
    waskel::deal {A 1 B 1 C 1}
} -result {A B C}

test mirror-deal-spread {a leg of twice the count is dealt at both ends} -body {
    waskel::deal {PM1 1 PM2 1 PI 2}
} -result {PI PM1 PM2 PI}

test mirror-palindrome-one-to-eight {1:8 puts the one unit in the middle} -body {
    waskel::palindrome {NM1 1 NM2 8}
} -result {NM2 NM2 NM2 NM2 NM1 NM2 NM2 NM2 NM2}

test mirror-palindrome-two-odd {two legs of odd count have no row that reads the same both ways} -body {
    waskel::palindrome {A 1 B 1}
} -result {}

test mirror-rows-cyclic {1:1:1 in three rows turns one slot a row} -body {
    waskel::centred_rows {A 1 B 1 C 1} 3
} -result {cyclic {{A B C} {B C A} {C A B}}}

test mirror-rows-mirrored {1:1:1:1 in two rows reverses every other row} -body {
    waskel::centred_rows {A 1 B 1 C 1 D 1} 2
} -result {mirrored {{A B C D} {D C B A}}}

test mirror-rows-refused {1:1 in one row has no common centroid} -body {
    refused {waskel::centred_rows {A 1 B 1} 1} "no common-centroid pattern" "A:1 B:1"
} -result refused

test mirror-rows-refused-odd {1:1:2 in three rows has no common centroid} -body {
    refused {waskel::centred_rows {A 1 B 1 C 2} 3} "no common-centroid pattern"
} -result refused

# Every count set of up to four legs of 1 to 3 units, in 1 to 4 rows: each answer centres every leg.
test mirror-rows-every-answer-centred {every pattern returned puts each leg's mean slot in the middle} -body {
    set bad {}
    set answered 0
    foreach legs {{A} {A B} {A B C} {A B C D}} {
        set sets {{}}
        foreach leg $legs {
            set next {}
            foreach s $sets { foreach n {1 2 3} { lappend next [concat $s $leg $n] } }
            set sets $next
        }
        foreach counts $sets {
            for {set r 1} {$r <= 4} {incr r} {
                if {[catch {waskel::centred_rows $counts $r} found]} continue
                incr answered
                lassign [mean_slots [lindex $found 1]] means middle
                dict for {leg mean} $means {
                    if {abs($mean - $middle) > 1e-9} { lappend bad "$counts in $r rows: $leg at $mean" }
                }
                foreach row [lindex $found 1] {
                    if {[tally $row] ne [tally [concat {*}[lmap {leg n} $counts { lrepeat $n $leg }]]]} {
                        lappend bad "$counts in $r rows: row {$row} does not hold the counts"
                    }
                }
            }
        }
    }
    list [expr {$answered > 100}] $bad
} -result {1 {}}

#--- Core-like mirror: 1:1:1 stacks under cascodes, with legs beside -----------

set core [waskel::mirror $rules -name core -type pmos -body VDD -guard nwell -legs {
    {P1 PG VDD 2 2 3 drain VA top {4 1}} {P2 PG VDD 2 2 3 drain VB top {4 1}} {P3 PG VDD 2 2 3 drain VC top {4 1}}
} -beside {{PT PG VDD 0.42 2 4 drain ST} {PK PG VDD 0.42 2 1 drain SK}}]
set core_ports {VDD PG VA VB VC ST SK}

test mirror-core-pattern {three stack rows turn one slot a row, the cascode fingers read the same both ways, beside legs above} -body {
    list [dict get $core methods] [dict get $core pattern]
} -result {{unit cyclic top palindrome} {{D P1 P2 P3 D} {D P2 P3 P1 D} {D P3 P1 P2 D} {D P1 P2 P3 P3 P2 P1 D} {D PT PT PT D} {D PT PK D}}}

test mirror-core-ends {every row begins and ends in a dummy} -body {
    lsort -unique [lmap row [row_order $core] { string cat [string index [lindex $row 0] 0] [string index [lindex $row end] 0] }]
} -result DD

test mirror-core-centroid {the three legs share the group's centre, as returned} -body {
    list [coincide [dict get $core centroid]] [coincide [dict merge [dict get $core centroid] [list all [dict get $core centre]]]]
} -result {1 1}

test mirror-core-centroid-magic {the three legs share one centroid, from Magic's own instance boxes} -body {
    coincide [magic_centroids $core {P1 P2 P3}]
} -result 1

test mirror-core-netlist {Magic's netlist: three series units and two cascode fingers a leg, the beside stack, ten dummies} -body {
    tally [flat_devices waskel_mirror_core $core_ports]
} -result [list [list $pmos PG {SK VDD} VDD 0.42 2] 1 [list $pmos PG {ST inner} VDD 0.42 2] 1 \
    [list $pmos PG {VA inner} VDD 2 1] 2 [list $pmos PG {VB inner} VDD 2 1] 2 [list $pmos PG {VC inner} VDD 2 1] 2 \
    [list $pmos PG {VDD inner} VDD 0.42 2] 1 [list $pmos PG {VDD inner} VDD 2 2] 3 [list $pmos PG {inner inner} VDD 0.42 2] 2 \
    [list $pmos PG {inner inner} VDD 2 2] 6 [list $pmos VDD {VDD VDD} VDD 0.42 2] 4 [list $pmos VDD {VDD VDD} VDD 2 1] 2 \
    [list $pmos VDD {VDD VDD} VDD 2 2] 6]

test mirror-core-series {each inner net joins two units of a stack, or a unit and its two cascode fingers} -body {
    flat_devices waskel_mirror_core $core_ports
    set terminals {}
    dict for {name sub} [read_spice waskel_mirror_core.spice] {
        if {$name ne "waskel_mirror_core"} continue
        foreach device [dict get $sub devices] {
            lassign [lindex $device 1] d g s b
            foreach n [list $d $s] { if {$n ni $core_ports} { dict incr terminals $n } }
        }
    }
    lsort -integer [dict values $terminals]
} -result {2 2 2 2 2 2 2 2 2 3 3 3}

test mirror-core-drc {Magic counts no DRC error in the core-like mirror} -body {
    load waskel_mirror_core
    drc_count
} -result 0

#--- 1:8 ---------------------------------------------------------------------

set ratio [waskel::mirror $rules -name ratio -type nmos -body VSS -guard psub \
    -legs {{NM1 MG VSS 2 1 1 drain MG} {NM2 MG MS 2 1 1 drain PB units 8}}]

test mirror-ratio-pattern {1:8 puts the unit leg in the middle of the eight, in one row} -body {
    list [dict get $ratio methods] [dict get $ratio pattern]
} -result {{unit palindrome} {{D NM2 NM2 NM2 NM2 NM1 NM2 NM2 NM2 NM2 D}}}

test mirror-ratio-centroid {both legs share one centroid, from Magic's own instance boxes} -body {
    coincide [magic_centroids $ratio {NM1 NM2}]
} -result 1

test mirror-ratio-netlist {Magic's netlist: one diode device, eight on MS, two dummies on VSS} -body {
    tally [flat_devices waskel_mirror_ratio {VSS MG MS PB}]
} -result [list [list $nmos MG {MG VSS} VSS 2 1] 1 [list $nmos MG {MS PB} VSS 2 1] 8 [list $nmos VSS {VSS VSS} VSS 2 1] 2]

test mirror-ratio-pins {the returned pins are each drain, the gate, the sources and the body} -body {
    dict keys [dict get $ratio pins]
} -result {MG PB VSS MS}

foreach net {MG PB VSS MS} {
    test mirror-ratio-pin-$net "pin $net is a labelled port on metal2 outside the ring" -body {
        load waskel_mirror_ratio
        lassign [dict get $ratio pins $net] layer pinbox
        units $pinbox
        select clear
        select area labels
        set labelled [expr {[list $net $layer {}] in [lindex [what -list] 1]}]
        select clear
        set port [expr {![catch {port $net index} i] && [string is integer -strict $i]}]
        set outside [expr {[lindex $pinbox 2] < [lindex [dict get $ratio ring] 0]}]
        list $layer $labelled $port [spans $layer $pinbox] $outside
    } -result {metal2 1 1 1 1}
}

test mirror-ratio-drc {Magic counts no DRC error in the 1:8 mirror} -body {
    load waskel_mirror_ratio
    drc_count
} -result 0

#--- Two gate lines ----------------------------------------------------------

# The amplifier's loads in small: NA and NC on GA, NB and NO on GB, a stack of two under a cascode.
set loads [waskel::mirror $rules -name loads -type nmos -body VSS -guard psub -legs {
    {NA GA VSS 1 2 2 drain GA top {2 1}} {NC GA VSS 1 2 2 drain OC top {2 1}}
    {NB GB VSS 1 2 2 drain GB top {2 1}} {NO GB VSS 1 2 2 drain OO top {2 1}}
}]

test mirror-loads-pattern {four legs in two stack rows reverse every other row} -body {
    list [dict get $loads methods] [lrange [dict get $loads pattern] 0 1]
} -result {{unit mirrored top palindrome} {{D NA NC NB NO D} {D NO NB NC NA D}}}

test mirror-loads-centroid {the four legs on two gate lines share one centroid, from Magic's own instance boxes} -body {
    coincide [magic_centroids $loads {NA NC NB NO}]
} -result 1

test mirror-loads-gates {Magic's netlist: eight devices on each gate line, both diodes tied, six dummies} -body {
    set found [flat_devices waskel_mirror_loads {VSS GA GB OC OO}]
    list [llength [lsearch -all -index 1 $found GA]] [llength [lsearch -all -index 1 $found GB]] \
        [llength [lsearch -all -index 1 $found VSS]] [llength [lsearch -all -index 2 $found {GA inner}]] \
        [llength [lsearch -all -index 2 $found {GB inner}]]
} -result {8 8 6 2 2}

test mirror-loads-drc {Magic counts no DRC error in the two-gate mirror} -body {
    load waskel_mirror_loads
    drc_count
} -result 0

#--- Fingers and rows ---------------------------------------------------------

test mirror-one-one-two-refused {1:1:2 of one finger a unit in one row is refused: no common centroid} -body {
    refused {waskel::mirror $rules -name pb1 -type pmos -body VDD -guard nwell \
        -legs {{A PB VDD 2 1 1 drain PB} {B PB VDD 2 1 1 drain MG} {C PB VDD 2 1 1 drain IO units 2}}} \
        "no common-centroid pattern" "A:1 B:1 C:2"
} -result refused

set pb [waskel::mirror $rules -name pb -type pmos -body VDD -guard nwell -fingers 2 -rows 2 \
    -legs {{A PB VDD 2 1 1 drain PB} {B PB VDD 2 1 1 drain MG} {C PB VDD 2 1 1 drain IO units 2}} \
    -beside {{R PB VDD 0.42 2 1 drain SW}}]

test mirror-one-one-two-fingers {1:1:2 in two fingers a unit over two rows reverses the second row} -body {
    list [dict get $pb methods] [dict get $pb pattern]
} -result {{unit mirrored} {{D C A B C D} {D C B A C D} {D R D}}}

test mirror-one-one-two-centroid {the three legs share one centroid, from Magic's own instance boxes} -body {
    coincide [magic_centroids $pb {A B C}]
} -result 1

test mirror-one-one-two-netlist {Magic's netlist: each unit as two fingers of half its width} -body {
    tally [flat_devices waskel_mirror_pb {VDD PB MG IO SW}]
} -result [list [list $pmos PB {IO VDD} VDD 1 1] 4 [list $pmos PB {MG VDD} VDD 1 1] 2 [list $pmos PB {PB VDD} VDD 1 1] 2 \
    [list $pmos PB {SW VDD} VDD 0.42 2] 1 [list $pmos VDD {VDD VDD} VDD 0.42 2] 2 [list $pmos VDD {VDD VDD} VDD 1 1] 4]

test mirror-one-one-two-drc {Magic counts no DRC error in the fingered mirror} -body {
    load waskel_mirror_pb
    drc_count
} -result 0

#--- Unequal sizes -------------------------------------------------------------

# Beside legs of two lengths, in both orders: each end dummy takes the size of the device beside it.
foreach {case beside} {short_first {{S G VDD 0.42 1 1 drain OS} {L G VDD 0.42 3 1 drain OL}}
                       long_first  {{L G VDD 0.42 3 1 drain OL} {S G VDD 0.42 1 1 drain OS}}} {
    set drawn($case) [waskel::mirror $rules -name $case -type pmos -body VDD -guard nwell \
        -legs {{A G VDD 2 2 1 drain OA} {B G VDD 2 2 1 drain OB}} -fingers 2 -beside $beside]
    test mirror-beside-$case "beside legs [lmap leg $beside { lindex $leg 0 }]: end dummies take their neighbours' lengths" -body {
        set order [lindex [row_order $drawn($case)] end]
        set lengths [lmap name $order { format %.3f [dict get $drawn($case) devices $name l] }]
        list [lindex $lengths 0] [lindex $lengths 1] [lindex $lengths end-1] [lindex $lengths end]
    } -result [expr {$case eq "short_first" ? {1.000 1.000 3.000 3.000} : {3.000 3.000 1.000 1.000}}]
    test mirror-beside-$case-drc "beside legs [lmap leg $beside { lindex $leg 0 }]: no DRC error" -body {
        load waskel_mirror_$case
        drc_count
    } -result 0
}

# A cascode row narrower than the stack rows, then wider: the rows centre on the widest, and the legs
# keep one centroid in x and y.
foreach {case unit top} {top_narrow {2 4 2} {4 1} top_wide {1 1 2} {2 4}} {
    set drawn($case) [waskel::mirror $rules -name $case -type pmos -body VDD -guard nwell \
        -legs [list [list A G VDD {*}$unit drain OA top $top] [list B G VDD {*}$unit drain OB top $top]]]
    test mirror-centre-$case "unit {$unit}, top {$top}: every row's middle at one x, one centroid" -body {
        set middles {}
        foreach row [row_order $drawn($case)] {
            set xs [lmap name $row { expr {[dict get $drawn($case) devices $name x] + [dict get $drawn($case) devices $name l] / 2.0} }]
            lappend middles [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        }
        set spread [expr {[tcl::mathfunc::max {*}$middles] - [tcl::mathfunc::min {*}$middles]}]
        list [expr {$spread <= 0.006}] [coincide [magic_centroids $drawn($case) {A B}]]
    } -result {1 1}
}

test mirror-unequal-legs {legs of unequal units are refused, whichever comes first} -body {
    list [refused {waskel::mirror $rules -name u1 -type pmos -body VDD -guard nwell \
            -legs {{A G VDD 2 1 1 drain OA} {B G VDD 3 1 1 drain OB}}} "leg B's w '3' differs from leg A's '2'"] \
        [refused {waskel::mirror $rules -name u2 -type pmos -body VDD -guard nwell \
            -legs {{B G VDD 3 1 1 drain OB} {A G VDD 2 1 1 drain OA}}} "leg A's w '2' differs from leg B's '3'"]
} -result {refused refused}

#--- Limits ------------------------------------------------------------------

test mirror-width-at-minimum {a unit at the kit's least width and length is drawn} -body {
    set m [waskel::mirror $rules -name wmin -type pmos -body VDD -guard nwell \
        -legs [list [list A G VDD $wmin $lmin 1 drain OA units 2] [list B G VDD $wmin $lmin 1 drain OB units 2]]]
    list [format %.3f [dict get $m devices A_1_u1 w]] [format %.3f [dict get $m devices A_1_u1 l]]
} -result {0.420 0.150}

proc leg_with {args} { return [list {A G VDD 2 1 1 drain OA} [list B {*}$args]] }

set refusals [list \
    width-under     [list -legs [list [list A G VDD [expr {$wmin - $grid}] 1 1]]] [list "under the kit's minimum width $wmin"] \
    finger-under    [list -legs [list [list A G VDD [expr {2 * ($wmin - $grid)}] 1 1]] -fingers 2] \
                    [list "finger" "under the kit's minimum width $wmin"] \
    length-under    [list -legs [list [list A G VDD 2 [expr {$lmin - $grid}] 1]]] [list "length" "under the kit's minimum $lmin"] \
    top-under       [list -legs [list [list A G VDD 2 1 1 top [list 2 [expr {$lmin - $grid}]]]]] [list "top length"] \
    finger-off-grid [list -legs {{A G VDD 1.005 1 1} {B G VDD 1.005 1 1}} -fingers 2] [list "off the $grid um grid"] \
    top-not-whole   [list -legs {{A G VDD 2 1 2 top {3 1}} {B G VDD 2 1 2 top {3 1}}}] [list "no whole number of 2.000 um unit fingers"] \
    dummies-zero    [list -legs {{A G VDD 2 1 1} {B G VDD 2 1 1}} -fingers 2 -dummies 0] [list "-dummies 0"] \
    guard-none      [list -legs {{A G VDD 2 1 1} {B G VDD 2 1 1}} -fingers 2 -guard none] [list "-guard none"] \
    guard-wrong     [list -legs {{A G VDD 2 1 1} {B G VDD 2 1 1}} -fingers 2 -guard psub] [list "nwell ring"] \
    type-unknown    [list -legs {{A G VDD 2 1 1} {B G VDD 2 1 1}} -fingers 2 -type npn] [list "type 'npn'"] \
    no-gate         [list -legs {{A {} VDD 2 1 1} {B G VDD 2 1 1}} -fingers 2] [list "leg A has no gate net"] \
    no-source       [list -legs {{A G {} 2 1 1} {B G VDD 2 1 1}} -fingers 2] [list "leg A has no source net"] \
    no-legs         [list -legs {}] [list "no legs"] \
    short-leg       [list -legs {{A G VDD 2 1}}] [list "needs NAME GATE SOURCE W L STACK"] \
    unknown-key     [list -legs {{A G VDD 2 1 1 gain 3}}] [list "unknown key 'gain'"] \
    stack-zero      [list -legs {{A G VDD 2 1 0} {B G VDD 2 1 0}}] [list "stack '0'"] \
    units-zero      [list -legs [leg_with G VDD 2 1 1 drain OB units 0]] [list "units '0'"] \
    fingers-zero    [list -legs {{A G VDD 2 1 1} {B G VDD 2 1 1}} -fingers 0] [list "-fingers '0'"] \
    rows-uneven     [list -legs {{A G VDD 2 1 1} {B G VDD 2 1 1}} -fingers 2 -rows 3] [list "do not split over 3 rows"] \
    leg-twice       [list -legs {{A G VDD 2 1 1} {A G VDD 2 1 1}} -fingers 2] [list "leg A is given twice"] \
    inner-net       [list -legs {{A G VDD 2 1 2 drain B_n1} {B G VDD 2 1 2}} -fingers 2] [list "net B_n1"] \
    not-centred     [list -legs {{A G VDD 2 1 1} {B G VDD 2 1 1}}] [list "no common-centroid pattern"] \
]
set k 0
foreach {case options words} $refusals {
    set call [dict merge [list -name r[incr k] -type pmos -body VDD -guard nwell] $options]
    test mirror-refuses-$case "refused: $case" -body {
        refused {waskel::mirror $rules {*}$call} {*}$words
    } -result refused
}

test mirror-refusal-draws-nothing {a refused mirror leaves no cell behind} -body {
    list [cell_exists waskel_mirror_r1] [cell_exists waskel_mirror_u1]
} -result {0 0}

cd $here
file delete -force $tmp
cleanupTests
