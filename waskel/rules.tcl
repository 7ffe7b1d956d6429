#-----------------------------------------------------------------------------
# rules.tcl  Loading and validating a kit's rule table
#-----------------------------------------------------------------------------

namespace eval waskel::rules {
    namespace export load
    namespace ensemble create

    variable kits {sky130 sg13g2}

    # key kind: word (a name), num (a positive number), box (four numbers), xy (two numbers),
    # options (name value pairs)
    variable required {
        kit word  magic.tech word  grid num
        layer.tap.psub word  layer.tapc.psub word  layer.tap.nwell word  layer.tapc.nwell word
        layer.nwell word  layer.li word  layer.mcon word  layer.m1 word
        layer.via1 word  layer.m2 word  layer.via2 word  layer.m3 word
        licon.w num  licon.space num  tap.enc_licon num  tap.space num
        li.w num  li.space num  mcon.w num  mcon.space num
        m1.w num  m1.space num  via1.w num  m2.w num  m2.space num
        via2.w num  m3.w num  m3.space num  nwell.enc_tap num
        ring.gap num  route.m1_w num  route.m2_w num  route.li_w num
        device.pnp.gencell word  device.pnp.model word  device.pnp.pitch num
        device.pnp.diff box  device.pnp.emitter xy  device.pnp.bridge box
        diff.space num  m3.area num  route.m3_w num  route.pin_l num  route.cell_gap num
        device.mos.options options
        device.pmos.gencell word  device.pmos.model word  device.pmos.wmin num  device.pmos.lmin num
        device.pmos.channel word  device.pmos.diff word  device.pmos.sdc word  device.pmos.gatec word
        device.nmos.gencell word  device.nmos.model word  device.nmos.wmin num  device.nmos.lmin num
        device.nmos.channel word  device.nmos.diff word  device.nmos.sdc word  device.nmos.gatec word
        device.res.gencell word  device.res.model word  device.res.options options
        device.res.wmin num  device.res.wmax num  device.res.lmin num  device.res.pitch num
        device.res.well word  device.res.body word
    }
}

proc waskel::rules::load {file} {
    variable kits
    variable required
    if {![file isfile $file] || ![file readable $file]} {
        error "rules: cannot read rule table '$file'"
    }
    set table [waskel::rules::read_table $file rules]

    foreach {key kind} $required {
        if {![dict exists $table $key]} {
            error "rules $file: missing key '$key'"
        }
        set value [dict get $table $key]
        switch -- $kind {
            word {
                if {[llength $value] != 1 || $value eq ""} {
                    error "rules $file: key '$key' must be one name, not '$value'"
                }
            }
            num  { waskel::rules::check_numbers $file $key $value 1 }
            xy   { waskel::rules::check_numbers $file $key $value 2 }
            box  { waskel::rules::check_numbers $file $key $value 4 }
            options {
                if {[catch {llength $value} n] || $n == 0 || $n % 2} {
                    error "rules $file: key '$key' must hold name value pairs, not '$value'"
                }
            }
        }
    }
    set kit [dict get $table kit]
    if {$kit ni $kits} {
        error "rules $file: key 'kit' names unknown kit '$kit' (known: $kits)"
    }
    return $table
}

# A file of `set KEY VALUE` lines as a dict, read as data in a safe interpreter that only has
# `set`; WHAT names the file in messages. Rule tables and sizing records are both read this way.
proc waskel::rules::read_table {file what} {
    if {![file isfile $file] || ![file readable $file]} {
        error "$what: cannot read '$file'"
    }
    # The table is data: read it in a safe interpreter that only has `set`.
    set reader [interp create -safe]
    foreach cmd [$reader eval {info commands}] {
        if {$cmd ne "set"} { $reader hide $cmd }
    }
    set preset [$reader invokehidden info vars]
    set fh [open $file r]
    set text [read $fh]
    close $fh
    if {[catch {$reader eval $text} msg]} {
        interp delete $reader
        error "$what $file: not a table of `set KEY VALUE` lines: $msg"
    }
    set table [dict create]
    foreach key [$reader invokehidden info vars] {
        if {$key in $preset} continue
        if {[$reader invokehidden array exists $key]} {
            interp delete $reader
            error "$what $file: key '$key' is an array; the table is `set KEY VALUE` lines"
        }
        dict set table $key [$reader eval [list set $key]]
    }
    interp delete $reader
    return $table
}

# Numbers in um: `count` of them, each a plain number; a single size must be above zero.
proc waskel::rules::check_numbers {file key value count} {
    if {[catch {llength $value} n] || $n != $count} {
        error "rules $file: key '$key' must hold $count number(s), not '$value'"
    }
    foreach v $value {
        # A plain decimal number: nan and inf, which Tcl also reads as doubles, are refused.
        if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $v]} {
            error "rules $file: key '$key' is not numeric: '$value'"
        }
    }
    if {$count == 1 && $value <= 0} {
        error "rules $file: key '$key' must be above zero, not '$value'"
    }
}
