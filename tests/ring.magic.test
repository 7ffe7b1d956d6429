#-----------------------------------------------------------------------------
# ring.magic.test  Guard ring tests in Magic batch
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

# Scratch folder for the selections that `covers` saves, removed at the end.
close [file tempfile tmp waskel_ring]
file delete $tmp
file mkdir $tmp

# Magic layer lists: tap, li and metal1 each with the contacts that hold them.
foreach kind {psub nwell} {
    set tap($kind) [dict get $rules layer.tap.$kind],[dict get $rules layer.tapc.$kind]
}
set li_all [dict get $rules layer.li],[dict get $rules layer.tapc.psub],[dict get $rules layer.tapc.nwell],[dict get $rules layer.mcon]
set m1_all [dict get $rules layer.m1],[dict get $rules layer.mcon]

# Tap width and least box, um, worked out from the table the way the ring is specified.
set w     [expr {[dict get $rules licon.w] + 2 * [dict get $rules tap.enc_licon]}]
set cut   [expr {max([dict get $rules licon.w], [dict get $rules mcon.w])}]
set inset [expr {[dict get $rules tap.enc_licon] + $cut + max([dict get $rules licon.space], [dict get $rules mcon.space])}]
set least [format %.3f [expr {2 * $inset + $cut}]]
set under [format %.3f [expr {$least - [dict get $rules grid]}]]


# Paint types under BOX (um) in the edit cell, sorted.
proc paint_in {box} {
    units $box
    select clear
    select area
    set types [lindex [what -list] 0]
    select clear
    return [lsort $types]
}

# Area, internal units, of the union of RECTS clipped to CLIP (each {x0 y0 x1 y1}).
proc union_area {rects clip} {
    lassign $clip cx0 cy0 cx1 cy1
    set xs [list $cx0 $cx1]; set ys [list $cy0 $cy1]; set kept {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set x0 [expr {max($x0, $cx0)}]; set y0 [expr {max($y0, $cy0)}]
        set x1 [expr {min($x1, $cx1)}]; set y1 [expr {min($y1, $cy1)}]
        if {$x0 >= $x1 || $y0 >= $y1} continue
        lappend kept [list $x0 $y0 $x1 $y1]; lappend xs $x0 $x1; lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set area 0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            foreach r $kept {
                lassign $r x0 y0 x1 y1
                if {$x0 <= $xa && $xb <= $x1 && $y0 <= $ya && $yb <= $y1} {
                    incr area [expr {($xb - $xa) * ($yb - $ya)}]
                    break
                }
            }
        }
    }
    return $area
}

# 1 when paint of LAYERS (Magic's comma list) covers every point of BOX (um): Magic's selection there is
# saved with `select save` and its tiles measured; the file's checkpaint is the selection's bounding box.
proc covers {layers box} {
    global tmp
    set want [units $box]
    select clear
    select area $layers
    if {![llength [lindex [what -list] 0]]} { select clear; return 0 }
    set bbox [select bbox]
    set file [file join $tmp covers]
    file delete $file.mag
    select save $file
    select clear
    set fh [open $file.mag]; set text [read $fh]; close $fh
    set rects {}; set section ""; set cp {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            if {$section eq "checkpaint"} { set cp [list $a $b $c $d] } else { lappend rects [list $a $b $c $d] }
        }
    }
    if {![llength $cp] || ![llength $rects]} { error "covers: no tiles in $file.mag for $layers" }
    set scale [expr {([lindex $bbox 2] - [lindex $bbox 0]) / double([lindex $cp 2] - [lindex $cp 0])}]
    if {[lmap v $cp {expr {round($v * $scale)}}] ne $bbox} {
        error "covers: $file.mag checkpaint {$cp} does not scale to the selection's bbox {$bbox}"
    }
    set rects [lmap r $rects { lmap v $r {expr {round($v * $scale)}} }]
    lassign $want x0 y0 x1 y1
    return [expr {[union_area $rects $want] == ($x1 - $x0) * ($y1 - $y0)}]
}

# 1 when LAYER is painted somewhere in BOX (um).
proc holds {layer box} {
    units $box
    select clear
    select area $layer
    set got [expr {$layer in [lindex [what -list] 0]}]
    select clear
    return $got
}

# Four full-length sides of a ring of width W whose outer edge is BOX: bottom top left right.
proc sides {box w} {
    lassign $box x0 y0 x1 y1
    return [list [list $x0 $y0 $x1 [expr {$y0 + $w}]] [list $x0 [expr {$y1 - $w}] $x1 $y1] \
                 [list $x0 $y0 [expr {$x0 + $w}] $y1] [list [expr {$x1 - $w}] $y0 $x1 $y1]]
}

# Four W x W corners of BOX: lower-left lower-right upper-left upper-right.
proc corners {box w} {
    lassign $box x0 y0 x1 y1
    return [list [list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $w}]] [list [expr {$x1 - $w}] $y0 $x1 [expr {$y0 + $w}]] \
                 [list $x0 [expr {$y1 - $w}] [expr {$x0 + $w}] $y1] [list [expr {$x1 - $w}] [expr {$y1 - $w}] $x1 $y1]]
}



# psub ring, 5 um square, drawn once; the cases after it read its paint back.
set psub_box {0 0 5 5}
test ring-psub-draws {a psub ring is drawn in a fresh cell} -body {
    waskel::new_cell ring_psub
    dict get [waskel::ring $rules -kind psub -box $psub_box] kind
} -result psub

test ring-psub-tap {tap diffusion covers all four sides} -body {
    lmap b [sides $psub_box $w] { covers $tap(psub) $b }
} -result {1 1 1 1}

test ring-psub-licon {tap contacts on all four sides} -body {
    lmap b [sides $psub_box $w] { holds [dict get $rules layer.tapc.psub] $b }
} -result {1 1 1 1}

test ring-psub-li {li covers all four sides} -body {
    lmap b [sides $psub_box $w] { covers $li_all $b }
} -result {1 1 1 1}

test ring-psub-mcon {mcon on all four sides} -body {
    lmap b [sides $psub_box $w] { holds [dict get $rules layer.mcon] $b }
} -result {1 1 1 1}

test ring-psub-metal1 {metal1 covers all four sides} -body {
    lmap b [sides $psub_box $w] { covers $m1_all $b }
} -result {1 1 1 1}

test ring-psub-corners {the ring is closed: tap, li and metal1 cover each corner} -body {
    lmap b [corners $psub_box $w] { expr {[covers $tap(psub) $b] && [covers $li_all $b] && [covers $m1_all $b]} }
} -result {1 1 1 1}

test ring-psub-inner-empty {nothing is painted inside the ring's inner edge} -body {
    paint_in [waskel::grow $psub_box -$w]
} -result {}

test ring-psub-drc {Magic counts no DRC error in the psub ring} -body {
    load ring_psub
    drc_count
} -result 0

test ring-drc-counts {Magic's DRC count is live: a metal1 line 0.10 um wide counts one error or more} -body {
    waskel::new_cell ring_drc_live
    waskel::draw [dict get $rules layer.m1] {0 0 0.10 2.00}
    expr {[drc_count] >= 1}
} -result 1

# nwell ring, 5 um square.
set nwell_box {0 0 5 5}
set enc [dict get $rules nwell.enc_tap]
test ring-nwell-draws {an nwell ring is drawn in a fresh cell} -body {
    waskel::new_cell ring_nwell
    dict get [waskel::ring $rules -kind nwell -box $nwell_box] kind
} -result nwell

test ring-nwell-tap {n tap diffusion covers all four sides, with contacts on each} -body {
    lmap b [sides $nwell_box $w] { expr {[covers $tap(nwell) $b] && [holds [dict get $rules layer.tapc.nwell] $b]} }
} -result {1 1 1 1}

test ring-nwell-outside {nwell covers a band nwell.enc_tap wide outside each side of the tap} -body {
    set out [waskel::grow $nwell_box $enc]
    lmap b [sides $out $enc] { covers [dict get $rules layer.nwell] $b }
} -result {1 1 1 1}

test ring-nwell-inside {nwell covers a band nwell.enc_tap wide inside the tap's inner edge} -body {
    set in [waskel::grow $nwell_box -$w]
    lmap b [sides $in $enc] { covers [dict get $rules layer.nwell] $b }
} -result {1 1 1 1}

test ring-nwell-under-tap {nwell covers the tap on all four sides} -body {
    lmap b [sides $nwell_box $w] { covers [dict get $rules layer.nwell] $b }
} -result {1 1 1 1}

test ring-nwell-drc {Magic counts no DRC error in the nwell ring} -body {
    load ring_nwell
    drc_count
} -result 0

# Least box: 2 * (tap.enc_licon + max(licon.w, mcon.w) + max(licon.space, mcon.space)) + max(licon.w, mcon.w),
# 1.130 um from the SKY130 table; `under` is one grid step (0.005 um) less.
test ring-least-width {a box exactly the least wide is drawn, with a tap contact on each side} -body {
    waskel::new_cell ring_least_width
    set b [list 0 0 $least 3.000]
    waskel::ring $rules -kind psub -box $b
    lmap s [sides $b $w] { holds [dict get $rules layer.tapc.psub] $s }
} -result {1 1 1 1}

test ring-under-width {a box one grid step (0.005 um) under the least wide is refused, naming width} -body {
    waskel::new_cell ring_under_width
    list [refused {waskel::ring $rules -kind psub -box [list 0 0 $under 3.000]} width] [paint_in {-1 -1 4 4}]
} -result {refused {}}

test ring-least-height {a box exactly the least high is drawn, with a tap contact on each side} -body {
    waskel::new_cell ring_least_height
    set b [list 0 0 3.000 $least]
    waskel::ring $rules -kind psub -box $b
    lmap s [sides $b $w] { holds [dict get $rules layer.tapc.psub] $s }
} -result {1 1 1 1}

test ring-under-height {a box one grid step (0.005 um) under the least high is refused, naming height} -body {
    waskel::new_cell ring_under_height
    list [refused {waskel::ring $rules -kind psub -box [list 0 0 3.000 $under]} height] [paint_in {-1 -1 4 4}]
} -result {refused {}}

test ring-off-grid {a box off Magic's 0.005 um grid is refused, not snapped} -body {
    waskel::new_cell ring_off_grid
    list [refused {waskel::ring $rules -kind psub -box {0 0 2.0025 2}} "off Magic's grid"] [paint_in {-1 -1 4 4}]
} -result {refused {}}

test ring-nwell-off-grid {an nwell ring off the grid is refused before its nwell is painted} -body {
    waskel::new_cell ring_nwell_off_grid
    list [refused {waskel::ring $rules -kind nwell -box {0 0 2 2.0025}} "off Magic's grid"] [paint_in {-1 -1 4 4}]
} -result {refused {}}

test ring-on-grid {the same box on the grid is drawn} -body {
    waskel::new_cell ring_on_grid
    catch {waskel::ring $rules -kind psub -box {0 0 2.005 2}}
} -result 0

test ring-under-width-least-height {least high but one step under the least wide is refused, naming width} -body {
    waskel::new_cell ring_under_width_least_height
    refused {waskel::ring $rules -kind psub -box [list 0 0 $under $least]} width
} -result refused

test ring-least-width-under-height {least wide but one step under the least high is refused, naming height} -body {
    waskel::new_cell ring_least_width_under_height
    refused {waskel::ring $rules -kind psub -box [list 0 0 $least $under]} height
} -result refused

test ring-least-drc {Magic counts no DRC error in a ring of the least box, off the origin} -body {
    waskel::new_cell ring_least_drc
    set x0 0.300; set y0 0.700
    waskel::ring $rules -kind psub -box [list $x0 $y0 [format %.3f [expr {$x0 + $least}]] [format %.3f [expr {$y0 + $least}]]]
    drc_count
} -result 0

test ring-kind-unknown {an unknown -kind is refused, and nothing is drawn} -body {
    waskel::new_cell ring_kind_unknown
    list [refused {waskel::ring $rules -kind pwell -box {0 0 5 5}} -kind pwell] [paint_in {-1 -1 6 6}]
} -result {refused {}}

test ring-box-missing {a ring without -box is refused, naming -box} -body {
    waskel::new_cell ring_box_missing
    list [refused {waskel::ring $rules -kind psub} -box] [paint_in {-1 -1 6 6}]
} -result {refused {}}

test ring-box-three-numbers {a -box of three numbers is refused, naming -box} -body {
    waskel::new_cell ring_box_three
    list [refused {waskel::ring $rules -kind psub -box {0 0 5}} -box] [paint_in {-1 -1 6 6}]
} -result {refused {}}

file delete -force $tmp
cleanupTests
