#-----------------------------------------------------------------------------
# res_string.magic.test  Interdigitated resistor string tests in Magic batch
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

# res_string saves its cell, and extraction writes .ext and .spice, into the working folder: a scratch one.
set here [pwd]
close [file tempfile tmp waskel_res]
file delete $tmp
file mkdir $tmp
cd $tmp

set model [dict get $rules device.res.model]
set wmin  [dict get $rules device.res.wmin]
set wmax  [dict get $rules device.res.wmax]
set lmin  [dict get $rules device.res.lmin]
set grid  [dict get $rules grid]

#--- Readers -----------------------------------------------------------------

# 1 when every resistor of COUNTS has COUNT slots in ROW and its slot indices sum to count x (N - 1) / 2.
proc centred {counts row} {
    set n [llength $row]
    foreach {res count} $counts {
        set slots [lsearch -all -exact $row $res]
        if {[llength $slots] != $count || 2 * [tcl::mathop::+ 0 {*}$slots] != $count * ($n - 1)} { return 0 }
    }
    return [expr {$n == [tcl::mathop::+ 0 {*}[dict values $counts]]}]
}

# Magic's flat netlist of CELL: {ports {...} devices {{a b model l} ...}}, l rounded to 0.001 um.
proc flat_resistors {cell} {
    load $cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    if {![file exists $cell.spice]} { error "flat_resistors: ext2spice wrote no $cell.spice" }
    set sub [dict get [read_spice $cell.spice] $cell]
    set devices [lmap device [dict get $sub devices] {
        lassign $device - nets model params
        list {*}[lrange $nets 0 1] $model [format %.3f [dict get $params l]]
    }]
    return [dict create ports [dict get $sub ports] devices $devices]
}

# Chains of a flat netlist, walked from each port through nets that are not ports: a sorted list of
# {{END END} COUNT LENGTH MODEL}, one a chain. An inner net that does not join exactly two devices,
# or a chain of mixed lengths, is listed as such.
proc chains {netlist} {
    set ports [dict get $netlist ports]
    set devices [dict get $netlist devices]
    set at [dict create]
    set i 0
    foreach device $devices {
        foreach net [lrange $device 0 1] { dict lappend at $net $i }
        incr i
    }
    set found {}
    set bad {}
    dict for {net list} $at {
        if {$net ni $ports && [llength $list] != 2} { lappend bad "inner net $net joins [llength $list] devices" }
    }
    set walked [dict create]
    foreach start $ports {
        if {![dict exists $at $start]} continue
        foreach first [dict get $at $start] {
            if {[dict exists $walked $first]} continue
            set net $start
            set device $first
            set lengths {}
            while 1 {
                dict set walked $device 1
                lassign [lindex $devices $device] a b model l
                lappend lengths $l
                set net [expr {$a eq $net ? $b : $a}]
                if {$net in $ports || [llength [dict get $at $net]] != 2} break
                set device [lindex [lsearch -all -inline -not [dict get $at $net] $device] 0]
            }
            set l [lsort -unique $lengths]
            if {[llength $l] != 1} { set l "mixed {$lengths}" }
            lappend found [list [lsort [list $start $net]] [llength $lengths] $l $model]
        }
    }
    if {[dict size $walked] != [llength $devices]} { lappend bad "[expr {[llength $devices] - [dict size $walked]}] devices reach no port" }
    return [concat [lsort $found] $bad]
}

# The chains a list of resistors should give, dummies added: as `chains` returns them.
proc expected_chains {resistors rows body dummies} {
    global model
    set list [lmap res $resistors {
        lassign $res - from to count length
        list [lsort [list $from $to]] $count [format %.3f $length] $model
    }]
    foreach length $rows {
        for {set k 0} {$k < 2 * $dummies} {incr k} { lappend list [list [list $body $body] 1 [format %.3f $length] $model] }
    }
    return [lsort $list]
}

# Count of each distinct entry of LIST, as a sorted dict.
proc tally {list} {
    set count {}
    foreach item $list { dict incr count $item }
    return [lsort -stride 2 -index 0 $count]
}

# Centroid of each resistor's segments from Magic's own instance boxes: resistor -> {x y}, um.
proc magic_centroids {drawn} {
    load [dict get $drawn cell]
    set sums {}
    dict for {name place} [dict get $drawn segments] {
        regexp {^(.*)_[0-9]+$} $name -> res
        select clear
        select cell $name
        lassign [lmap v [select bbox] { magic::i2u $v }] x0 y0 x1 y1
        dict lappend sums $res [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] 1]
    }
    select clear
    dict map {res points} $sums { waskel::mean_point $points }
}

# 1 when every point of CENTROIDS lies within TOLERANCE um of POINT.
proc all_at {centroids point {tolerance 0.006}} {
    lassign $point x0 y0
    foreach p [dict values $centroids] {
        lassign $p x y
        if {abs($x - $x0) > $tolerance || abs($y - $y0) > $tolerance} { return 0 }
    }
    return 1
}

# Instances of CELL in rows of overlapping y-extent, bottom first, each row's names by x.
proc instance_rows {cell} {
    load $cell
    set boxes {}
    foreach name [cellname list childinst $cell] {
        select clear
        select cell $name
        lappend boxes [list $name {*}[lmap v [select bbox] { magic::i2u $v }]]
    }
    select clear
    set rows {}
    set top ""
    foreach b [lsort -real -index 2 $boxes] {
        lassign $b name x0 y0 x1 y1
        if {$top ne "" && $y0 < $top} {
            lset rows end [concat [lindex $rows end] [list [list $name $x0]]]
            set top [expr {max($top, $y1)}]
        } else {
            lappend rows [list [list $name $x0]]
            set top $y1
        }
    }
    lmap row $rows { lmap item [lsort -real -index 1 $row] { lindex $item 0 } }
}

# The pattern of each row as Magic placed it: dummies as D, segments as their resistor's name.
proc placed_pattern {cell} {
    lmap row [instance_rows $cell] {
        lmap name $row { expr {[regexp {^(.*)_[0-9]+$} $name -> res] ? $res : "D"} }
    }
}

#--- Patterns ----------------------------------------------------------------

test res-pattern-palindrome {one odd count reads the same both ways, the odd one in the middle} -body {
    waskel::res_pattern {R1 5 R3T 12 R3B 12}
} -result {R3T R3B R1 R3T R3B R3T R3B R3T R3B R1 R3T R3B R3T R3B R1 R3B R3T R3B R3T R1 R3B R3T R3B R3T R3B R3T R1 R3B R3T}

test res-pattern-alternate {equal counts alternate from each end to the middle} -body {
    list [waskel::res_pattern {A 4 B 4}] [waskel::res_pattern {R2a 6 R2b 6 R1 1}]
} -result {{A B A B B A B A} {R2a R2b R2a R2b R2a R2b R1 R2b R2a R2b R2a R2b R2a}}

test res-pattern-five-odd {five odd counts: the middle slot, then mirrored zero-sum triples, exactly centred} -body {
    set counts {R2AT 5 R2AB 9 R2BT 5 R2BB 9 RM 5}
    set row [waskel::res_pattern $counts]
    list [centred $counts $row] [lindex $row 16] [lrange $row 13 19]
} -result {1 RM {R2AT R2BT R2BT RM R2AT R2AT R2BT}}

test res-pattern-deterministic {the same counts give the same row every time} -body {
    set counts {A 3 B 5 C 7 D 9 E 11}
    expr {[waskel::res_pattern $counts] eq [waskel::res_pattern $counts]}
} -result 1

# Every count set of three or four resistors of 1 to 7 segments. A set is impossible exactly when a
# row of an even slot count holds an odd count, or two resistors have one segment each.
test res-pattern-every-answer-centred {every row returned is exactly centred, and only impossible sets are refused} -body {
    set bad {}
    set answered 0
    set refused 0
    foreach names {{A B C} {A B C D}} {
        set sets {{}}
        foreach res $names {
            set next {}
            foreach s $sets { for {set n 1} {$n <= 7} {incr n} { lappend next [concat $s $res $n] } }
            set sets $next
        }
        foreach counts $sets {
            set slots [tcl::mathop::+ {*}[dict values $counts]]
            set odd [llength [lmap n [dict values $counts] { if {$n % 2} { set n } else continue }]]
            set ones [llength [lsearch -all -exact [dict values $counts] 1]]
            set impossible [expr {($slots % 2 == 0 && $odd > 0) || $ones > 1}]
            if {[catch {waskel::res_pattern $counts} row]} {
                incr refused
                if {!$impossible} { lappend bad "{$counts} refused: $row" }
            } else {
                incr answered
                if {$impossible || ![centred $counts $row]} { lappend bad "{$counts} gave {$row}" }
            }
        }
    }
    list [expr {$answered > 1000}] [expr {$refused > 100}] $bad
} -result {1 1 {}}

foreach {case counts words} {
    even-row   {A 3 B 3}            {"cannot be centred in a row of 6 slots" "A:3 B:3"}
    even-mixed {A 2 B 1 C 5}        {"A:2 B:1 C:5" "B, C"}
    two-ones   {A 1 B 1 C 3}        {"A:1 B:1 C:3" "A, B each have one segment"}
} {
    test res-pattern-refused-$case "{$counts} has no centred row and is refused" -body {
        refused {waskel::res_pattern $counts} {*}$words
    } -result refused
}

#--- Small string ------------------------------------------------------------

# Two lengths: RC's two long segments in the middle row, RA and RB split over a row below and one above.
set small_res {{RA IN MID 4 5.00} {RB MID OUT 4 5.00} {RC IN OUT2 2 10.00}}
set small [waskel::res_string $rules -name small -width $wmin -resistors $small_res -dummies 1 -guard psub -body VSS]

test res-small-rows {the long row sits between the two short ones, a dummy at each end} -body {
    dict get $small rows
} -result {{D RA RB RB RA D} {D RC RC D} {D RA RB RB RA D}}

test res-small-placed {Magic's instances lie in the returned pattern, row by row} -body {
    expr {[placed_pattern waskel_res_small] eq [dict get $small rows]}
} -result 1

test res-small-drc {Magic counts no DRC error in the small string} -body {
    load waskel_res_small
    drc_count
} -result 0

test res-small-chains {Magic's netlist: each chain in series from FROM to TO, the tap MID shared, the dummies on VSS} -body {
    expr {[chains [flat_resistors waskel_res_small]] eq [expected_chains $small_res {5 10 5} VSS 1]}
} -result 1

test res-small-centroid {every resistor's centroid is the string's centre, from Magic's own instance boxes} -body {
    list [all_at [dict get $small centroid] [dict get $small centre]] [all_at [magic_centroids $small] [dict get $small centre]]
} -result {1 1}

test res-small-chain-order {segments are numbered in chain order: row by row from the bottom, left to right} -body {
    set bad {}
    foreach res {RA RB RC} {
        set last {-1 -1}
        for {set k 1} {[dict exists $small segments ${res}_$k]} {incr k} {
            set at [list [dict get $small segments ${res}_$k row] [dict get $small segments ${res}_$k slot]]
            if {[lindex $at 0] < [lindex $last 0] || ([lindex $at 0] == [lindex $last 0] && [lindex $at 1] <= [lindex $last 1])} {
                lappend bad ${res}_$k
            }
            set last $at
        }
    }
    set bad
} -result {}

#--- Band-gap string -----------------------------------------------------------

set bgr_res {{R1 VB VE2 10 29.43} {R3T VREF ST 24 29.43} {R3B ST VSS 24 29.43} {R2AT VA TA 8 147.15}
    {R2AB TA VSS 12 147.15} {R2BT VB TB 8 147.15} {R2BB TB VSS 12 147.15} {RM MS VSS 7 144.92 row 147.15}}
set bgr [waskel::res_string $rules -name bgr -width 1.41 -resistors $bgr_res -rows {147.15 1 29.43 2} \
    -dummies 1 -guard psub -body VSS]
set bgr_pins {VB VE2 VREF ST VSS VA TA TB MS}

test res-bgr-rows {one long row of 47 slots between two unit rows of 29, a dummy at each end} -body {
    lmap row [dict get $bgr rows] { list [llength $row] [lindex $row 0] [lindex $row end] }
} -result {{31 D D} {49 D D} {31 D D}}

test res-bgr-rows-centred {every row returned centres each of its resistors} -body {
    lmap row [dict get $bgr rows] {
        set inner [lrange $row 1 end-1]
        set counts {}
        foreach res [waskel::unique $inner] { dict set counts $res [llength [lsearch -all -exact $inner $res]] }
        centred $counts $inner
    }
} -result {1 1 1}

test res-bgr-placed {Magic's instances lie in the returned pattern, row by row} -body {
    expr {[placed_pattern waskel_res_bgr] eq [dict get $bgr rows]}
} -result 1

test res-bgr-drc {Magic counts no DRC error in the band-gap string} -body {
    load waskel_res_bgr
    drc_count
} -result 0

test res-bgr-chains {Magic's netlist: each chain in series from FROM to TO, inner nets private, taps TA, TB and ST shared} -body {
    expr {[chains [flat_resistors waskel_res_bgr]] eq [expected_chains $bgr_res {29.43 147.15 29.43} VSS 1]}
} -result 1

test res-bgr-dummies {every row ends in a dummy at both ends, each a strip of its row's length with both heads on VSS} -body {
    set ends [lmap row [instance_rows waskel_res_bgr] { list [lindex $row 0] [lindex $row end] }]
    set tied [lsearch -all -inline -index 0 [chains [flat_resistors waskel_res_bgr]] {VSS VSS}]
    list $ends [tally [lmap chain $tied { lindex $chain 2 }]]
} -result {{{D1L1 D1R1} {D2L1 D2R1} {D3L1 D3R1}} {147.150 2 29.430 4}}

test res-bgr-centroid {every resistor's centroid is the string's centre, from Magic's own instance boxes} -body {
    list [all_at [dict get $bgr centroid] [dict get $bgr centre]] [all_at [magic_centroids $bgr] [dict get $bgr centre]]
} -result {1 1}

test res-bgr-pins {the returned pins are every FROM and TO net and the body} -body {
    dict keys [dict get $bgr pins]
} -result $bgr_pins

foreach net $bgr_pins {
    test res-bgr-pin-$net "pin $net is a labelled port on metal2 outside the ring" -body {
        load waskel_res_bgr
        lassign [dict get $bgr pins $net] layer pinbox
        units $pinbox
        select clear
        select area labels
        set labelled [expr {[list $net $layer {}] in [lindex [what -list] 1]}]
        select clear
        set port [expr {![catch {port $net index} i] && [string is integer -strict $i]}]
        set outside [expr {[lindex $pinbox 2] < [lindex [dict get $bgr ring] 0]}]
        list $layer $labelled $port [spans $layer $pinbox] $outside
    } -result {metal2 1 1 1 1}
}

test res-bgr-size {the band-gap string stays within 100 x 245 um} -body {
    lassign [dict get $bgr bbox] x0 y0 x1 y1
    list [expr {$x1 - $x0 <= 100}] [expr {$y1 - $y0 <= 245}]
} -result {1 1}

test res-bgr-shared-row {RM's shorter segments share the long row, each centred on the row's tallest} -body {
    set ys [lsort -unique [lmap {name place} [dict get $bgr segments] {
        if {[dict get $place row] != 1} continue
        dict get $place y
    }]]
    list [llength $ys] [dict get $bgr segments RM_1 length] [dict get $bgr segments R2AT_1 length]
} -result {1 144.920 147.150}

# A metal option: RA's first two segments strapped out, both heads on IN, and the rest in series.
set strapped [waskel::res_string $rules -name strapped -width $wmin -resistors {{RA IN OUT 4 5.00 shorted 2} {RB OUT END 4 5.00}} \
    -rows {5.00 1} -guard psub -body VSS]

test res-shorted-chains {Magic's netlist: RA's two strapped segments sit on IN at both heads, its other two in series} -body {
    set found [chains [flat_resistors waskel_res_strapped]]
    list [lsearch -all -inline -index 0 $found {IN IN}] [lsearch -all -inline -index 0 $found {IN OUT}]
} -result [list [list [list {IN IN} 1 5.000 $model] [list {IN IN} 1 5.000 $model]] [list [list {IN OUT} 2 5.000 $model]]]

test res-shorted-drc {Magic counts no DRC error in the strapped string} -body {
    load waskel_res_strapped
    drc_count
} -result 0

#--- Limits ------------------------------------------------------------------

set least [list -width $wmin -resistors [list [list RA A B 1 $lmin]] -dummies 1 -guard psub]
test res-least-accepted {the least width, length, count and dummies are drawn} -body {
    set drawn [waskel::res_string $rules -name least {*}$least -body VSS]
    list [dict get $drawn rows] [dict get $drawn segments RA_1 length] [drc_count]
} -result [list {{D RA D}} [format %.3f $lmin] 0]

test res-grid-accepted {a length one grid step past the least, on an even number of steps, is drawn} -body {
    set length [expr {$lmin + 2 * $grid}]
    set drawn [waskel::res_string $rules -name step -width $wmin -resistors [list [list RA A B 2 $length]] \
        -guard psub -body VSS]
    dict get $drawn segments RA_2 length
} -result [format %.3f [expr {$lmin + 2 * $grid}]]

set two {{RA A B 2 1.00} {RB B C 2 1.00}}
set refusals [list \
    width-under     [list -width [expr {$wmin - $grid}]] [list "under the kit's minimum $wmin"] \
    width-over      [list -width [expr {$wmax + $grid}]] [list "over the kit's maximum $wmax"] \
    length-under    [list -resistors [list [list RA A B 2 [expr {$lmin - $grid}]]]] [list "under the kit's minimum $lmin"] \
    length-off-grid [list -resistors [list [list RA A B 2 [expr {$lmin + $grid}]]]] [list "no multiple of [expr {2 * $grid}] um"] \
    count-zero      [list -resistors {{RA A B 0 1.00}}] [list "count '0'"] \
    count-half      [list -resistors {{RA A B 1.5 1.00}}] [list "count '1.5'"] \
    dummies-zero    [list -dummies 0] [list "-dummies 0"] \
    guard-none      [list -guard none] [list "-guard none"] \
    guard-nwell     [list -guard nwell] [list "psub ring, not 'nwell'"] \
    no-resistors    [list -resistors {}] [list "no resistors"] \
    no-from         [list -resistors {{RA {} B 2 1.00}}] [list "RA has no FROM net"] \
    no-to           [list -resistors {{RA A {} 2 1.00}}] [list "RA has no TO net"] \
    from-is-to      [list -resistors {{RA A A 2 1.00}}] [list "RA runs from A to itself"] \
    short-field     [list -resistors {{RA A B 2}}] [list "needs five fields"] \
    row-key         [list -resistors {{RA A B 2 1.00 rows 1.00} {RB B C 2 1.00}}] [list "unknown key 'rows'"] \
    row-unknown     [list -resistors {{RA A B 2 1.00 row 2.00} {RB B C 2 1.00}}] [list "joins the rows of length 2.000 um"] \
    shorted-all     [list -resistors {{RA A B 2 1.00 shorted 2} {RB B C 2 1.00}}] [list "shorted '2'" "from 0 to 1"] \
    name-twice      [list -resistors {{RA A B 2 1.00} {RA B C 2 1.00}}] [list "RA is given twice"] \
    inner-net       [list -resistors {{RA A RB_n1 2 1.00} {RB RB_n1 C 2 1.00}}] [list "net RB_n1"] \
    no-body         [list -body {}] [list "no body net"] \
    unknown-option  [list -gain 3] [list "unknown option '-gain'"] \
    unknown-length  [list -resistors $two -rows {2.00 1}] [list "length '2.00' um, which no resistor has"] \
    rows-garbled    [list -resistors $two -rows {1.00}] [list "LENGTH ROWS pairs"] \
    rows-zero       [list -resistors $two -rows {1.00 0}] [list "'0' rows"] \
    odd-rows        [list -resistors [concat $two {{RC C D 1 2.00}}] -rows {1.00 1}] [list "has 1 rows" "even row count"] \
    rows-uneven     [list -resistors {{RA A B 3 1.00} {RC B D 1 2.00}}] [list "RA's 3 segments do not split evenly over the 2 rows"] \
    not-centred     [list -resistors {{RA A B 3 1.00} {RB B C 3 1.00}}] [list "no centred order" "RA:3 RB:3"] \
]
set k 0
foreach {case options words} $refusals {
    set call [dict merge [list -name r[incr k] -width $wmin -resistors $two -dummies 1 -guard psub -body VSS] $options]
    test res-refuses-$case "refused: $case" -body {
        refused {waskel::res_string $rules {*}$call} {*}$words
    } -result refused
}

test res-rows-even-accepted {the same short length in two rows, one unit past the refused odd count, is drawn} -body {
    set drawn [waskel::res_string $rules -name even -width $wmin -resistors {{RA A B 4 1.00} {RB B C 4 1.00} {RC C D 1 2.00}} \
        -rows {1.00 2} -guard psub -body VSS]
    llength [dict get $drawn rows]
} -result 3

test res-refusal-draws-nothing {a refused string leaves no cell behind} -body {
    list [cell_exists waskel_res_r1] [cell_exists waskel_res_r24]
} -result {0 0}

cd $here
file delete -force $tmp
cleanupTests
