#-----------------------------------------------------------------------------
# bjt_array.tcl  3x3 bipolar array, 8:1, unit in the centre
#-----------------------------------------------------------------------------

namespace eval waskel {}

proc waskel::bjt_array {rules args} {
    set o [waskel::options waskel::bjt_array \
        {-name required -unit pnp -ratio 8 -guard psub} $args]
    set name  [dict get $o -name]
    set unit  [dict get $o -unit]
    set ratio [dict get $o -ratio]
    set guard [dict get $o -guard]
    if {$ratio ne "8"} {
        error "waskel::bjt_array: ratio '$ratio' has no 3x3 common-centroid pattern; only 8 (eight units around one) is drawn"
    }
    if {$guard eq "none"} {
        error "waskel::bjt_array: -guard none is refused; a bipolar array always has its guard ring"
    }
    if {$guard ne "psub"} {
        error "waskel::bjt_array: -guard must be psub for a substrate $unit, not '$guard'"
    }
    if {![dict exists $rules device.$unit.gencell]} {
        error "waskel::bjt_array: the rule table has no device generator for '$unit' (key device.$unit.gencell)"
    }
    set gen [dict get $rules device.$unit.gencell]
    set lib [namespace qualifiers $gen]
    if {$lib eq "" || [info procs ::${gen}_draw] eq ""} {
        error "waskel::bjt_array: device generator '$gen' for '$unit' is not loaded in Magic"
    }

    set pitch   [dict get $rules device.$unit.pitch]
    set diff    [dict get $rules device.$unit.diff]
    lassign [dict get $rules device.$unit.emitter] ex ey
    set bridge  [dict get $rules device.$unit.bridge]
    set li      [dict get $rules layer.li]
    set m1      [dict get $rules layer.m1]
    set m2      [dict get $rules layer.m2]
    set via1    [dict get $rules layer.via1]
    set v1      [dict get $rules via1.w]
    set w2      [dict get $rules route.m2_w]
    set w1      [dict get $rules route.m1_w]
    set wl      [dict get $rules route.li_w]

    set cell waskel_bjt_array_$name
    waskel::new_cell $cell
    # Units: position (col, row) -> lower-left corner; the unit emitter sits at (1, 1).
    set units {}
    for {set row 0} {$row < 3} {incr row} {
        for {set col 0} {$col < 3} {incr col} {
            set x [expr {$col * $pitch}]
            set y [expr {$row * $pitch}]
            waskel::onto_grid [list $x $y $x $y] "unit $col $row"
            box values {*}[lmap v [list $x $y $x $y] {format %.3fum $v}]
            magic::gencell $gen q_${col}_${row}
            dict set units "$col $row" [list $x $y]
        }
    }

    # Base to collector in every unit (a diode: base, collector and substrate are VSS).
    dict for {cr xy} $units {
        waskel::draw $li [waskel::shift $bridge {*}$xy]
    }

    # Extent of the units' diffusion, and the guard ring around it.
    lassign $diff dx0 dy0 dx1 dy1
    set span [expr {2 * $pitch}]
    set core [list $dx0 $dy0 [expr {$dx1 + $span}] [expr {$dy1 + $span}]]
    set gap  [dict get $rules ring.gap]
    set rw   [expr {[dict get $rules licon.w] + 2 * [dict get $rules tap.enc_licon]}]
    set ringbox [waskel::grow $core [expr {$gap + $rw}]]
    set ring [waskel::ring $rules -kind $guard -box $ringbox]

    # The outer units' collector rings join the guard ring on li, at the middle of each side.
    lassign $core cx0 cy0 cx1 cy1
    lassign $ringbox rx0 ry0 rx1 ry1
    set mid [expr {$pitch + $ey}]
    set h [expr {$wl / 2.0}]
    foreach b [list \
        [list [expr {$rx0 + $rw / 2}] [expr {$mid - $h}] [expr {$cx0 + $rw}] [expr {$mid + $h}]] \
        [list [expr {$cx1 - $rw}] [expr {$mid - $h}] [expr {$rx1 - $rw / 2}] [expr {$mid + $h}]]] {
        waskel::draw $li $b
    }

    # Emitters on metal1 inside the ring (metal2 and up stay free for the block): the eight join in a
    # C around the centre, open between columns 1 and 2 of rows 1 and 2, where E1 leaves upward.
    set h1 [expr {$w1 / 2.0}]
    set emitter [dict create]
    dict for {cr xy} $units {
        lassign $xy x y
        dict set emitter $cr [list [expr {$x + $ex}] [expr {$y + $ey}]]
    }
    foreach {a b} {{0 0} {0 2}  {0 0} {2 0}  {2 0} {2 2}  {0 2} {1 2}} {
        lassign [dict get $emitter $a] xa ya
        lassign [dict get $emitter $b] xb yb
        waskel::draw $m1 [list [expr {min($xa, $xb) - $h1}] [expr {min($ya, $yb) - $h1}] \
                               [expr {max($xa, $xb) + $h1}] [expr {max($ya, $yb) + $h1}]]
    }
    lassign [dict get $emitter {1 1}] cx cy
    set ex1 [expr {2 * $pitch}]
    waskel::draw $m1 [list [expr {$cx - $h1}] [expr {$cy - $h1}] [expr {$ex1 + $h1}] [expr {$cy + $h1}]]

    # Each emitter net hops over the guard ring on metal2, through a via1 in the gap inside the ring.
    set h2 [expr {$w2 / 2.0}]
    set gap_mid_lo [expr {($cy0 + $ry0 + $rw) / 2.0}]
    set gap_mid_hi [expr {($cy1 + $ry1 - $rw) / 2.0}]
    lassign [dict get $emitter {0 0}] x8 y8
    waskel::draw $m1 [list [expr {$x8 - $h1}] [expr {$gap_mid_lo - $h1}] [expr {$x8 + $h1}] $y8]
    waskel::draw $m1 [list [expr {$ex1 - $h1}] $cy [expr {$ex1 + $h1}] [expr {$gap_mid_hi + $h1}]]
    foreach {x y} [list $x8 $gap_mid_lo $ex1 $gap_mid_hi] {
        waskel::draw $via1 [waskel::square $x $y $v1]
    }
    set e8 [list [expr {$x8 - $h2}] [expr {$ry0 - $w2}] [expr {$x8 + $h2}] $ry0]
    set e1 [list [expr {$ex1 - $h2}] $ry1 [expr {$ex1 + $h2}] [expr {$ry1 + $w2}]]
    waskel::draw $m2 [list [expr {$x8 - $h2}] [lindex $e8 1] [expr {$x8 + $h2}] [expr {$gap_mid_lo + $h2}]]
    waskel::draw $m2 [list [expr {$ex1 - $h2}] [expr {$gap_mid_hi - $h2}] [expr {$ex1 + $h2}] [lindex $e1 3]]
    waskel::pin $m2 $e8 E8
    waskel::pin $m2 $e1 E1

    # VSS: the ring's metal1, bottom side.
    set vss [lindex [dict get $ring sides] 0]
    lassign $vss vx0 vy0 vx1 vy1
    set vss [list [expr {$vx1 - 1.0}] $vy0 $vx1 $vy1]
    waskel::onto_grid $vss "pin VSS"
    box values {*}[lmap v $vss {format %.3fum $v}]
    label VSS FreeSans 0.2um 0 0 0 c $m1
    port make

    select top cell
    set bbox [lmap v [box values] {format %.3f [magic::i2u $v]}]
    save $cell
    return [dict create cell $cell bbox $bbox ring [waskel::fmt $ringbox] \
        pins [dict create E1 [list $m2 [waskel::fmt $e1]] E8 [list $m2 [waskel::fmt $e8]] VSS [list $m1 [waskel::fmt $vss]]] \
        units $units centre {1 1}]
}
