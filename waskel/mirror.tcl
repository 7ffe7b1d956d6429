#-----------------------------------------------------------------------------
# mirror.tcl  Ratioed current mirror of interdigitated legs
#-----------------------------------------------------------------------------

namespace eval waskel {}

#--- Patterns ----------------------------------------------------------------

# Legs of COUNTS (leg -> count, in order) dealt one slot at a time, each slot to the leg that lags
# its even share the most, so that every leg is spread along the sequence.
proc waskel::deal {counts} {
    set total [tcl::mathop::+ 0 {*}[dict values $counts]]
    set given [dict map {leg n} $counts { string cat 0 }]
    set sequence {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        set lag -1.0
        dict for {leg n} $counts {
            if {[dict get $given $leg] >= $n} continue
            set behind [expr {double($k) * $n / $total - [dict get $given $leg]}]
            if {$behind > $lag + 1e-9} {
                set lag  $behind
                set best $leg
            }
        }
        dict incr given $best
        lappend sequence $best
    }
    return $sequence
}

# One row that reads the same both ways, so that every leg's mean slot is the middle one; empty
# when more than one leg has an odd count.
proc waskel::palindrome {counts} {
    set odd {}
    set halves [dict create]
    dict for {leg n} $counts {
        if {$n % 2} { lappend odd $leg }
        if {$n >= 2} { dict set halves $leg [expr {$n / 2}] }
    }
    if {[llength $odd] > 1} { return {} }
    set half [waskel::deal $halves]
    return [concat $half $odd [lreverse $half]]
}

# ROWS rows that each hold COUNTS, ordered so that every leg's mean slot over the rows is the middle
# one: {method rows}. Each row reads the same both ways where it can; otherwise the rows turn the
# dealt order by one slot each (a row count that is a multiple of the slots), or reverse it every
# other row (an even row count). Any other case is an error naming the counts.
proc waskel::centred_rows {counts rows} {
    set slots [tcl::mathop::+ 0 {*}[dict values $counts]]
    set row [waskel::palindrome $counts]
    if {[llength $row]} { return [list palindrome [lrepeat $rows $row]] }
    set base [waskel::deal $counts]
    if {$rows % $slots == 0} {
        set result {}
        for {set r 0} {$r < $rows} {incr r} {
            set k [expr {$r % $slots}]
            lappend result [concat [lrange $base $k end] [lrange $base 0 [expr {$k - 1}]]]
        }
        return [list cyclic $result]
    }
    if {$rows % 2 == 0} {
        set result {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend result [expr {$r % 2 ? [lreverse $base] : $base}]
        }
        return [list mirrored $result]
    }
    set shown [join [lmap {leg n} $counts { string cat $leg:$n }] " "]
    error "no common-centroid pattern for {$shown} in $rows row(s) of $slots: more than one leg has an odd count, the row count is odd and no multiple of $slots"
}

#--- Legs --------------------------------------------------------------------

# Leg LEG, {NAME GATE SOURCE W L STACK ?key value ...?}, as a dict; keys drain (default NAME),
# units (parallel copies, default 1) and top ({W L ?FINGERS?}, the device over the stack).
proc waskel::mirror_leg {what rules type fingers leg} {
    if {[llength $leg] < 6 || [llength $leg] % 2} {
        error "$what: leg '$leg' needs NAME GATE SOURCE W L STACK, then key value pairs"
    }
    lassign $leg name gate source w l stack
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "$what: leg name '$name' is not a plain name" }
    if {$gate eq ""}   { error "$what: leg $name has no gate net" }
    if {$source eq ""} { error "$what: leg $name has no source net" }
    set d [dict create name $name gate $gate source $source w $w l $l stack $stack drain $name units 1 top {}]
    foreach {key value} [lrange $leg 6 end] {
        if {$key ni {drain units top}} { error "$what: leg $name: unknown key '$key' (known: drain units top)" }
        dict set d $key $value
    }
    if {[dict get $d drain] eq ""} { error "$what: leg $name has no drain net" }
    foreach {key least} {stack 1 units 1} {
        set n [dict get $d $key]
        if {![string is integer -strict $n] || $n < $least} {
            error "$what: leg $name: $key '$n' is not a whole number of $least or more"
        }
    }

    # unit fingers
    set wmin [dict get $rules device.$type.wmin]
    set lmin [dict get $rules device.$type.lmin]
    set grid [dict get $rules grid]
    if {![string is double -strict $l] || $l < $lmin - 1e-9} {
        error "$what: leg $name: length '$l' um is under the kit's minimum $lmin um"
    }
    if {![string is double -strict $w]} { error "$what: leg $name: width '$w' is not a number" }
    dict set d finger_w [waskel::mirror_finger $what "leg $name" $w $fingers $wmin $grid]
    dict set d fingers $fingers

    # top device, in fingers as wide as the unit's where none is given
    set top [dict get $d top]
    if {[llength $top]} {
        if {[llength $top] ni {2 3}} { error "$what: leg $name: top '$top' needs {W L} or {W L FINGERS}" }
        lassign $top tw tl tf
        if {![string is double -strict $tw]} { error "$what: leg $name: top width '$tw' is not a number" }
        if {![string is double -strict $tl] || $tl < $lmin - 1e-9} {
            error "$what: leg $name: top length '$tl' um is under the kit's minimum $lmin um"
        }
        if {$tf eq ""} {
            set tf [expr {$tw / [dict get $d finger_w]}]
            if {abs($tf - round($tf)) > 1e-6} {
                error "$what: leg $name: top width $tw um is no whole number of [dict get $d finger_w] um unit fingers; give {W L FINGERS}"
            }
            set tf [expr {int(round($tf))}]
        }
        if {![string is integer -strict $tf] || $tf < 1} {
            error "$what: leg $name: top fingers '$tf' is not a whole number of 1 or more"
        }
        dict set d top [list $tw $tl]
        dict set d top_fingers $tf
        dict set d top_finger_w [waskel::mirror_finger $what "leg $name top" $tw $tf $wmin $grid]
    }
    return $d
}

# Width of one of FINGERS fingers of W, checked against the kit's minimum and grid.
proc waskel::mirror_finger {what part w fingers wmin grid} {
    set each [expr {double($w) / $fingers}]
    if {$each < $wmin - 1e-9} {
        error "$what: $part: finger [format %.4g $each] um ($w um over $fingers) is under the kit's minimum width $wmin um"
    }
    if {abs($each / $grid - round($each / $grid)) > 1e-6} {
        error "$what: $part: finger [format %.4g $each] um ($w um over $fingers) is off the $grid um grid"
    }
    return [format %.3f $each]
}

# Devices of leg D, {name w l gate source drain} each, grouped by row: {unit {ROW {...} ...} top {...}}.
# Series devices meet on nets NAME_n1, NAME_n2 and so on; parallel units and fingers share them.
proc waskel::mirror_devices {d} {
    set name  [dict get $d name]
    set stack [dict get $d stack]
    set top   [llength [dict get $d top]]
    set unit  [dict create]
    for {set k 1} {$k <= $stack} {incr k} {
        set from [expr {$k == 1 ? [dict get $d source] : "${name}_n[expr {$k - 1}]"}]
        set to   [expr {$k == $stack && !$top ? [dict get $d drain] : "${name}_n$k"}]
        dict set unit $k [waskel::mirror_copies $d ${name}_$k [dict get $d finger_w] [dict get $d l] $from $to [dict get $d fingers]]
    }
    set over {}
    if {$top} {
        lassign [dict get $d top] - tl
        set over [waskel::mirror_copies $d ${name}_top [dict get $d top_finger_w] $tl ${name}_n$stack [dict get $d drain] [dict get $d top_fingers]]
    }
    return [dict create unit $unit top $over]
}

# Units x FINGERS parallel copies of one device of leg D.
proc waskel::mirror_copies {d base w l source drain fingers} {
    set units [dict get $d units]
    set copies {}
    for {set u 1} {$u <= $units} {incr u} {
        for {set f 1} {$f <= $fingers} {incr f} {
            set n $base
            if {$units > 1}   { append n _u$u }
            if {$fingers > 1} { append n _f$f }
            lappend copies [list $n $w $l [dict get $d gate] $source $drain]
        }
    }
    return $copies
}

#--- Mirror ------------------------------------------------------------------

proc waskel::mirror {rules args} {
    set o [waskel::options waskel::mirror {-name required -type required -legs required -beside {} \
        -fingers 1 -rows 1 -dummies 1 -guard required -body required} $args]
    foreach key {name type legs beside fingers rows dummies guard body} { set $key [dict get $o -$key] }
    set what "waskel::mirror $name"

    # refusals
    waskel::matched_refusals $what $rules mirror $type $guard $dummies
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$what: -fingers '$fingers' is not a whole number of 1 or more"
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "$what: -rows '$rows' is not a whole number of 1 or more"
    }
    if {$body eq ""} { error "$what: no body net" }
    if {![llength $legs]} { error "$what: no legs" }

    # legs: the matched ones share one unit, stack and top device
    set matched [dict create]
    foreach leg $legs {
        set d [waskel::mirror_leg $what $rules $type $fingers $leg]
        if {[dict exists $matched [dict get $d name]]} { error "$what: leg [dict get $d name] is given twice" }
        dict set matched [dict get $d name] $d
    }
    set first [lindex [dict values $matched] 0]
    dict for {leg d} $matched {
        foreach key {w l stack top} {
            if {[dict get $d $key] ne [dict get $first $key]} {
                error "$what: leg $leg's $key '[dict get $d $key]' differs from leg [dict get $first name]'s '[dict get $first $key]'; the legs of one mirror share one unit, stack and top device, so that they interleave"
            }
        }
    }
    set aside [dict create]
    foreach leg $beside {
        set d [waskel::mirror_leg $what $rules $type 1 $leg]
        if {[dict exists $matched [dict get $d name]] || [dict exists $aside [dict get $d name]]} {
            error "$what: leg [dict get $d name] is given twice"
        }
        dict set aside [dict get $d name] $d
    }

    # outer nets, and inner nets that must not meet them
    set outer [list $body]
    dict for {leg d} [dict merge $matched $aside] {
        foreach key {drain gate source} { lappend outer [dict get $d $key] }
    }
    set outer [waskel::unique $outer]
    dict for {leg d} [dict merge $matched $aside] {
        for {set k 1} {$k <= [dict get $d stack]} {incr k} {
            if {"${leg}_n$k" in $outer} { error "$what: net ${leg}_n$k is both a leg's inner net and an outer net" }
        }
    }

    # matched rows: ROWS a stack position, then the top devices' row
    set stack [dict get $first stack]
    set devices [dict create]
    dict for {leg d} $matched { dict set devices $leg [waskel::mirror_devices $d] }
    set counts [dict create]
    dict for {leg d} $matched {
        set n [expr {[dict get $d units] * $fingers}]
        if {$n % $rows} { error "$what: leg $leg's $n devices a stack position do not split over $rows rows" }
        dict set counts $leg [expr {$n / $rows}]
    }
    if {[catch {waskel::centred_rows $counts [expr {$stack * $rows}]} found]} { error "$what: $found" }
    lassign $found method pattern
    set methods [list unit $method]
    set queues {}
    for {set k 1} {$k <= $stack} {incr k} {
        set queue [dict map {leg d} $devices { dict get $d unit $k }]
        for {set i 0} {$i < $rows} {incr i} { lappend queues $queue }
    }
    if {[llength [dict get $first top]]} {
        set counts [dict map {leg d} $matched { expr {[dict get $d units] * [dict get $d top_fingers]} }]
        if {[catch {waskel::centred_rows $counts 1} found]} { error "$what: top devices: $found" }
        lassign $found method top_pattern
        lappend methods top $method
        lappend pattern {*}$top_pattern
        lappend queues [dict map {leg d} $devices { dict get $d top }]
    }
    # Rows of one stack position draw on one queue of its devices, so each device is placed once.
    set matched_rows {}
    set taken [dict create]
    foreach letters $pattern queue $queues {
        set row {}
        foreach leg $letters {
            set list [dict get $queue $leg]
            set i 0
            while {[dict exists $taken [lindex $list $i 0]]} { incr i }
            set device [lindex $list $i]
            dict set taken [lindex $device 0] 1
            lappend row $device
        }
        lappend matched_rows $row
    }

    # devices beside the group, in rows of their own above it, each no longer in channel than a
    # row of the group
    set extra {}
    set owner [dict create]
    dict for {leg d} $aside {
        set parts [waskel::mirror_devices $d]
        foreach device [concat {*}[dict values [dict get $parts unit]] [dict get $parts top]] {
            lappend extra $device
            dict set owner [lindex $device 0] $leg
        }
    }
    set reach [tcl::mathop::+ {*}[lmap device [lindex $matched_rows 0] { lindex $device 2 }]]
    set reach [expr {$reach + 2 * $dummies * [dict get $first l]}]
    set side_rows {}
    set row {}
    set length 0.0
    foreach device $extra {
        set l [lindex $device 2]
        if {[llength $row] && $length + $l + 2 * $dummies * $l > $reach + 1e-9} {
            lappend side_rows $row
            set row {}
            set length 0.0
        }
        lappend row $device
        set length [expr {$length + $l}]
    }
    if {[llength $row]} { lappend side_rows $row }

    # rows with their dummies; a dummy is as large as the device beside it, every terminal on the body
    set rows {}
    set centre {}
    set shown {}
    set r 0
    foreach row [concat $matched_rows $side_rows] {
        incr r
        set left {}
        set right {}
        for {set k 1} {$k <= $dummies} {incr k} {
            lappend left  [list D${r}L$k {*}[lrange [lindex $row 0] 1 2] $body $body $body]
            lappend right [list D${r}R$k {*}[lrange [lindex $row end] 1 2] $body $body $body]
        }
        lappend rows [concat [lreverse $left] $row $right]
        lappend centre [expr {[llength $left] + [llength $row] + [llength $right]}]
        if {$r <= [llength $pattern]} {
            set letters [lindex $pattern [expr {$r - 1}]]
        } else {
            set letters [lmap device $row { dict get $owner [lindex $device 0] }]
        }
        lappend shown [concat [lrepeat $dummies D] $letters [lrepeat $dummies D]]
    }

    # pins: each leg's drain, then the gates, the sources and the body
    set pins {}
    foreach key {drain gate source} {
        dict for {leg d} [dict merge $matched $aside] { lappend pins [dict get $d $key] }
    }
    set pins [waskel::unique [concat $pins $body]]

    set drawn [waskel::device_rows $rules -cell waskel_mirror_$name -type $type -rows $rows -body $body \
        -guard $guard -pins $pins -centre $centre]

    # centroid of each matched leg's gate area, and of the whole group
    set all {}
    dict for {leg parts} $devices {
        set names [concat {*}[dict values [dict get $parts unit]]]
        lappend names {*}[dict get $parts top]
        set points [lmap device $names { waskel::channel_centre [dict get $drawn devices [lindex $device 0]] }]
        lappend all {*}$points
        dict set drawn centroid $leg [waskel::mean_point $points]
    }
    dict set drawn centre [waskel::mean_point $all]
    dict set drawn pattern $shown
    dict set drawn methods $methods
    return $drawn
}
