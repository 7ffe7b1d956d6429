#-----------------------------------------------------------------------------
# geom.tcl  Drawing helpers shared by the waskel primitives
#-----------------------------------------------------------------------------

namespace eval waskel {}

#--- Painting ----------------------------------------------------------------

# Paint LAYER over BOX (Magic command names are called unqualified: "::box" is refused). {x0 y0 x1 y1} (um).
proc waskel::draw {layer box} {
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "waskel: empty box {$box} for $layer"
    }
    waskel::onto_grid $box $layer
    box values {*}[lmap v $box {format %.3fum $v}]
    paint $layer
}

# Refuse a box that Magic would snap to its internal grid without a word.
proc waskel::onto_grid {box what} {
    set unit [magic::i2u 1]
    foreach v $box {
        set n [expr {$v / $unit}]
        if {abs($n - round($n)) > 1e-6} {
            error "waskel: box {$box} for $what is off Magic's grid of $unit um"
        }
    }
}

# A pin: LAYER painted over BOX, labelled NET as a port on that layer.
proc waskel::pin {layer box net} {
    waskel::draw $layer $box
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

#--- Boxes -------------------------------------------------------------------

# Four boxes of a closed ring of width W whose outer edge is BOX.
proc waskel::ring_boxes {box w} {
    lassign $box x0 y0 x1 y1
    return [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $x0 [expr {$y0 + $w}] [expr {$x0 + $w}] [expr {$y1 - $w}]] \
        [list [expr {$x1 - $w}] [expr {$y0 + $w}] $x1 [expr {$y1 - $w}]]]
}

# BOX rounded to 0.001 um, for what a primitive returns.
proc waskel::fmt {box} {
    return [lmap v $box {format %.3f $v}]
}

# BOX with every edge rounded to Magic's grid, halves upward, so that a box centred between two
# grid points keeps its width.
proc waskel::snap {box} {
    set unit [magic::i2u 1]
    return [lmap v $box {format %.3f [expr {floor($v / $unit + 0.5 + 1e-9) * $unit}]}]
}

# BOX grown by D on every side.
proc waskel::grow {box d} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

# BOX moved by DX DY.
proc waskel::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# A square of side S centred on X Y.
proc waskel::square {x y s} {
    set h [expr {$s / 2.0}]
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

#--- Options and cells -------------------------------------------------------

# Named options: ARGS as -key value pairs, checked against DEFAULTS (a dict of -key default);
# a key whose default is the word `required` must be given.
proc waskel::options {what defaults arglist} {
    if {[llength $arglist] % 2} {
        error "$what: options come in -name value pairs: $arglist"
    }
    set opts $defaults
    foreach {k v} $arglist {
        if {![dict exists $defaults $k]} {
            error "$what: unknown option '$k' (known: [dict keys $defaults])"
        }
        dict set opts $k $v
    }
    dict for {k v} $opts {
        if {$v eq "required"} { error "$what: option $k is required" }
    }
    return $opts
}

# Start a new, empty cell CELL and make it the edit cell; a cell of that name already in memory
# or on Magic's search path is refused, so a primitive never draws over an old cell.
proc waskel::new_cell {cell} {
    if {[cellname list exists $cell] ne "0" && [cellname list exists $cell] ne ""} {
        error "waskel: cell $cell exists already; each primitive instance needs its own -name"
    }
    foreach dir [concat . [path search]] {
        if {[file exists [file join $dir $cell.mag]]} {
            error "waskel: cell $cell exists already in [file join $dir $cell.mag]; each primitive instance needs its own -name"
        }
    }
    cellname create $cell
    load $cell -silent
}

#--- Lists and centroids -----------------------------------------------------

# LIST without repeats, first places kept.
proc waskel::unique {list} {
    set seen {}
    foreach item $list { if {$item ni $seen} { lappend seen $item } }
    return $seen
}

# Centre of a placed device's channel and its gate area: {x y area}, um and um2.
proc waskel::channel_centre {place} {
    set w [dict get $place w]
    set l [dict get $place l]
    list [expr {[dict get $place x] + $l / 2.0}] [expr {[dict get $place y] + $w / 2.0}] [expr {$w * $l}]
}

# Mean of POINTS {x y area} weighted by area, {x y} rounded to 0.001 um.
proc waskel::mean_point {points} {
    set sx 0.0
    set sy 0.0
    set sa 0.0
    foreach p $points {
        lassign $p x y a
        set sx [expr {$sx + $a * $x}]
        set sy [expr {$sy + $a * $y}]
        set sa [expr {$sa + $a}]
    }
    list [format %.3f [expr {$sx / $sa}]] [format %.3f [expr {$sy / $sa}]]
}
