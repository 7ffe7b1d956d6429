#-----------------------------------------------------------------------------
# res_string.tcl  Interdigitated string of high-ohmic poly resistors
#-----------------------------------------------------------------------------

namespace eval waskel {
    variable res_geometry
    array set res_geometry {}
}

#--- Patterns ----------------------------------------------------------------

# Zero-sum triples of slot offsets from the middle, none of them zero, whose largest magnitude is at
# most MIDDLE, ordered by that magnitude: {-(a+b) a b} and its mirror {a+b -a -b} for each a < b.
proc waskel::res_triples {middle} {
    set triples {}
    for {set c 3} {$c <= $middle} {incr c} {
        for {set a 1} {2 * $a < $c} {incr a} {
            set b [expr {$c - $a}]
            lappend triples [list [expr {-$c}] $a $b] [list $c [expr {-$a}] [expr {-$b}]]
        }
    }
    return $triples
}

# Depth-first search for one triple a resistor of ORDER, each disjoint from those before it, such
# that the offsets used read the same both ways at the end. A resistor that follows its partner
# (PARTNERED) tries the partner's mirror first. Returns the triples, or {} when none is found within
# the node budget held in the caller's variable BUDGET.
proc waskel::res_search {order partnered triples used chosen budgetvar} {
    upvar 1 $budgetvar budget
    set i [llength $chosen]
    if {$i == [llength $order]} {
        foreach offset [dict keys $used] {
            if {![dict exists $used [expr {-$offset}]]} { return {} }
        }
        return $chosen
    }
    set candidates $triples
    if {[lindex $partnered $i]} {
        set candidates [linsert $candidates 0 [lmap v [lindex $chosen end] { expr {-$v} }]]
    }
    set left [expr {[llength $order] - $i - 1}]
    foreach triple $candidates {
        if {[incr budget -1] < 0} { return {} }
        set clash 0
        foreach v $triple { if {[dict exists $used $v]} { set clash 1 } }
        if {$clash} continue
        set next $used
        foreach v $triple { dict set next $v 1 }
        # Offsets whose mirror is still free must be matched by the triples left to choose.
        set lone 0
        foreach v [dict keys $next] { if {![dict exists $next [expr {-$v}]]} { incr lone } }
        if {$lone > 3 * $left} continue
        set found [waskel::res_search $order $partnered $triples $next [concat $chosen [list $triple]] budget]
        if {[llength $found]} { return $found }
        if {$budget < 0} { return {} }
    }
    return {}
}

# One row of COUNTS (resistor -> segments, in order) in which the slot indices of every resistor sum
# to count x (N - 1) / 2, N slots in all, so that every resistor's centroid is the row's middle.
# At most one odd count reads the same both ways. With more, one odd resistor takes the middle slot,
# each other odd one a zero-sum triple of offsets (equal counts take mirrored triples), and the rest
# go in mirrored pairs of slots, dealt from the ends inward.
proc waskel::res_pattern {counts} {
    set slots [tcl::mathop::+ 0 {*}[dict values $counts]]
    set shown [join [lmap {name n} $counts { string cat $name:$n }] " "]
    set odd {}
    dict for {name n} $counts { if {$n % 2} { lappend odd $name } }
    if {[llength $odd] <= 1} { return [waskel::palindrome $counts] }
    if {$slots % 2 == 0} {
        error "no centred order for {$shown}: an odd count ([join $odd ", "]) cannot be centred in a row of $slots slots, an even number"
    }
    set ones [lmap name $odd { if {[dict get $counts $name] == 1} { set name } else continue }]
    if {[llength $ones] > 1} {
        error "no centred order for {$shown}: [join $ones ", "] each have one segment, and only one segment can take the middle slot"
    }
    set middle [expr {($slots - 1) / 2}]
    set triples [waskel::res_triples $middle]

    # Odd resistors of equal count pair up. An unpaired one is the first choice for the middle.
    set pairs {}
    set single {}
    set seen {}
    foreach name $odd {
        if {$name in $seen} continue
        lappend seen $name
        set mate ""
        foreach other $odd {
            if {$other ni $seen && [dict get $counts $other] == [dict get $counts $name]} {
                set mate $other
                lappend seen $other
                break
            }
        }
        if {$mate eq ""} { lappend single $name } else { lappend pairs [list $name $mate] }
    }
    set centres [concat $single {*}$pairs]
    if {[llength $ones]} { set centres $ones }

    set budget 20000
    set found {}
    foreach centre $centres {
        set order {}
        set partnered {}
        foreach pair $pairs {
            if {$centre in $pair} {
                lappend order [lsearch -inline -not -exact $pair $centre]
                lappend partnered 0
            } else {
                lappend order {*}$pair
                lappend partnered 0 1
            }
        }
        foreach name $single {
            if {$name ne $centre} {
                lappend order $name
                lappend partnered 0
            }
        }
        set found [waskel::res_search $order $partnered $triples [dict create 0 1] {} budget]
        if {[llength $found] || $budget < 0} break
    }
    if {![llength $found]} {
        error "no centred order for {$shown} in a row of $slots slots: no set of zero-sum triples for the odd counts was found"
    }

    # fixed slots: the middle, then each triple
    set row [lrepeat $slots ""]
    set left $counts
    lset row $middle $centre
    dict incr left $centre -1
    foreach name $order triple $found {
        foreach v $triple { lset row [expr {$middle + $v}] $name }
        dict incr left $name -3
    }

    # mirrored pairs, dealt from the ends inward
    set halves [dict create]
    dict for {name n} $left { if {$n > 0} { dict set halves $name [expr {$n / 2}] } }
    set sequence [waskel::deal $halves]
    set i 0
    for {set offset $middle} {$offset >= 1} {incr offset -1} {
        if {[lindex $row [expr {$middle - $offset}]] ne ""} continue
        set name [lindex $sequence $i]
        lset row [expr {$middle - $offset}] $name
        lset row [expr {$middle + $offset}] $name
        incr i
    }
    return $row
}

#--- Segments ----------------------------------------------------------------

# Resistor RES, {NAME FROM TO COUNT LENGTH ?key value ...?}, checked against the kit, as a dict. Key
# row names the length whose rows take the segments (default LENGTH); key shorted gives how many
# segments from FROM have both heads on FROM, strapped out as a metal option. Lengths are kept as keys
# rounded to 0.001 um.
proc waskel::res_resistor {what rules res} {
    if {[llength $res] < 5 || [llength $res] % 2 == 0} {
        error "$what: resistor '$res' needs five fields, NAME FROM TO COUNT LENGTH, then key value pairs (row, shorted)"
    }
    lassign $res name from to count length
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "$what: resistor name '$name' is not a plain name" }
    set row $length
    set shorted 0
    foreach {key value} [lrange $res 5 end] {
        switch -- $key {
            row     { set row $value }
            shorted { set shorted $value }
            default { error "$what: resistor $name: unknown key '$key' (known: row shorted)" }
        }
    }
    if {$from eq ""} { error "$what: resistor $name has no FROM net" }
    if {$to eq ""}   { error "$what: resistor $name has no TO net" }
    if {$from eq $to} { error "$what: resistor $name runs from $from to itself" }
    if {![string is integer -strict $count] || $count < 1} {
        error "$what: resistor $name: count '$count' is not a whole number of 1 or more"
    }
    if {![string is integer -strict $shorted] || $shorted < 0 || $shorted >= $count} {
        error "$what: resistor $name: shorted '$shorted' is not a whole number from 0 to [expr {$count - 1}]"
    }
    set lmin [dict get $rules device.res.lmin]
    if {![string is double -strict $length] || $length < $lmin - 1e-9} {
        error "$what: resistor $name: length '$length' um is under the kit's minimum $lmin um"
    }
    # Refuse an odd number of grid steps. The generator centres the strip, and Magic rounds its half-length.
    set step [expr {2 * [dict get $rules grid]}]
    if {abs($length / $step - round($length / $step)) > 1e-6} {
        error "$what: resistor $name: length $length um is no multiple of $step um, twice the kit's grid"
    }
    if {![string is double -strict $row]} { error "$what: resistor $name: row '$row' is not a length in um" }
    return [dict create name $name from $from to $to count $count length [format %.3f $length] \
        row [format %.3f $row] shorted $shorted]
}

# Bounding box, body and metal1 pads of generated cell DEF, relative to its bounding box's lower-left
# corner, um. Read once a cell.
proc waskel::res_geometry {rules def edit} {
    variable res_geometry
    if {[info exists res_geometry($def)]} { return $res_geometry($def) }
    load $def -silent
    select top cell
    set bbox [lmap v [box values] {format %.3f [magic::i2u $v]}]
    lassign $bbox bx0 by0 bx1 by1
    set body [waskel::paint_box [dict get $rules device.res.body] $bbox]
    set g [dict create]
    if {$body ne ""} {
        lassign $body - cy0 - cy1
        set upper [list $bx0 $cy1 $bx1 $by1]
        set lower [list $bx0 $by0 $bx1 $cy0]
        dict set g top_pad    [waskel::paint_box [dict get $rules layer.m1] $upper]
        dict set g bottom_pad [waskel::paint_box [dict get $rules layer.m1] $lower]
    }
    load $edit -silent
    if {$body eq ""} { error "waskel: generated cell $def has no [dict get $rules device.res.body] body" }
    dict for {part box} $g {
        if {$box eq ""} { error "waskel: generated cell $def has no [string map {_ " "} $part]" }
    }
    dict set g body $body
    dict set g bbox $bbox
    set g [dict map {key box} $g { waskel::shift $box [expr {-$bx0}] [expr {-$by0}] }]
    set res_geometry($def) $g
    return $g
}

#--- String ------------------------------------------------------------------

proc waskel::res_string {rules args} {
    set o [waskel::options waskel::res_string {-name required -width required -resistors required -rows {} \
        -dummies 1 -guard required -body required} $args]
    foreach key {name width resistors rows dummies guard body} { set $key [dict get $o -$key] }
    set what "waskel::res_string $name"

    # refusals
    set well [dict get $rules device.res.well]
    if {$guard eq "none"} {
        error "$what: -guard none is refused; a resistor string always has its guard ring"
    }
    if {$guard ne $well} {
        error "$what: a resistor string sits in a $well ring, not '$guard'"
    }
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "$what: -dummies $dummies is refused; every row ends in at least one dummy at each end"
    }
    set wmin [dict get $rules device.res.wmin]
    set wmax [dict get $rules device.res.wmax]
    if {![string is double -strict $width]} { error "$what: width '$width' is not a number" }
    if {$width < $wmin - 1e-9} { error "$what: width $width um is under the kit's minimum $wmin um" }
    if {$width > $wmax + 1e-9} { error "$what: width $width um is over the kit's maximum $wmax um" }
    if {$body eq ""} { error "$what: no body net" }
    if {![llength $resistors]} { error "$what: no resistors" }
    set gen [dict get $rules device.res.gencell]
    if {[info procs ::${gen}_draw] eq ""} {
        error "$what: device generator '$gen' is not loaded in Magic"
    }

    # resistors, and the rows they take, named by length
    set chains [dict create]
    set lengths [dict create]
    foreach res $resistors {
        set d [waskel::res_resistor $what $rules $res]
        if {[dict exists $chains [dict get $d name]]} { error "$what: resistor [dict get $d name] is given twice" }
        dict set chains [dict get $d name] $d
        dict lappend lengths [dict get $d row] [dict get $d name]
    }
    # A resistor that joins other rows needs rows of that length to join.
    dict for {res d} $chains {
        set row [dict get $d row]
        if {$row == [dict get $d length]} continue
        set own {}
        foreach other [dict get $lengths $row] {
            if {[dict get $chains $other length] == $row} { lappend own $other }
        }
        if {![llength $own]} { error "$what: resistor $res joins the rows of length $row um, which no resistor of that length takes" }
    }
    set order [lsort -real -decreasing [dict keys $lengths]]
    set longest [lindex $order 0]

    # rows a length: 1 for the longest, 2 for the others, unless -rows says otherwise
    if {[catch {llength $rows} n] || $n % 2} {
        error "$what: -rows needs LENGTH ROWS pairs, not '$rows'"
    }
    set counts [dict create]
    foreach length $order { dict set counts $length [expr {$length == $longest ? 1 : 2}] }
    set given {}
    foreach {length n} $rows {
        set key $length
        if {[string is double -strict $length]} { set key [format %.3f $length] }
        if {![dict exists $lengths $key]} {
            error "$what: -rows names length '$length' um, which no resistor has (lengths: [join $order " "])"
        }
        if {$key in $given} { error "$what: -rows names length $length um twice" }
        lappend given $key
        if {![string is integer -strict $n] || $n < 1} {
            error "$what: -rows gives length $length um '$n' rows, not a whole number of 1 or more"
        }
        dict set counts $key $n
    }
    dict for {length n} $counts {
        if {$length != $longest && $n % 2} {
            error "$what: length $length um has $n rows; a length other than the longest needs an even row count, half below the middle and half above"
        }
        foreach res [dict get $lengths $length] {
            if {[dict get $chains $res count] % $n} {
                error "$what: resistor $res's [dict get $chains $res count] segments do not split evenly over the $n rows of length $length um"
            }
        }
    }

    # outer nets, and inner nets that must not meet them
    set pins {}
    dict for {res d} $chains { lappend pins [dict get $d from] [dict get $d to] }
    set pins [waskel::unique [concat $pins $body]]
    dict for {res d} $chains {
        for {set k 1} {$k < [dict get $d count]} {incr k} {
            if {"${res}_n$k" in $pins} { error "$what: net ${res}_n$k is both resistor $res's inner net and an outer net" }
        }
    }

    # one centred pattern a length, shared by its rows
    set patterns [dict create]
    foreach length $order {
        set each [dict create]
        foreach res [dict get $lengths $length] {
            dict set each $res [expr {[dict get $chains $res count] / [dict get $counts $length]}]
        }
        if {[catch {waskel::res_pattern $each} found]} { error "$what: length $length um: $found" }
        dict set patterns $length $found
    }

    # Rows bottom first: the longest length in the middle, each other length half below and half
    # above it, shorter lengths farther out.
    set below {}
    set above {}
    foreach length [lrange $order 1 end] {
        set half [lrepeat [expr {[dict get $counts $length] / 2}] $length]
        set below [concat $half $below]
        set above [concat $above $half]
    }
    set row_lengths [concat $below [lrepeat [dict get $counts $longest] $longest] $above]

    # strips of each row: {name length bottom_net top_net}, dummies at both ends
    set strips {}
    set shown {}
    set taken [dict map {res d} $chains { string cat 0 }]
    set r 0
    foreach length $row_lengths {
        incr r
        set row {}
        for {set k $dummies} {$k >= 1} {incr k -1} { lappend row [list D${r}L$k $length $body $body] }
        foreach res [dict get $patterns $length] {
            set d [dict get $chains $res]
            dict incr taken $res
            set k [dict get $taken $res]
            set nets {}
            foreach j [list [expr {$k - 1}] $k] {
                if {$j <= [dict get $d shorted]} {
                    lappend nets [dict get $d from]
                } elseif {$j == [dict get $d count]} {
                    lappend nets [dict get $d to]
                } else {
                    lappend nets ${res}_n$j
                }
            }
            # Odd segments rise from their lower net and even ones fall, so links meet head to head.
            if {$k % 2 == 0} { set nets [lreverse $nets] }
            lappend row [list ${res}_$k [dict get $d length] {*}$nets]
        }
        for {set k 1} {$k <= $dummies} {incr k} { lappend row [list D${r}R$k $length $body $body] }
        lappend strips $row
        lappend shown [concat [lrepeat $dummies D] [dict get $patterns $length] [lrepeat $dummies D]]
    }

    set drawn [waskel::res_rows $rules -cell waskel_res_$name -width $width -rows $strips -body $body \
        -guard $guard -pins $pins]

    # centroid of each resistor's strips, and of them all
    set segments [dict create]
    set all {}
    dict for {res d} $chains {
        set points {}
        for {set k 1} {$k <= [dict get $d count]} {incr k} {
            set place [dict get $drawn strips ${res}_$k]
            dict set segments ${res}_$k $place
            lappend points [list [dict get $place x] [dict get $place y] [expr {$width * [dict get $place length]}]]
        }
        lappend all {*}$points
        dict set drawn centroid $res [waskel::mean_point $points]
    }
    dict set drawn centre [waskel::mean_point $all]
    dict set drawn segments $segments
    dict set drawn rows $shown
    dict unset drawn strips
    return $drawn
}

#--- Rows --------------------------------------------------------------------

# Draw cell CELL: ROWS of vertical strips of WIDTH (bottom row first; each strip {name length
# bottom_net top_net}), routed in channels above and below each row, in a guard ring of GUARD tied to
# net BODY. PINS are the nets brought out on metal2 to the left of the ring. Every row is centred on
# the widest, and the channels of rows that mirror each other in y are equally deep. A row is as tall
# as its tallest strip, and shorter strips are centred in it.
proc waskel::res_rows {rules args} {
    set o [waskel::options waskel::res_rows \
        {-cell required -width required -rows required -body required -guard required -pins required} $args]
    foreach key {cell width rows body guard pins} { set $key [dict get $o -$key] }
    set what "waskel::res_rows $cell"

    set pitch   [expr {[dict get $rules route.m2_w] + [dict get $rules m2.space]}]
    set lipitch [expr {[dict get $rules route.li_w] + [dict get $rules li.space]}]
    set column  [expr {[dict get $rules route.m1_w] + [dict get $rules m1.space]}]
    set strip   [dict get $rules device.res.pitch]
    set via     [dict get $rules via1.w]
    set cut     [dict get $rules mcon.w]
    set reach   [expr {[dict get $rules route.m2_w] / 2.0}]
    set lireach [expr {[dict get $rules route.li_w] / 2.0}]
    set li      [dict get $rules layer.li]
    set mcon    [dict get $rules layer.mcon]
    set m1      [dict get $rules layer.m1]
    set m2      [dict get $rules layer.m2]
    set via1    [dict get $rules layer.via1]
    set unit    [magic::i2u 1]

    # strips and their nets
    set strips [dict create]
    set terminals [dict create]
    set r 0
    foreach row $rows {
        foreach s $row {
            lassign $s name length bottom top
            if {[dict exists $strips $name]} { error "$what: strip $name is drawn twice" }
            dict set strips $name [dict create row $r length $length bottom $bottom top $top]
            dict lappend terminals $bottom $name
            dict lappend terminals $top $name
        }
        incr r
    }
    dict for {net names} $terminals {
        if {$net ni $pins && [llength $names] < 2} {
            error "$what: net $net reaches only strip [lindex $names 0] and is not a pin"
        }
    }

    waskel::new_cell $cell

    # strips drawn apart, each at a spot of its own, geometry read back
    set geometry [dict create]
    set spot 0
    dict for {name d} $strips {
        select clear
        set at [format %.3fum [incr spot -1]]
        box values 0 $at 0 $at
        magic::gencell [dict get $rules device.res.gencell] $name w $width l [dict get $d length] \
            {*}[dict get $rules device.res.options]
        dict set geometry $name [waskel::res_geometry $rules [instance list celldef $name] $cell]
    }

    # channels: each row has one below it and one above it
    set channels [dict create]
    set points [dict create]
    set r 0
    foreach row $rows {
        foreach side {bottom top} {
            dict set channels "$r $side" {}
            dict set points "$r $side" {}
        }
        incr r
    }
    set spread [dict create]
    dict for {name d} $strips {
        foreach side {bottom top} {
            set key "[dict get $d row] $side"
            set net [dict get $d $side]
            if {$net ni [dict get $channels $key]} {
                dict lappend channels $key $net
                dict lappend spread $net $key
            }
        }
    }
    lassign [waskel::column_nets $spread $body $pins] columns exits

    # x: columns from 0, each row centred on the widest
    set start [expr {[llength $columns] * $column + $column}]
    set widths [lmap row $rows {
        set first [dict get $geometry [lindex $row 0 0] bbox]
        expr {([llength $row] - 1) * $strip + [lindex $first 2] - [lindex $first 0]}
    }]
    set widest [tcl::mathfunc::max {*}$widths]
    set place [dict create]
    set right 0
    foreach row $rows w $widths {
        set x [expr {$start + round(($widest - $w) / 2.0 / $unit) * $unit}]
        foreach s $row {
            dict set place [lindex $s 0] x [format %.3f $x]
            set right [expr {max($right, $x + [lindex [dict get $geometry [lindex $s 0] bbox] 2])}]
            set x [expr {$x + $strip}]
        }
    }

    # terminals: {net x name} a channel, x at the pad's centre
    dict for {name d} $strips {
        lassign [dict get $geometry $name bottom_pad] px0 - px1 -
        set x [expr {[dict get $place $name x] + ($px0 + $px1) / 2.0}]
        foreach side {bottom top} {
            dict lappend points "[dict get $d row] $side" [list [dict get $d $side] $x $name]
        }
    }

    # tracks a channel: exits on metal2, one each, and links on li, shared where their spans allow
    set tracks [dict create]
    set depth [dict create]
    dict for {key nets} $channels {
        set spans [waskel::net_spans [dict get $points $key] $exits]
        set here [lmap net $exits { if {$net in $nets} { set net } else continue }]
        set index [dict create]
        set k 0
        foreach net $here {
            dict set index $net [list $m2 $k]
            incr k
        }
        set outer [expr {$k * $pitch}]
        set links [waskel::assign_tracks {} $spans [expr {2 * $lireach + [dict get $rules li.space]}]]
        dict for {net j} $links {
            dict set index $net [list $li $j]
            set outer [expr {max($outer, $pitch + $j * $lipitch)}]
        }
        dict set tracks $key $index
        dict set depth $key [expr {$outer + $pitch / 2.0}]
    }
    # Rows that mirror each other in y take channels of one depth, so that every centroid stays central.
    set last [expr {[llength $rows] - 1}]
    for {set r 0} {$r <= $last} {incr r} {
        foreach {side other} {bottom top top bottom} {
            set mirror "[expr {$last - $r}] $other"
            set d [expr {max([dict get $depth "$r $side"], [dict get $depth $mirror])}]
            dict set depth "$r $side" [expr {ceil($d / $unit - 1e-9) * $unit}]
        }
    }

    # heights: each row's tallest strip, and each strip's lift to centre it
    set heights {}
    set lift [dict create]
    foreach row $rows {
        set tallest [tcl::mathfunc::max {*}[lmap s $row { lindex [dict get $geometry [lindex $s 0] bbox] 3 }]]
        lappend heights $tallest
        foreach s $row {
            set h [lindex [dict get $geometry [lindex $s 0] bbox] 3]
            dict set lift [lindex $s 0] [expr {round(($tallest - $h) / 2.0 / $unit) * $unit}]
        }
    }

    # y: channels and rows stacked from 0
    set y 0.0
    set base [dict create]
    set track_y [dict create]
    set r 0
    foreach row $rows height $heights {
        set y [expr {$y + [dict get $depth "$r bottom"]}]
        dict set base $r [format %.3f $y]
        dict for {net t} [dict get $tracks "$r bottom"] {
            lassign $t layer k
            set offset [expr {$layer eq $m2 ? ($k + 1) * $pitch : $pitch + $k * $lipitch}]
            dict set track_y "$r bottom" $net [format %.3f [expr {$y - $offset}]]
        }
        set y [expr {$y + $height}]
        dict for {net t} [dict get $tracks "$r top"] {
            lassign $t layer k
            set offset [expr {$layer eq $m2 ? ($k + 1) * $pitch : $pitch + $k * $lipitch}]
            dict set track_y "$r top" $net [format %.3f [expr {$y + $offset}]]
        }
        set y [expr {$y + [dict get $depth "$r top"]}]
        incr r
    }
    set core [list 0 0 [format %.3f $right] [format %.3f $y]]

    # strips to their places
    dict for {name d} $strips {
        set at [list [dict get $place $name x] [expr {[dict get $base [dict get $d row]] + [dict get $lift $name]}]]
        waskel::onto_grid [concat $at $at] "strip $name"
        select clear
        select cell $name
        move to {*}[lmap v $at {format %.3fum $v}]
        select clear
    }

    # guard ring around the core, tied to the body
    set rw [expr {[dict get $rules licon.w] + 2 * [dict get $rules tap.enc_licon]}]
    set ringbox [waskel::grow $core [expr {[dict get $rules ring.gap] + $rw}]]
    waskel::ring $rules -kind $guard -box $ringbox
    lassign $ringbox rx0 ry0 rx1 ry1
    set ring_x [expr {$rx0 + $rw / 2.0}]
    set outside [expr {$rx0 - [dict get $rules route.pin_l]}]

    # drops from each pad to its track, on metal1, with a via1 to metal2 or a contact to li
    set h [expr {$via / 2.0}]
    set spans [dict create]
    dict for {key list} $points {
        lassign $key r side
        foreach p $list {
            lassign $p net x name
            set b [expr {[dict get $base $r] + [dict get $lift $name]}]
            lassign [dict get $geometry $name ${side}_pad] - py0 - py1
            set pad [expr {$b + ($py0 + $py1) / 2.0}]
            set ty [dict get $track_y $key $net]
            set end [expr {$side eq "top" ? $ty + $reach : $ty - $reach}]
            waskel::draw $m1 [waskel::snap [list [expr {$x - $h}] [expr {min($pad, $end)}] [expr {$x + $h}] [expr {max($pad, $end)}]]]
            if {[lindex [dict get $tracks $key $net] 0] eq $m2} {
                waskel::draw $via1 [waskel::snap [waskel::square $x $ty $via]]
            } else {
                waskel::draw $mcon [waskel::snap [waskel::square $x $ty $cut]]
            }
            dict lappend spans "$key $net" $x
        }
    }

    # links on li, then tracks on metal2, joined to the ring, a column or a pin
    set metal2_spans [dict create]
    dict for {key xs} $spans {
        lassign $key r side net
        if {[lindex [dict get $tracks "$r $side" $net] 0] ne $li} {
            dict set metal2_spans $key $xs
            continue
        }
        set ty [dict get $track_y "$r $side" $net]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        waskel::draw $li [waskel::snap [list [expr {$x0 - $lireach}] [expr {$ty - $lireach}] [expr {$x1 + $lireach}] [expr {$ty + $lireach}]]]
    }
    set pin_y [waskel::metal2_tracks $rules $metal2_spans $track_y $columns $body $ring_x $outside $pins]

    # pins on metal2, outside the ring
    set result_pins [waskel::metal2_pins $rules $pins $pin_y $outside $what]

    select top cell
    set bbox [lmap v [box values] {format %.3f [magic::i2u $v]}]
    save $cell

    # each strip's centre
    set placed [dict create]
    dict for {name d} $strips {
        lassign [dict get $geometry $name body] x0 y0 x1 y1
        set r [dict get $d row]
        set slot [lsearch -exact -index 0 [lindex $rows $r] $name]
        dict set placed $name [list row $r slot $slot \
            x [format %.3f [expr {[dict get $place $name x] + ($x0 + $x1) / 2.0}]] \
            y [format %.3f [expr {[dict get $base $r] + [dict get $lift $name] + ($y0 + $y1) / 2.0}]] length [dict get $d length]]
    }
    return [dict create cell $cell bbox $bbox ring [waskel::fmt $ringbox] pins $result_pins strips $placed]
}
