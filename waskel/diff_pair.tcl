#-----------------------------------------------------------------------------
# diff_pair.tcl  Common-centroid differential pair with dummies
#-----------------------------------------------------------------------------

namespace eval waskel {}

# Letters of the pair's rows, bottom first: ABBA repeated in one row, or ABBA over BAAB in two rows
# when each side's fingers split evenly between them.
proc waskel::pair_pattern {fingers} {
    if {$fingers % 4 == 0} {
        return [list [string repeat ABBA [expr {$fingers / 4}]] [string repeat BAAB [expr {$fingers / 4}]]]
    }
    return [list [string repeat ABBA [expr {$fingers / 2}]]]
}

proc waskel::diff_pair {rules args} {
    set o [waskel::options waskel::diff_pair \
        {-name required -type required -w required -l required -fingers 2 -dummies 1 -guard required} $args]
    foreach key {name type w l fingers dummies guard} { set $key [dict get $o -$key] }
    set what "waskel::diff_pair $name"

    # refusals
    waskel::matched_refusals $what $rules pair $type $guard $dummies
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "$what: $fingers fingers a side have no common-centroid pattern; ABBA needs an even count of 2 or more"
    }
    if {[llength $w] != 2} {
        error "$what: -w needs one width a side {A B}, not '$w'"
    }
    set wmin [dict get $rules device.$type.wmin]
    set lmin [dict get $rules device.$type.lmin]
    if {![string is double -strict $l] || $l < $lmin - 1e-9} {
        error "$what: length '$l' um is under the kit's minimum $lmin um"
    }
    set finger [dict create]
    foreach side {A B} width $w {
        if {![string is double -strict $width]} {
            error "$what: width of side $side '$width' is not a number"
        }
        set each [expr {double($width) / $fingers}]
        if {$each < $wmin - 1e-9} {
            error "$what: side $side's finger [format %.4g $each] um ($width um over $fingers fingers) is under the kit's minimum width $wmin um"
        }
        set grid [dict get $rules grid]
        if {abs($each / $grid - round($each / $grid)) > 1e-6} {
            error "$what: side $side's finger [format %.4g $each] um ($width um over $fingers fingers) is off the $grid um grid"
        }
        dict set finger $side [format %.3f $each]
    }

    # rows of devices: the pattern, with dummies as wide as the device beside them
    set nets [dict create A {A_G S A_D} B {B_G S B_D}]
    set rows {}
    set count [dict create A 0 B 0]
    set r 0
    foreach letters [waskel::pair_pattern $fingers] {
        set row {}
        foreach side [split $letters ""] {
            dict incr count $side
            lappend row [list $side[dict get $count $side] [dict get $finger $side] $l {*}[dict get $nets $side]]
        }
        set first [string index $letters 0]
        set last  [string index $letters end]
        set left  {}
        set right {}
        for {set k 1} {$k <= $dummies} {incr k} {
            lappend left  [list D[expr {$r + 1}]L$k [dict get $finger $first] $l B B B]
            lappend right [list D[expr {$r + 1}]R$k [dict get $finger $last] $l B B B]
        }
        lappend rows [concat [lreverse $left] $row $right]
        incr r
    }

    set drawn [waskel::device_rows $rules -cell waskel_pair_$name -type $type -rows $rows -body B \
        -guard $guard -pins {A_G A_D B_G B_D S B}]

    # centroid of each side's gate area
    foreach side {A B} {
        set points {}
        dict for {device place} [dict get $drawn devices] {
            if {[string match $side* $device]} { lappend points [waskel::channel_centre $place] }
        }
        dict set drawn centroid $side [waskel::mean_point $points]
    }
    dict set drawn pattern [waskel::pair_pattern $fingers]
    return $drawn
}
