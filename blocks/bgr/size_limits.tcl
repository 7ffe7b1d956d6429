#-----------------------------------------------------------------------------
# size_limits.tcl  Limits a band-gap sizing record must meet
#-----------------------------------------------------------------------------

namespace eval size_limits {

    # figure in the record, bound, limit
    variable rows {
        supply_worst_ua          max  2.7
        tail_headroom_v          min  0.1
        tail_margin_tt_v         min  0
        tail_margin_ss_v         min  0
        tail_margin_ff_v         min  0
        tail_margin_sf_v         min  0
        output_headroom_v        min  0
        output_floor_v           min  0
        sigma_amplifier_pct      max  1.0
        sigma_mirror_pct         max  0.8
        sigma_resistor_pct       max  0.6
        sigma_tap_pct            max  0.5
        sigma_total_pct          max  2.0
        loop_margin_worst_deg    min  45
        startup_clamp_margin_v   min  0.05
    }
}

# The set lines of a record's text as a dict.
proc size_limits::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^set\s+(\S+)\s+(\S+)} $line -> name value]} { dict set found $name $value }
    }
    return $found
}

# One message for each figure past its limit; an error for a figure that is
# missing or no plain number, so that nothing unread passes.
proc size_limits::check {values} {
    variable rows
    set failures {}
    foreach {figure bound limit} $rows {
        if {![dict exists $values $figure]} { error "sizing record has no $figure" }
        set value [dict get $values $figure]
        if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $value]} {
            error "sizing record: $figure is '$value', not a number"
        }
        if {$bound eq "max" && $value > $limit} { lappend failures "$figure $value is over $limit" }
        if {$bound eq "min" && $value < $limit} { lappend failures "$figure $value is under $limit" }
    }
    return $failures
}

# The least value of a list of name and value pairs, as {name value}; the first
# of equal values is kept.
proc size_limits::least {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} { error "no name and value pairs to pick from: '$pairs'" }
    set pick {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} { error "$name is '$value', not a number" }
        if {![llength $pick] || $value < [lindex $pick 1]} { set pick [list $name $value] }
    }
    return $pick
}
