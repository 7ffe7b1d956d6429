#-----------------------------------------------------------------------------
# diff_pair.magic.test  Common-centroid pair tests in Magic batch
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

# diff_pair saves its cell, and extraction writes .ext and .spice, into the working folder: a scratch one.
set here [pwd]
close [file tempfile tmp waskel_diff_pair]
file delete $tmp
file mkdir $tmp
cd $tmp

set pmos [dict get $rules device.pmos.model]
set nmos [dict get $rules device.nmos.model]
set wmin [dict get $rules device.pmos.wmin]
set lmin [dict get $rules device.pmos.lmin]
set grid [dict get $rules grid]

#--- Readers -----------------------------------------------------------------

# Devices of each row of a drawn pair, left to right by their placed x: {{name ...} ...}.
proc row_order {pair} {
    set rows {}
    dict for {name place} [dict get $pair devices] {
        dict lappend rows [dict get $place row] [list $name [dict get $place x]]
    }
    lmap r [lsort -integer [dict keys $rows]] { lmap d [lsort -real -index 1 [dict get $rows $r]] { lindex $d 0 } }
}

# Magic's flat netlist of CELL: {{gate source/drain nets sorted} body w} a device, in the cell's own
# net names. A device's source and drain are sorted, because they are interchangeable.
proc flat_devices {cell} {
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
            lassign $nets d g s b
            lappend found [list $model $g [lsort [list $d $s]] $b [dict get $params w]]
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

#--- One row -----------------------------------------------------------------

set one [waskel::diff_pair $rules -name one -type pmos -w {8 8} -l 2 -fingers 2 -dummies 1 -guard nwell]

test diff_pair-one-row-pattern {two fingers a side make one row ABBA} -body {
    dict get $one pattern
} -result ABBA

test diff_pair-one-row-order {the row is a dummy, A, B, B, A and a dummy, left to right} -body {
    row_order $one
} -result {{D1L1 A1 B1 B2 A2 D1R1}}

test diff_pair-one-row-centroid {both sides share one centroid} -body {
    expr {[dict get $one centroid A] eq [dict get $one centroid B]}
} -result 1

test diff_pair-one-row-netlist {Magic's netlist: two A fingers, two B fingers, two dummies tied to the body} -body {
    tally [flat_devices waskel_pair_one]
} -result [list [list $pmos A_G {A_D S} B 4] 2 [list $pmos B {B B} B 4] 2 [list $pmos B_G {B_D S} B 4] 2]

test diff_pair-one-row-drc {Magic counts no DRC error in the cell and its devices} -body {
    load waskel_pair_one
    drc_count
} -result 0

#--- Two rows ----------------------------------------------------------------

set two [waskel::diff_pair $rules -name two -type nmos -w {8 8} -l 1 -fingers 4 -dummies 2 -guard psub]

test diff_pair-two-row-pattern {four fingers a side make ABBA over BAAB} -body {
    dict get $two pattern
} -result {ABBA BAAB}

test diff_pair-two-row-order {two dummies at each end of both rows} -body {
    row_order $two
} -result {{D1L2 D1L1 A1 B1 B2 A2 D1R1 D1R2} {D2L2 D2L1 B3 A3 A4 B4 D2R1 D2R2}}

test diff_pair-two-row-centroid {both sides share one centroid in x and in y} -body {
    expr {[dict get $two centroid A] eq [dict get $two centroid B]}
} -result 1

test diff_pair-two-row-netlist {Magic's netlist: four fingers a side of 2 um, eight dummies tied to the body} -body {
    tally [flat_devices waskel_pair_two]
} -result [list [list $nmos A_G {A_D S} B 2] 4 [list $nmos B {B B} B 2] 8 [list $nmos B_G {B_D S} B 2] 4]

test diff_pair-two-row-drc {Magic counts no DRC error in the cell and its devices} -body {
    load waskel_pair_two
    drc_count
} -result 0

#--- Pins --------------------------------------------------------------------

test diff_pair-pins {the returned dict names pins A_G A_D B_G B_D S B} -body {
    lsort [dict keys [dict get $two pins]]
} -result {A_D A_G B B_D B_G S}

foreach net {A_G A_D B_G B_D S B} {
    test diff_pair-pin-$net "pin $net is a labelled port on metal2 outside the ring" -body {
        load waskel_pair_two
        lassign [dict get $two pins $net] layer pinbox
        units $pinbox
        select clear
        select area labels
        set labelled [expr {[list $net $layer {}] in [lindex [what -list] 1]}]
        select clear
        set port [expr {![catch {port $net index} i] && [string is integer -strict $i]}]
        set outside [expr {[lindex $pinbox 2] < [lindex [dict get $two ring] 0]}]
        list $layer $labelled $port [spans $layer $pinbox] $outside
    } -result {metal2 1 1 1 1}
}

#--- Unequal sides -----------------------------------------------------------

# Side B at 0.6 of side A, then A at 0.6 of B: each finger, and each dummy beside it, takes its side's width.
foreach {case w} {b_short {10 6} a_short {6 10}} {
    set drawn($case) [waskel::diff_pair $rules -name $case -type pmos -w $w -l 1 -fingers 4 -dummies 1 -guard nwell]
    test diff_pair-unequal-$case "widths {$w} over four fingers: each finger a quarter of its side" -body {
        set widths {}
        dict for {name place} [dict get $drawn($case) devices] { dict set widths $name [dict get $place w] }
        list [dict get $widths A1] [dict get $widths B1] [dict get $widths D1L1] [dict get $widths D2L1]
    } -result [list [format %.3f [expr {[lindex $w 0] / 4.0}]] [format %.3f [expr {[lindex $w 1] / 4.0}]] \
        [format %.3f [expr {[lindex $w 0] / 4.0}]] [format %.3f [expr {[lindex $w 1] / 4.0}]]]
    test diff_pair-unequal-$case-centroid "widths {$w}: both sides' centroids share x" -body {
        expr {[lindex [dict get $drawn($case) centroid A] 0] == [lindex [dict get $drawn($case) centroid B] 0]}
    } -result 1
    test diff_pair-unequal-$case-netlist "widths {$w}: Magic's netlist holds each side's fingers at its own width" -body {
        set w_a [format %g [expr {[lindex $w 0] / 4.0}]]
        set w_b [format %g [expr {[lindex $w 1] / 4.0}]]
        set found [tally [flat_devices waskel_pair_$case]]
        list [dict get $found [list $pmos A_G {A_D S} B $w_a]] [dict get $found [list $pmos B_G {B_D S} B $w_b]]
    } -result {4 4}
}

#--- Limits ------------------------------------------------------------------

test diff_pair-finger-at-minimum {a finger at the kit's least width is drawn} -body {
    set p [waskel::diff_pair $rules -name wmin -type pmos -w [list [expr {2 * $wmin}] [expr {2 * $wmin}]] -l $lmin \
        -fingers 2 -dummies 1 -guard nwell]
    dict get $p devices A1 w
} -result [format %.3f $wmin]

test diff_pair-finger-under-minimum {a finger one grid step under the kit's least width is refused} -body {
    refused {waskel::diff_pair $rules -name wlow -type pmos -w [list [expr {2 * $wmin}] [expr {2 * ($wmin - $grid)}]] \
        -l 1 -fingers 2 -dummies 1 -guard nwell} "side B" "minimum width $wmin"
} -result refused

test diff_pair-length-under-minimum {a length one grid step under the kit's least length is refused} -body {
    refused {waskel::diff_pair $rules -name llow -type pmos -w {2 2} -l [expr {$lmin - $grid}] \
        -fingers 2 -dummies 1 -guard nwell} "under the kit's minimum $lmin"
} -result refused

test diff_pair-finger-off-grid {a finger off Magic's grid is refused, not snapped} -body {
    refused {waskel::diff_pair $rules -name offgrid -type pmos -w {2.006 2.006} -l 1 -fingers 2 -dummies 1 -guard nwell} \
        "off the $grid um grid"
} -result refused

foreach fingers {1 3 0 -2 two} {
    test diff_pair-fingers-$fingers "$fingers fingers a side are refused: no common-centroid pattern" -body {
        refused {waskel::diff_pair $rules -name f$fingers -type pmos -w {4 4} -l 1 -fingers $fingers -dummies 1 -guard nwell} \
            "no common-centroid pattern"
    } -result refused
}

test diff_pair-dummies-zero {zero dummies are refused} -body {
    refused {waskel::diff_pair $rules -name d0 -type pmos -w {4 4} -l 1 -fingers 2 -dummies 0 -guard nwell} "-dummies 0"
} -result refused

test diff_pair-guard-none {-guard none is refused} -body {
    refused {waskel::diff_pair $rules -name g0 -type pmos -w {4 4} -l 1 -fingers 2 -dummies 1 -guard none} "-guard none"
} -result refused

test diff_pair-guard-wrong-well {a PMOS pair in a psub ring is refused} -body {
    refused {waskel::diff_pair $rules -name gw -type pmos -w {4 4} -l 1 -fingers 2 -dummies 1 -guard psub} "nwell ring"
} -result refused

test diff_pair-type-unknown {a type the table has no generator for is refused, naming it} -body {
    refused {waskel::diff_pair $rules -name tu -type npn -w {4 4} -l 1 -fingers 2 -dummies 1 -guard psub} "type 'npn'"
} -result refused

test diff_pair-one-width {a single width is refused: the pair takes one a side} -body {
    refused {waskel::diff_pair $rules -name w1 -type pmos -w 4 -l 1 -fingers 2 -dummies 1 -guard nwell} "one width a side"
} -result refused

test diff_pair-refusal-draws-nothing {a refused pair leaves no cell behind} -body {
    cell_exists waskel_pair_d0
} -result 0

test diff_pair-name-twice {drawing the same -name a second time is refused, naming the cell} -body {
    refused {waskel::diff_pair $rules -name one -type pmos -w {8 8} -l 2 -fingers 2 -dummies 1 -guard nwell} waskel_pair_one
} -result refused

#--- Rows engine -------------------------------------------------------------

# Two rows of series stacks, as the amplifier's loads are drawn: leg P from VSS through P1, P2 to OUTP and
# leg Q through Q1, Q2 to OUTQ, one stack position a row, devices of two sizes, nets of both rows on columns.
set stacks [waskel::device_rows $rules -cell rows_stack -type nmos -body VSS -guard psub -pins {G OUTP OUTQ VSS} -rows {
    {{DL1 2 4 VSS VSS VSS} {P1 2 4 G VSS P_1} {Q1 2 4 G VSS Q_1} {DR1 2 4 VSS VSS VSS}}
    {{DL2 1 2 VSS VSS VSS} {Q2 1 2 G Q_1 OUTQ} {P2 1 2 G P_1 OUTP} {DR2 1 2 VSS VSS VSS}}
}]

test rows-stack-netlist {Magic's netlist of two stacked legs: each leg's devices in series, dummies on VSS} -body {
    set found [lsort [lmap d [flat_devices rows_stack] { lrange $d 1 end }]]
    # internal nets carry Magic's own names: keep only whether each is a port
    lmap d $found {
        lassign $d g sd b w
        list $g [lmap n $sd { expr {$n in {G OUTP OUTQ VSS} ? $n : "inner"} }] $b $w
    }
} -result {{G {OUTP inner} VSS 1} {G {OUTQ inner} VSS 1} {G {VSS inner} VSS 2} {G {VSS inner} VSS 2} {VSS {VSS VSS} VSS 1} {VSS {VSS VSS} VSS 1} {VSS {VSS VSS} VSS 2} {VSS {VSS VSS} VSS 2}}

test rows-stack-series {the inner net of each leg joins exactly its two devices} -body {
    set inner {}
    foreach d [flat_devices rows_stack] {
        lassign $d - g sd
        foreach n $sd { if {$n ni {G OUTP OUTQ VSS}} { dict incr inner $n } }
    }
    lsort [dict values $inner]
} -result {2 2}

test rows-stack-drc {Magic counts no DRC error in the two-row stack} -body {
    load rows_stack
    drc_count
} -result 0

test rows-one-terminal {a net that reaches one device and is not a pin is refused, naming it} -body {
    refused {waskel::device_rows $rules -cell rows_open -type nmos -body VSS -guard psub -pins {G VSS} \
        -rows {{{N1 2 4 G VSS LOOSE}}}} "net LOOSE reaches only device N1"
} -result refused

test rows-pin-unused {a pin that reaches no device is refused, naming it} -body {
    refused {waskel::device_rows $rules -cell rows_pin -type nmos -body VSS -guard psub -pins {G D X VSS} \
        -rows {{{N1 2 4 G VSS D}}}} "pin X reaches no device"
} -result refused

test rows-drawn-twice {a device named twice is refused} -body {
    refused {waskel::device_rows $rules -cell rows_twice -type nmos -body VSS -guard psub -pins {G D VSS} \
        -rows {{{N1 2 4 G VSS D} {N1 2 4 G VSS D}}}} "device N1 is drawn twice"
} -result refused

test rows-empty-row {an empty row is refused} -body {
    refused {waskel::device_rows $rules -cell rows_empty -type nmos -body VSS -guard psub -pins {VSS} -rows {{}}} \
        "row 1 is empty"
} -result refused

test rows-short-device {a device with five fields is refused} -body {
    refused {waskel::device_rows $rules -cell rows_short -type nmos -body VSS -guard psub -pins {G VSS} \
        -rows {{{N1 2 4 G VSS}}}} "six fields"
} -result refused

test rows-wrong-well {NMOS rows in an nwell ring are refused} -body {
    refused {waskel::device_rows $rules -cell rows_well -type nmos -body VSS -guard nwell -pins {G D VSS} \
        -rows {{{N1 2 4 G VSS D}}}} "psub ring"
} -result refused

test rows-body-not-pin {a body net that is not a pin is refused} -body {
    refused {waskel::device_rows $rules -cell rows_body -type nmos -body VSS -guard psub -pins {G D} \
        -rows {{{N1 2 4 G VSS D}}}} "body net VSS must be a pin"
} -result refused

cd $here
file delete -force $tmp
cleanupTests
