# waskel::bjt_array: a 3x3 array of the kit's bipolar unit, 8:1 with the unit in the centre, in its own
# cell waskel_bjt_array_NAME inside a guard ring; pins E1 (centre emitter, metal3), E8 (eight emitters, metal2), VSS (ring, metal1).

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
    set m3      [dict get $rules layer.m3]
    set via1    [dict get $rules layer.via1]
    set via2    [dict get $rules layer.via2]
    set v1      [dict get $rules via1.w]
    set v2      [dict get $rules via2.w]
    set w2      [dict get $rules route.m2_w]
    set w3      [dict get $rules route.m3_w]
    set wl      [dict get $rules route.li_w]

    set cell waskel_bjt_array_$name
    waskel::new_cell $cell
    # Units: position (col, row) -> lower-left corner; the unit emitter sits at (1, 1).
    set units {}
    for {set row 0} {$row < 3} {incr row} {
        for {set col 0} {$col < 3} {incr col} {
            set x [expr {$col * $pitch}]
            set y [expr {$row * $pitch}]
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

    # Emitters: via1 on each unit's emitter pad; the eight join on metal2, the centre rises to metal3.
    set ys {}
    dict for {cr xy} $units {
        lassign $xy x y
        waskel::draw $via1 [waskel::square [expr {$x + $ex}] [expr {$y + $ey}] $v1]
    }
    # Spines over the outer collector rings, left and right; straps along rows 0 and 2 and out to the
    # side units of row 1, never through the centre unit.
    set sl [expr {$cx0}]
    set sr [expr {$cx1 - $w2}]
    set top_y [expr {2 * $pitch + $ey}]
    set bot_y [expr {$ey}]
    set h2 [expr {$w2 / 2.0}]
    foreach y [list $bot_y $top_y] {
        waskel::draw $m2 [list $sl [expr {$y - $h2}] [expr {$sr + $w2}] [expr {$y + $h2}]]
    }
    waskel::draw $m2 [list $sl [expr {$mid - $h2}] [expr {$ex + $v1 / 2}] [expr {$mid + $h2}]]
    waskel::draw $m2 [list [expr {$span + $ex - $v1 / 2}] [expr {$mid - $h2}] [expr {$sr + $w2}] [expr {$mid + $h2}]]
    # E8 leaves through the bottom, past the ring, on the left spine.
    set pin_lo [expr {$ry0 - $w2}]
    waskel::draw $m2 [list $sl $pin_lo [expr {$sl + $w2}] [expr {$top_y + $h2}]]
    waskel::draw $m2 [list $sr [expr {$bot_y - $h2}] [expr {$sr + $w2}] [expr {$top_y + $h2}]]
    set e8 [list $sl $pin_lo [expr {$sl + $w2}] [expr {$ry0}]]
    waskel::pin $m2 $e8 E8

    # E1: via2 on the centre emitter, metal3 up and out past the ring's top.
    set cx [expr {$pitch + $ex}]
    set cy [expr {$pitch + $ey}]
    waskel::draw $m2 [waskel::square $cx $cy $w2]
    waskel::draw $via2 [waskel::square $cx $cy $v2]
    set h3 [expr {$w3 / 2.0}]
    set pin_hi [expr {$ry1 + $w3}]
    waskel::draw $m3 [list [expr {$cx - $h3}] [expr {$cy - $h3}] [expr {$cx + $h3}] $pin_hi]
    set e1 [list [expr {$cx - $h3}] $ry1 [expr {$cx + $h3}] $pin_hi]
    waskel::pin $m3 $e1 E1

    # VSS: the ring's metal1, bottom side.
    set vss [lindex [dict get $ring sides] 0]
    lassign $vss vx0 vy0 vx1 vy1
    set vss [list [expr {$vx1 - 1.0}] $vy0 $vx1 $vy1]
    box values {*}[lmap v $vss {format %.3fum $v}]
    label VSS FreeSans 0.2um 0 0 0 c $m1
    port make

    select top cell
    set bbox [lmap v [box values] {format %.3f [expr {$v * [dict get $rules grid]}]}]
    save $cell
    return [dict create cell $cell bbox $bbox ring $ringbox \
        pins [dict create E1 [list $m3 $e1] E8 [list $m2 $e8] VSS [list $m1 $vss]] \
        units $units centre {1 1}]
}
