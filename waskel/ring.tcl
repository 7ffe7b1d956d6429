#-----------------------------------------------------------------------------
# ring.tcl  Guard ring of tap diffusion around a box
#-----------------------------------------------------------------------------

namespace eval waskel {}

proc waskel::ring {rules args} {
    set o [waskel::options waskel::ring {-kind required -box required} $args]
    set kind [dict get $o -kind]
    set box  [dict get $o -box]
    if {$kind ni {psub nwell}} {
        error "waskel::ring: -kind must be psub or nwell, not '$kind'"
    }
    if {[llength $box] != 4} {
        error "waskel::ring: -box needs four numbers x0 y0 x1 y1, not '$box'"
    }
    lassign $box x0 y0 x1 y1

    set c     [dict get $rules licon.w]
    set enc   [dict get $rules tap.enc_licon]
    set space [expr {max([dict get $rules licon.space], [dict get $rules mcon.space])}]
    set cut   [expr {max($c, [dict get $rules mcon.w])}]
    # Tap width: a contact with its enclosure on both sides.
    set w     [expr {$c + 2 * $enc}]
    # Contacts keep clear of the corners so that two sides' contacts stay a spacing apart.
    set inset [expr {$enc + $cut + $space}]
    set least [expr {2 * $inset + $cut}]
    foreach {side len} [list width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]] {
        if {$len < $least - 1e-9} {
            error "waskel::ring: box $side [format %.3f $len] um is under [format %.3f $least] um, too small for a contact on each side"
        }
    }

    # Refuse an off-grid box before anything is painted.
    waskel::onto_grid $box waskel::ring
    set tap  [dict get $rules layer.tap.$kind]
    set tapc [dict get $rules layer.tapc.$kind]
    if {$kind eq "nwell"} {
        waskel::draw [dict get $rules layer.nwell] [waskel::grow $box [dict get $rules nwell.enc_tap]]
    }
    set sides [waskel::ring_boxes $box $w]
    foreach layer [list $tap [dict get $rules layer.li] [dict get $rules layer.m1]] {
        foreach b $sides { waskel::draw $layer $b }
    }
    # One contact strip along each side, on the tap's centre line; Magic cuts it into squares.
    set lo [expr {$enc}]
    set hi [expr {$enc + $c}]
    set strips [list \
        [list [expr {$x0 + $inset}] [expr {$y0 + $lo}] [expr {$x1 - $inset}] [expr {$y0 + $hi}]] \
        [list [expr {$x0 + $inset}] [expr {$y1 - $hi}] [expr {$x1 - $inset}] [expr {$y1 - $lo}]] \
        [list [expr {$x0 + $lo}] [expr {$y0 + $inset}] [expr {$x0 + $hi}] [expr {$y1 - $inset}]] \
        [list [expr {$x1 - $hi}] [expr {$y0 + $inset}] [expr {$x1 - $lo}] [expr {$y1 - $inset}]]]
    foreach b $strips { waskel::draw $tapc $b }
    foreach b $strips { waskel::draw [dict get $rules layer.mcon] $b }

    return [dict create kind $kind box $box width $w \
        inner [waskel::grow $box [expr {-$w}]] sides $sides contacts $strips]
}
