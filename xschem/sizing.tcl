#-----------------------------------------------------------------------------
# sizing.tcl  Binds generic symbol sizes from the sizing record
#-----------------------------------------------------------------------------

# The generic symbols call the procedures below from @tcleval() in their
# format lines, once for each size. An instance names its sizes
# (W=mirror_w_um), and the names are bound from the sizing record of the
# schematic being netlisted.

namespace eval waskel {
    variable records [dict create]
    variable xhigh_po_widths_um {0.35 0.69 1.41 2.85 5.73}
}

#--- Refusal ------------------------------------------------------------------

# Exit xschem on a batch run, so that no netlist file is written. A Tcl error
# raised here would only turn into a bare '?' in the netlist. In the GUI, warn
# and leave the symbolic text, which tools/kitnet.tcl and ngspice both refuse.
proc waskel::refuse {message symbolic} {
    puts stderr "waskel: $message"
    if {![info exists ::has_x]} {
        exit 1
    }
    catch {alert_ "waskel: $message"}
    return $symbolic
}

#--- Sizing record ------------------------------------------------------------

# FOLDER/netlist/BLOCK.KIT.sizing, where BLOCK is the name of FOLDER. A sizing
# script sets WASKEL_SIZING to a draft record, so that it can netlist and run the
# schematic before it writes the record itself.
proc waskel::record_file {} {
    if {[info exists ::env(WASKEL_SIZING)]} {
        return $::env(WASKEL_SIZING)
    }
    set folder [file dirname [file normalize [xschem get schname]]]
    return [file join $folder netlist [file tail $folder].$::waskel_kit.sizing]
}

# The record is data: it is read in a safe interpreter that has only `set`,
# and every value must be one plain number.
proc waskel::record {} {
    variable records
    set file [record_file]
    if {![file isfile $file] || ![file readable $file]} {
        error "no sizing record $file"
    }
    set mtime [file mtime $file]
    if {[dict exists $records $file] && [lindex [dict get $records $file] 0] == $mtime} {
        return [lindex [dict get $records $file] 1]
    }

    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        if {$command ne "set"} { $reader hide $command }
    }
    set preset [$reader invokehidden info vars]
    set fh [open $file r]
    set text [read $fh]
    close $fh
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "sizing record $file holds more than `set NAME VALUE` lines: $message"
    }
    set table [dict create]
    foreach name [$reader invokehidden info vars] {
        if {$name in $preset} continue
        if {[$reader invokehidden array exists $name]} {
            interp delete $reader
            error "sizing record $file: $name is an array, not a number"
        }
        set value [$reader eval [list set $name]]
        if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $value]} {
            interp delete $reader
            error "sizing record $file: $name is not a number: '$value'"
        }
        dict set table $name $value
    }
    interp delete $reader
    dict set records $file [list $mtime $table]
    return $table
}

# The value bound to an instance attribute, which must name a size.
proc waskel::lookup {inst attr} {
    set name [xschem getprop instance $inst $attr]
    if {$name eq ""} {
        error "instance $inst carries no $attr"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "instance $inst: $attr=$name is no size name (sizes are bound by name from the sizing record)"
    }
    set table [record]
    if {![dict exists $table $name]} {
        error "instance $inst: size $name ($attr) is missing from [record_file]"
    }
    return [dict get $table $name]
}

proc waskel::positive {inst attr} {
    set value [lookup $inst $attr]
    if {$value <= 0} {
        error "instance $inst: $attr=[xschem getprop instance $inst $attr] is $value, not above zero"
    }
    return $value
}

#--- Format procedures --------------------------------------------------------

proc waskel::um {inst attr} {
    if {[catch {positive $inst $attr} value]} {
        return [refuse $value [xschem getprop instance $inst $attr]]
    }
    return $value
}

# Keep the record's digits and let the u suffix carry the scale.
proc waskel::metres {inst attr} {
    if {[catch {positive $inst $attr} value]} {
        return [refuse $value [xschem getprop instance $inst $attr]]
    }
    if {[regexp {^\d+(?:\.\d+)?$} $value]} {
        return ${value}u
    }
    return [format %.6g [expr {$value * 1e-6}]]
}

# A literal positive integer stands as it is, and a name is bound.
proc waskel::count {inst attr} {
    set raw [xschem getprop instance $inst $attr]
    if {[regexp {^[1-9][0-9]*$} $raw]} {
        return $raw
    }
    if {[regexp {^[0-9]+$} $raw]} {
        return [refuse "instance $inst: $attr=$raw is not a positive integer" $raw]
    }
    if {[catch {lookup $inst $attr} value]} {
        return [refuse $value $raw]
    }
    if {![regexp {^[1-9][0-9]*$} $value]} {
        return [refuse "instance $inst: $attr=$raw is $value, not a positive integer" $raw]
    }
    return $value
}

# SKY130 makes the high-ohmic poly in five widths, one model each.
proc waskel::xhigh_po {inst attr} {
    variable xhigh_po_widths_um
    if {[catch {positive $inst $attr} value]} {
        return [refuse $value [xschem getprop instance $inst $attr]]
    }
    foreach width_um $xhigh_po_widths_um {
        if {abs($value - $width_um) < 1e-9} {
            return sky130_fd_pr__res_xhigh_po_[string map {. p} $width_um]
        }
    }
    return [refuse "instance $inst: rhigh width $value um has no sky130 model\
        (widths: $xhigh_po_widths_um um)" [xschem getprop instance $inst $attr]]
}
