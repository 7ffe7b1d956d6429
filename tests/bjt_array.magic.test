#-----------------------------------------------------------------------------
# bjt_array.magic.test  Bipolar array tests in Magic batch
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

# The kit's fixed-layout PNP cell that Magic's generator places; its device is the table's device.pnp.model.
set kit_pnp sky130_fd_pr__rf_pnp_05v5_W0p68L0p68

# bjt_array saves its cell, and extraction writes .ext and .spice, into the working folder: a scratch one.
set here [pwd]
close [file tempfile tmp waskel_bjt_array]
file delete $tmp
file mkdir $tmp
cd $tmp






# Instances in CELL: instance id -> {celldef llx lly}, corners in internal units.
proc instances {cell} {
    load $cell
    select top cell
    set found {}
    foreach id [instance list children] {
        select cell $id
        lassign [box values] llx lly
        dict set found $id [list [instance list celldef $id] $llx $lly]
    }
    select clear
    return $found
}


# Extract CELL with Magic into the working folder and read its netlist; done once, then kept.
# Result: instance id -> {E emitter_net B base_net C collector_net} for each instance of the kit PNP.
proc unit_nets {cell} {
    global kit_pnp rules unit_nets_cache
    if {[info exists unit_nets_cache]} { return $unit_nets_cache }
    load $cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    if {![file exists $cell.spice]} { error "unit_nets: ext2spice wrote no $cell.spice" }
    set spice [read_spice $cell.spice]
    # The kit cell holds one device of the table's model, terminals in the model's order: collector base emitter.
    set model [dict get $rules device.pnp.model]
    set inner [lsearch -all -inline -index 2 [dict get $spice $kit_pnp devices] $model]
    if {[llength $inner] != 1} { error "unit_nets: $kit_pnp holds [llength $inner] devices of $model, not one" }
    lassign [lindex $inner 0 1] c b e
    set ports [dict get $spice $kit_pnp ports]
    set found {}
    foreach dev [dict get $spice $cell devices] {
        lassign $dev name nets sub
        if {$sub ne $kit_pnp} { error "unit_nets: $cell holds $name of $sub, not of $kit_pnp" }
        set map {}
        foreach p $ports n $nets { dict set map $p $n }
        dict set found [string range $name 1 end] \
            [list E [dict get $map $e] B [dict get $map $b] C [dict get $map $c]]
    }
    set unit_nets_cache $found
    return $found
}

# The array drawn once as waskel_bjt_array_t1; the cases after it read it back.
set cell waskel_bjt_array_t1
test bjt_array-draws {bjt_array -name t1 makes the cell waskel_bjt_array_t1} -body {
    set q [waskel::bjt_array $rules -name t1]
    dict get $q cell
} -result waskel_bjt_array_t1

test bjt_array-nine-units {the cell holds nine instances, all of the kit PNP} -body {
    set defs [lmap {id v} [instances $cell] { lindex $v 0 }]
    list [llength $defs] [lsort -unique $defs]
} -result [list 9 $kit_pnp]

test bjt_array-grid {the nine units sit on a 3x3 grid at the table's pitch} -body {
    set pitch [lindex [units [list 0 0 [dict get $rules device.pnp.pitch] 0]] 2]
    set found [instances $cell]
    set x0 [tcl::mathfunc::min {*}[lmap {id v} $found { lindex $v 1 }]]
    set y0 [tcl::mathfunc::min {*}[lmap {id v} $found { lindex $v 2 }]]
    lsort [lmap {id v} $found {
        lassign $v - x y
        list [expr {double($x - $x0) / $pitch}] [expr {double($y - $y0) / $pitch}]
    }]
} -result {{0.0 0.0} {0.0 1.0} {0.0 2.0} {1.0 0.0} {1.0 1.0} {1.0 2.0} {2.0 0.0} {2.0 1.0} {2.0 2.0}}

test bjt_array-netlist-units {Magic's netlist of the cell has nine kit PNPs} -body {
    dict size [unit_nets $cell]
} -result 9

test bjt_array-emitters {in Magic's netlist one emitter is on E1 and eight are on E8} -body {
    set count {}
    dict for {id nets} [unit_nets $cell] { dict incr count [dict get $nets E] }
    lsort -stride 2 $count
} -result {E1 1 E8 8}

test bjt_array-base-collector {in Magic's netlist every base and every collector is on VSS} -body {
    set on {}
    dict for {id nets} [unit_nets $cell] { lappend on [dict get $nets B] [dict get $nets C] }
    lsort -unique $on
} -result VSS

test bjt_array-unit-centre {the unit whose emitter is on E1 is the centre one of the 3x3 grid} -body {
    set pitch [lindex [units [list 0 0 [dict get $rules device.pnp.pitch] 0]] 2]
    set found [instances $cell]
    set x0 [tcl::mathfunc::min {*}[lmap {id v} $found { lindex $v 1 }]]
    set y0 [tcl::mathfunc::min {*}[lmap {id v} $found { lindex $v 2 }]]
    set centre {}
    dict for {id nets} [unit_nets $cell] {
        if {[dict get $nets E] ne "E1"} continue
        lassign [dict get $found $id] - x y
        lappend centre [list [expr {double($x - $x0) / $pitch}] [expr {double($y - $y0) / $pitch}]]
    }
    set centre
} -result {{1.0 1.0}}

test bjt_array-ports-extracted {Magic extracts the cell's ports as E1 E8 VSS} -body {
    unit_nets $cell
    lsort [dict get [read_spice $cell.spice] $cell ports]
} -result {E1 E8 VSS}

test bjt_array-pins {the returned dict names pins E1 E8 VSS} -body {
    lsort [dict keys [dict get $q pins]]
} -result {E1 E8 VSS}

# A pin: the label NET on the layer named, in the pin's box, a port of the cell, over paint of that layer.
foreach net {E1 E8 VSS} {
    test bjt_array-pin-$net "pin $net is a labelled port on the layer named, over that layer's paint across its box" -body {
        load $cell
        lassign [dict get $q pins $net] layer pinbox
        units $pinbox
        select clear
        select area labels
        set labelled [expr {[list $net $layer {}] in [lindex [what -list] 1]}]
        select clear
        set port [expr {![catch {port $net index} i] && [string is integer -strict $i]}]
        list $labelled $port [spans $layer $pinbox]
    } -result {1 1 1}
}

test bjt_array-drc {Magic counts no DRC error in the cell and its units} -body {
    load $cell
    drc_count
} -result 0

test bjt_array-ratio-7 {ratio 7 is refused, naming the ratio, and no cell is made} -body {
    list [refused {waskel::bjt_array $rules -name r7 -ratio 7} ratio] [cell_exists waskel_bjt_array_r7]
} -result {refused 0}

test bjt_array-ratio-9 {ratio 9 is refused, naming the ratio, and no cell is made} -body {
    list [refused {waskel::bjt_array $rules -name r9 -ratio 9} ratio] [cell_exists waskel_bjt_array_r9]
} -result {refused 0}

test bjt_array-guard-none {-guard none is refused, and no cell is made} -body {
    list [refused {waskel::bjt_array $rules -name g0 -guard none} -guard none] [cell_exists waskel_bjt_array_g0]
} -result {refused 0}

test bjt_array-no-generator-key {a table without device.pnp.gencell is refused, naming the key} -body {
    set bare [dict remove $rules device.pnp.gencell]
    list [refused {waskel::bjt_array $bare -name nogen} device.pnp.gencell] [cell_exists waskel_bjt_array_nogen]
} -result {refused 0}

test bjt_array-unknown-generator {a generator Magic does not know is refused, naming it} -body {
    set odd [dict replace $rules device.pnp.gencell sky130::no_such_pnp]
    list [refused {waskel::bjt_array $odd -name oddgen} sky130::no_such_pnp] [cell_exists waskel_bjt_array_oddgen]
} -result {refused 0}

test bjt_array-pitch-off-grid {a unit pitch off Magic's grid is refused, not snapped} -body {
    set odd [dict replace $rules device.pnp.pitch 3.7225]
    refused {waskel::bjt_array $odd -name offgrid} "off Magic's grid"
} -result refused

test bjt_array-name-twice {drawing the same -name a second time is refused, naming the cell} -body {
    waskel::bjt_array $rules -name twice
    refused {waskel::bjt_array $rules -name twice} waskel_bjt_array_twice
} -result refused

test bjt_array-name-on-disk {a cell of that name already saved in the working folder is refused, and its file kept} -setup {
    set old "magic\ntech sky130A\ntimestamp 0\n<< end >>\n"
    set fh [open waskel_bjt_array_disk.mag w]; puts -nonewline $fh $old; close $fh
} -body {
    set verdict [refused {waskel::bjt_array $rules -name disk} waskel_bjt_array_disk]
    set fh [open waskel_bjt_array_disk.mag]; set now [read $fh]; close $fh
    list $verdict [expr {$now eq $old}]
} -result {refused 1}

cd $here
file delete -force $tmp
cleanupTests
