#-----------------------------------------------------------------------------
# rows.tcl  Rows of MOS devices, routed, inside a guard ring
#-----------------------------------------------------------------------------

namespace eval waskel {
    variable geometry
    array set geometry {}
}

#--- Generated devices -------------------------------------------------------

# Bounding box, um, of LAYER's paint inside AREA of the edit cell; empty when there is none.
proc waskel::paint_box {layer area} {
    box values {*}[lmap v $area {format %.3fum $v}]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} { return {} }
    lassign $found x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} { return {} }
    return [lmap v $found {format %.3f [magic::i2u $v]}]
}

# Where the generator put the channel, the diffusion, the two source/drain contacts and the gate
# contact of cell DEF, each relative to the channel's lower-left corner, um. Read once a cell.
proc waskel::device_geometry {rules type def edit} {
    variable geometry
    if {[info exists geometry($def)]} { return $geometry($def) }
    load $def -silent
    select top cell
    set bbox [lmap v [box values] {format %.3f [magic::i2u $v]}]
    set channel [waskel::paint_box [dict get $rules device.$type.channel] $bbox]
    if {$channel eq ""} {
        load $edit -silent
        error "waskel: generated cell $def has no [dict get $rules device.$type.channel] channel"
    }
    lassign $channel cx0 cy0 cx1 cy1
    lassign $bbox bx0 by0 bx1 by1
    set diff [waskel::paint_box [dict get $rules device.$type.diff],[dict get $rules device.$type.sdc] $bbox]
    set left  [waskel::paint_box [dict get $rules device.$type.sdc] [list $bx0 $cy0 $cx0 $cy1]]
    set right [waskel::paint_box [dict get $rules device.$type.sdc] [list $cx1 $cy0 $bx1 $cy1]]
    set gate  [waskel::paint_box [dict get $rules device.$type.gatec] [list $cx0 $cy1 $cx1 $by1]]
    load $edit -silent
    foreach {part box} [list diffusion $diff "left contact" $left "right contact" $right "top gate contact" $gate] {
        if {$box eq ""} { error "waskel: generated cell $def has no $part" }
    }
    set g [dict create bbox $bbox]
    foreach {key box} [list channel $channel diff $diff left $left right $right gate $gate] {
        dict set g $key [waskel::shift $box [expr {-$cx0}] [expr {-$cy0}]]
    }
    dict set g bbox [waskel::shift $bbox [expr {-$cx0}] [expr {-$cy0}]]
    set geometry($def) $g
    return $g
}

# Draw device NAME of TYPE (W x L um) with the kit's generator into the edit cell EDIT at a spot of its
# own, um; returns its geometry.
proc waskel::generate_mos {rules type name w l spot edit} {
    # Magic refuses a second use of one cell at the same place, and the generator edits the selected
    # instance, if any, instead of placing a new one: each device starts at its own spot, none selected.
    select clear
    box values {*}[lmap v [concat $spot $spot] {format %.3fum $v}]
    magic::gencell [dict get $rules device.$type.gencell] $name w $w l $l {*}[dict get $rules device.mos.options]
    set def [instance list celldef $name]
    return [waskel::device_geometry $rules $type $def $edit]
}

# Move device NAME so that its channel's lower-left corner lands on X Y, um.
proc waskel::move_mos {name geometry x y} {
    lassign [dict get $geometry bbox] bx0 by0
    set at [list [expr {$x + $bx0}] [expr {$y + $by0}]]
    waskel::onto_grid [concat $at $at] "device $name"
    select clear
    select cell $name
    move to {*}[lmap v $at {format %.3fum $v}]
    select clear
}

#--- Tracks ------------------------------------------------------------------

# Tracks of one channel: nets that leave it (EXITS) get one each, in order; the others share tracks
# where their spans (net -> {x0 x1}) stay a SPACE apart. Returns net -> track index.
proc waskel::assign_tracks {exits spans space} {
    set index [dict create]
    set track 0
    foreach net $exits {
        dict set index $net $track
        incr track
    }
    set local {}
    dict for {net span} $spans {
        if {$net ni $exits} { lappend local [list $net {*}$span] }
    }
    set ends {}
    foreach item [lsort -real -index 1 [lsort -index 0 $local]] {
        lassign $item net x0 x1
        set placed 0
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + $space <= $x0} {
                dict set index $net [expr {$track + $k}]
                lset ends $k $x1
                set placed 1
                break
            }
        }
        if {!$placed} {
            dict set index $net [expr {$track + [llength $ends]}]
            lappend ends $x1
        }
    }
    return $index
}

#--- Matched groups ----------------------------------------------------------

# Refusals shared by the matched primitives: a TYPE the table cannot draw, no ring or a ring of the
# wrong well, and fewer than one dummy at each row end. NOUN names the primitive in the messages.
proc waskel::matched_refusals {what rules noun type guard dummies} {
    if {$type ni {pmos nmos} || ![dict exists $rules device.$type.gencell]} {
        error "$what: cannot draw type '$type'; the rule table has generators for pmos and nmos"
    }
    if {$guard eq "none"} {
        error "$what: -guard none is refused; a $noun always has its guard ring"
    }
    set well [expr {$type eq "pmos" ? "nwell" : "psub"}]
    if {$guard ne $well} {
        error "$what: a $type $noun sits in a $well ring, not '$guard'"
    }
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "$what: -dummies $dummies is refused; every row ends in at least one dummy at each end"
    }
}

#--- Channel routing ---------------------------------------------------------

# Nets that reach two or more channels (SPREAD: net -> channel keys) run through a metal1 column at
# the left, and the body uses the ring. Returns {columns exits}: those nets, and every net that leaves
# its channel on metal2, the columns and the PINS.
proc waskel::column_nets {spread body pins} {
    set columns {}
    dict for {net keys} $spread {
        if {[llength $keys] > 1 && $net ne $body} { lappend columns $net }
    }
    return [list $columns [lsort -unique [concat $columns $pins]]]
}

# Span {x0 x1} of each net over POINTS ({net x ...} each), the nets of SKIP left out.
proc waskel::net_spans {points {skip {}}} {
    set spans [dict create]
    foreach p $points {
        lassign $p net x
        if {$net in $skip} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

# Metal2 tracks of SPANS ("row side net" -> x of each drop), each at its y in TRACK_Y ("row side" ->
# net -> y). A body track runs on to the ring at RING_X, a track of a net of COLUMNS to its metal1
# column at the left, and the first track of each net of PINS out to OUTSIDE. The columns are drawn
# too. Returns the y of each pin's track: net -> y.
proc waskel::metal2_tracks {rules spans track_y columns body ring_x outside pins} {
    set column [expr {[dict get $rules route.m1_w] + [dict get $rules m1.space]}]
    set reach  [expr {[dict get $rules route.m2_w] / 2.0}]
    set via    [dict get $rules via1.w]
    set m1     [dict get $rules layer.m1]
    set m2     [dict get $rules layer.m2]
    set via1   [dict get $rules layer.via1]

    # columns at the left; a column's net reaches it on every one of its tracks
    set column_x [dict create]
    set i 0
    foreach net $columns {
        dict set column_x $net [format %.3f [expr {$i * $column + $column / 2.0}]]
        incr i
    }
    set pin_y [dict create]
    foreach key [dict keys $spans] {
        lassign $key r side net
        set xs [dict get $spans $key]
        set ty [dict get $track_y "$r $side" $net]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {$net eq $body} {
            set x0 $ring_x
            waskel::draw $via1 [waskel::snap [waskel::square $ring_x $ty $via]]
        } elseif {[dict exists $column_x $net]} {
            set x0 [dict get $column_x $net]
            waskel::draw $via1 [waskel::snap [waskel::square $x0 $ty $via]]
        }
        if {$net in $pins && ![dict exists $pin_y $net]} {
            dict set pin_y $net $ty
            set x0 $outside
        }
        waskel::draw $m2 [waskel::snap [list [expr {$x0 - $reach}] [expr {$ty - $reach}] [expr {$x1 + $reach}] [expr {$ty + $reach}]]]
    }
    dict for {net x} $column_x {
        set ys [lmap key [dict keys $spans "* $net"] { dict get $track_y [lrange $key 0 1] $net }]
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        set half [expr {[dict get $rules route.m1_w] / 2.0}]
        waskel::draw $m1 [waskel::snap [list [expr {$x - $half}] [expr {$y0 - $reach}] [expr {$x + $half}] [expr {$y1 + $reach}]]]
    }
    return $pin_y
}

# Pins on metal2 at OUTSIDE, one a net of PINS at its y in PIN_Y; returns net -> {layer box}.
proc waskel::metal2_pins {rules pins pin_y outside what} {
    set reach [expr {[dict get $rules route.m2_w] / 2.0}]
    set m2    [dict get $rules layer.m2]
    set result [dict create]
    foreach net $pins {
        if {![dict exists $pin_y $net]} { error "$what: pin $net reaches no track" }
        set ty [dict get $pin_y $net]
        set box [waskel::snap [list [expr {$outside - $reach}] [expr {$ty - $reach}] [expr {$outside + $reach}] [expr {$ty + $reach}]]]
        waskel::pin $m2 $box $net
        dict set result $net [list $m2 [waskel::fmt $box]]
    }
    return $result
}

#--- Rows --------------------------------------------------------------------

# Draw cell CELL: ROWS of TYPE devices (bottom row first; each device {name w l gate source drain}),
# routed on metal1 and metal2, in a guard ring of GUARD tied to net BODY. PINS are the nets brought out
# on metal2 to the left of the ring. CENTRE, when given, holds a count a row: the first that many
# devices of each row are centred on those of the widest such part. Returns a dict of what it drew.
proc waskel::device_rows {rules args} {
    set o [waskel::options waskel::device_rows \
        {-cell required -type required -rows required -body required -guard required -pins required -centre {}} $args]
    foreach key {cell type rows body guard pins centre} { set $key [dict get $o -$key] }
    set what "waskel::device_rows $cell"
    if {![dict exists $rules device.$type.gencell]} {
        error "$what: the rule table has no device generator for type '$type' (key device.$type.gencell)"
    }
    set well [expr {$type eq "pmos" ? "nwell" : "psub"}]
    if {$guard ne $well} {
        error "$what: a $type row sits in a $well ring, not '$guard'"
    }
    set gen [dict get $rules device.$type.gencell]
    if {[info procs ::${gen}_draw] eq ""} {
        error "$what: device generator '$gen' is not loaded in Magic"
    }
    if {![llength $rows]} { error "$what: no rows" }
    if {$body ni $pins} { error "$what: the body net $body must be a pin" }
    if {[llength $centre] && [llength $centre] != [llength $rows]} {
        error "$what: -centre needs one count a row, [llength $rows] in all, not '$centre'"
    }
    if {[llength $centre]} {
        foreach n $centre row $rows {
            if {![string is integer -strict $n] || $n < 1 || $n > [llength $row]} {
                error "$what: -centre count '$n' is not a count of devices of its row"
            }
        }
    }

    # devices and their nets
    set devices [dict create]
    set terminals [dict create]
    set r 0
    foreach row $rows {
        if {![llength $row]} { error "$what: row [expr {$r + 1}] is empty" }
        foreach device $row {
            if {[llength $device] != 6} {
                error "$what: device '$device' needs six fields: name w l gate source drain"
            }
            lassign $device name w l gate source drain
            if {[dict exists $devices $name]} { error "$what: device $name is drawn twice" }
            foreach {size least} [list $w [dict get $rules device.$type.wmin] $l [dict get $rules device.$type.lmin]] {
                if {![string is double -strict $size] || $size < $least - 1e-9} {
                    error "$what: device $name size '$size' is under the kit's minimum $least um"
                }
            }
            waskel::onto_grid [list $w $l $w $l] "device $name size"
            dict set devices $name [dict create row $r w $w l $l gate $gate source $source drain $drain]
            foreach net [list $gate $source $drain] { dict lappend terminals $net $name }
        }
        incr r
    }
    dict for {net names} $terminals {
        if {$net ni $pins && [llength $names] < 2} {
            error "$what: net $net reaches only device [lindex $names 0] and is not a pin"
        }
    }
    foreach net $pins {
        if {$net ne $body && ![dict exists $terminals $net]} { error "$what: pin $net reaches no device" }
    }

    set pitch   [expr {[dict get $rules route.m2_w] + [dict get $rules m2.space]}]
    set column  [expr {[dict get $rules route.m1_w] + [dict get $rules m1.space]}]
    set via     [dict get $rules via1.w]
    set reach   [expr {[dict get $rules route.m2_w] / 2.0}]
    set m1      [dict get $rules layer.m1]
    set m2      [dict get $rules layer.m2]
    set via1    [dict get $rules layer.via1]
    set dspace  [dict get $rules diff.space]

    waskel::new_cell $cell

    # devices drawn apart, each at a spot of its own, geometry read back
    set geometry [dict create]
    set spot 0
    dict for {name d} $devices {
        dict set geometry $name [waskel::generate_mos $rules $type $name [dict get $d w] [dict get $d l] [list 0 [incr spot -1]] $cell]
    }

    # channels: each row has one below it for sources and drains and one above it for gates
    set channels {}
    set r 0
    foreach row $rows {
        foreach side {sd gate} {
            set nets {}
            foreach device $row {
                set name [lindex $device 0]
                set list [expr {$side eq "gate" ? [list [dict get $devices $name gate]] \
                    : [list [dict get $devices $name source] [dict get $devices $name drain]]}]
                foreach net $list { if {$net ni $nets} { lappend nets $net } }
            }
            dict set channels "$r $side" $nets
        }
        incr r
    }
    set spread [dict create]
    dict for {key nets} $channels {
        foreach net $nets { dict lappend spread $net $key }
    }
    lassign [waskel::column_nets $spread $body $pins] columns exits

    # x: columns from 0, each row from the same left edge plus its indent
    set start [expr {[llength $columns] * $column + $column}]
    set indents [lrepeat [llength $rows] 0.0]
    if {[llength $centre]} {
        set widths {}
        foreach row $rows n $centre {
            set width [expr {($n - 1) * $dspace}]
            foreach device [lrange $row 0 [expr {$n - 1}]] {
                lassign [dict get $geometry [lindex $device 0] diff] dx0 - dx1 -
                set width [expr {$width + $dx1 - $dx0}]
            }
            lappend widths $width
        }
        set widest [tcl::mathfunc::max {*}$widths]
        set unit [magic::i2u 1]
        set indents [lmap width $widths { expr {round(($widest - $width) / 2.0 / $unit) * $unit} }]
    }
    set place [dict create]
    set right 0
    foreach row $rows indent $indents {
        set x [expr {$start + $indent}]
        foreach device $row {
            set name [lindex $device 0]
            set g [dict get $geometry $name]
            lassign [dict get $g diff] dx0 - dx1 -
            set cx [expr {$x - $dx0}]
            dict set place $name x [format %.3f $cx]
            set x [expr {$cx + $dx1 + $dspace}]
            set right [expr {max($right, $cx + $dx1)}]
        }
    }

    # terminals: net -> list of {x y kind} per channel, y relative to the channel's row
    set points [dict create]
    foreach row $rows {
        foreach device $row {
            set name [lindex $device 0]
            set g [dict get $geometry $name]
            set d [dict get $devices $name]
            set r [dict get $d row]
            set cx [dict get $place $name x]
            foreach {side net key} [list sd [dict get $d source] left sd [dict get $d drain] right gate [dict get $d gate] gate] {
                lassign [dict get $g $key] x0 y0 x1 y1
                dict lappend points "$r $side" [list $net [expr {$cx + ($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $x0 $x1 $name]
            }
        }
    }

    # tracks per channel
    set tracks [dict create]
    dict for {key nets} $channels {
        set spans [waskel::net_spans [dict get $points $key]]
        set here [lmap net $exits { if {$net in $nets} { set net } else continue }]
        dict set tracks $key [waskel::assign_tracks $here $spans [expr {2 * $reach + [dict get $rules m2.space]}]]
    }

    # y: channels and rows stacked from 0
    set y 0.0
    set base [dict create]
    set track_y [dict create]
    set rw [expr {[dict get $rules licon.w] + 2 * [dict get $rules tap.enc_licon]}]
    set straps {}
    set r 0
    foreach row $rows {
        # A tap strap between two rows keeps every device within the latch-up distance of a tap.
        if {$r > 0} {
            lappend straps [format %.3f $y]
            set y [expr {$y + $rw + $pitch}]
        }
        set n [expr {[llength [lsort -unique [dict values [dict get $tracks "$r sd"]]]]}]
        dict for {net k} [dict get $tracks "$r sd"] {
            dict set track_y "$r sd" $net [format %.3f [expr {$y + ($n - $k) * $pitch}]]
        }
        set y [expr {$y + ($n + 1) * $pitch}]
        dict set base $r [format %.3f $y]
        set top 0
        foreach device $row {
            lassign [dict get $geometry [lindex $device 0] gate] - - - gy1
            set top [expr {max($top, $gy1)}]
        }
        set y [expr {$y + $top}]
        set n [expr {[llength [lsort -unique [dict values [dict get $tracks "$r gate"]]]]}]
        dict for {net k} [dict get $tracks "$r gate"] {
            dict set track_y "$r gate" $net [format %.3f [expr {$y + ($k + 1) * $pitch}]]
        }
        set y [expr {$y + ($n + 1) * $pitch}]
        incr r
    }
    set core [list 0 0 [format %.3f $right] [format %.3f $y]]

    # devices to their places
    dict for {name d} $devices {
        waskel::move_mos $name [dict get $geometry $name] [dict get $place $name x] [dict get $base [dict get $d row]]
    }

    # guard ring around the core, tied to the body
    set gap  [dict get $rules ring.gap]
    set ringbox [waskel::grow $core [expr {$gap + $rw}]]
    set ring [waskel::ring $rules -kind $guard -box $ringbox]
    lassign $ringbox rx0 ry0 rx1 ry1

    # straps of tap, contacts and li across the ring, joined to its sides on li (metal1 columns cross them)
    set enc [dict get $rules tap.enc_licon]
    foreach sy $straps {
        set strap [list [expr {$rx0 + $rw}] $sy [expr {$rx1 - $rw}] [expr {$sy + $rw}]]
        waskel::draw [dict get $rules layer.tap.$guard] $strap
        waskel::draw [dict get $rules layer.li] $strap
        waskel::draw [dict get $rules layer.tapc.$guard] [list [expr {$rx0 + $rw + $enc}] [expr {$sy + $enc}] \
            [expr {$rx1 - $rw - $enc}] [expr {$sy + $rw - $enc}]]
    }
    set ring_x [expr {$rx0 + $rw / 2.0}]
    set outside [expr {$rx0 - [dict get $rules route.pin_l]}]

    # drops from each terminal to its track, and the tracks
    set h [expr {$via / 2.0}]
    set spans [dict create]
    dict for {key list} $points {
        lassign $key r side
        set b [dict get $base $r]
        foreach p $list {
            lassign $p net x yc x0 x1 name
            set ty [dict get $track_y $key $net]
            set yc [expr {$b + $yc}]
            if {$side eq "sd"} {
                waskel::draw $m1 [waskel::snap [list [expr {$x - $h}] [expr {$ty - $reach}] [expr {$x + $h}] $yc]]
            } else {
                set half [expr {min([dict get $rules route.m1_w], $x1 - $x0) / 2.0}]
                waskel::draw $m1 [waskel::snap [list [expr {$x - $half}] $yc [expr {$x + $half}] [expr {$ty + $reach}]]]
            }
            waskel::draw $via1 [waskel::snap [waskel::square $x $ty $via]]
            dict lappend spans "$key $net" $x
        }
    }

    set pin_y [waskel::metal2_tracks $rules $spans $track_y $columns $body $ring_x $outside $pins]

    # The body reaches no device when a row has no dummy: it then leaves from the ring's middle.
    if {![dict exists $pin_y $body]} {
        set ty [format %.3f [expr {($ry0 + $ry1) / 2.0}]]
        waskel::draw $via1 [waskel::snap [waskel::square $ring_x $ty $via]]
        waskel::draw $m2 [waskel::snap [list [expr {$outside - $reach}] [expr {$ty - $reach}] [expr {$ring_x + $reach}] [expr {$ty + $reach}]]]
        dict set pin_y $body $ty
    }

    # pins on metal2, outside the ring
    set result_pins [waskel::metal2_pins $rules $pins $pin_y $outside $what]

    select top cell
    set bbox [lmap v [box values] {format %.3f [magic::i2u $v]}]
    save $cell
    set placed [dict create]
    dict for {name d} $devices {
        dict set placed $name [list row [dict get $d row] x [dict get $place $name x] y [dict get $base [dict get $d row]] \
            w [dict get $d w] l [dict get $d l]]
    }
    return [dict create cell $cell bbox $bbox ring [waskel::fmt $ringbox] pins $result_pins \
        devices $placed rows [lmap row $rows { lmap device $row { lindex $device 0 } }]]
}
