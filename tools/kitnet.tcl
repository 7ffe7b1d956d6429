#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# kitnet.tcl  Checks a kit netlist for generic devices and sizes
#-----------------------------------------------------------------------------

#--- Kit tables ---------------------------------------------------------------

# kit device -> terminal count
set devices(sky130) {
    sky130_fd_pr__nfet_01v8              4
    sky130_fd_pr__pfet_01v8              4
    sky130_fd_pr__pnp_05v5_W0p68L0p68    3
    sky130_fd_pr__res_xhigh_po_0p35      3
    sky130_fd_pr__res_xhigh_po_0p69      3
    sky130_fd_pr__res_xhigh_po_1p41      3
    sky130_fd_pr__res_xhigh_po_2p85      3
    sky130_fd_pr__res_xhigh_po_5p73      3
    sky130_fd_pr__cap_mim_m3_1           2
}
set devices(sg13g2) {
    sg13_lv_nmos                         4
    sg13_lv_pmos                         4
    npn13G2                              4
    rhigh                                3
    cap_cmim                             2
}

set generic_names   {nmos4 pmos4 qdiode rhigh cmim}
set count_params    {m mult nf ng nx}
set length_params   {w l}

# SKY130 lengths are in um (the models scale by 1e-6), SG13G2 lengths in
# metres. A SKY130 length under 0.01 or an SG13G2 length over 1 mm is taken
# for a value in the other unit.
set length_min_um(sky130)  0.01
set length_max_m(sg13g2)   1e-3

set decimal     {(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
set scale(f)    1e-15
set scale(p)    1e-12
set scale(n)    1e-9
set scale(u)    1e-6
set scale(m)    1e-3

#--- Helpers ------------------------------------------------------------------

proc fail {msg} {
    puts stderr "kitnet: $msg"
    exit 1
}

proc plural {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

proc problem {line_number msg} {
    lappend ::problems "$::file:$line_number: $msg"
}

# A length in the kit's form, or the reason it is not one.
proc length_fault {kit value} {
    global decimal scale
    if {$kit eq "sky130"} {
        if {![regexp "^$decimal\$" $value]} {
            return "is not a number in um"
        }
        if {$value < $::length_min_um(sky130)} {
            return "is under $::length_min_um(sky130) um (a length in metres?)"
        }
        return ""
    }
    if {![regexp -nocase "^($decimal)(\[fpnum\])?\$" $value -> number suffix]} {
        return "is not a number in metres"
    }
    set metres [expr {$suffix eq "" ? double($number) : $number * $scale([string tolower $suffix])}]
    if {$metres <= 0} {
        return "is not above zero"
    }
    if {$metres > $::length_max_m(sg13g2)} {
        return "is over $::length_max_m(sg13g2) m (a length in um without its unit?)"
    }
    return ""
}

proc other_fault {value} {
    global decimal
    if {![regexp -nocase "^\[-+\]?$decimal(?:meg|\[fpnumkgt\])?\$" $value]} {
        return "is not a number"
    }
    return ""
}

#--- Arguments ----------------------------------------------------------------

if {[llength $argv] != 2} { fail "usage: tclsh tools/kitnet.tcl FILE KIT" }
lassign $argv file kit
if {$kit ni [array names devices]} {
    fail "unknown kit '$kit' (known: [lsort [array names devices]])"
}
if {![file isfile $file] || ![file readable $file]} {
    fail "cannot read netlist '$file'"
}
set fh [open $file r]
set text [read $fh]
close $fh
if {[string trim $text] eq ""} {
    fail "netlist '$file' is empty"
}

#--- Statements ---------------------------------------------------------------

# continuation lines joined, comments and blank lines dropped
set statements {}
set number 0
foreach line [split $text \n] {
    incr number
    set trimmed [string trim $line]
    if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
    if {[string index $trimmed 0] eq "+"} {
        if {![llength $statements]} {
            lappend statements [list $number $trimmed]
            continue
        }
        lassign [lindex $statements end] first body
        lset statements end [list $first "$body [string range $trimmed 1 end]"]
        continue
    }
    lappend statements [list $number $trimmed]
}

# port count of each subcircuit in the file
set problems {}
set subckts [dict create]
foreach statement $statements {
    lassign $statement number body
    set words [regexp -all -inline {\S+} $body]
    if {[string tolower [lindex $words 0]] ne ".subckt"} continue
    set name [lindex $words 1]
    if {[string tolower $name] in $generic_names} {
        problem $number "subcircuit $name has a generic device name"
    }
    set ports 0
    foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0} break
        incr ports
    }
    dict set subckts $name $ports
}
if {![dict size $subckts]} {
    problem 0 "no .subckt"
}

#--- Devices ------------------------------------------------------------------

set device_count 0
set element_count 0
foreach statement $statements {
    lassign $statement number body
    set words [regexp -all -inline {\S+} $body]
    set first [lindex $words 0]
    set lead [string tolower [string index $first 0]]

    if {$lead eq "."} {
        if {[string tolower $first] ni {.subckt .ends .end .global}} {
            problem $number "control line $first does not belong in a kit netlist"
        }
        continue
    }
    if {$lead ne "x"} {
        problem $number "$first is not a subcircuit call (kit devices are X lines): $body"
        continue
    }
    incr element_count

    # nodes, then the model, then NAME=VALUE parameters
    set split [llength $words]
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] >= 0} { set split $i; break }
    }
    set model [lindex $words [expr {$split - 1}]]
    set nodes [expr {$split - 2}]
    if {$nodes < 1} {
        problem $number "$first: cannot read nodes and model: $body"
        continue
    }

    set kit_devices [dict create {*}$devices($kit)]
    if {[dict exists $kit_devices $model]} {
        incr device_count
        set terminals [dict get $kit_devices $model]
        if {$nodes != $terminals} {
            problem $number "$first: $model takes $terminals terminals, not $nodes"
        }
    } elseif {[dict exists $subckts $model]} {
        if {$nodes != [dict get $subckts $model]} {
            problem $number "$first: subcircuit $model has [dict get $subckts $model] ports, not $nodes"
        }
    } elseif {[string tolower $model] in $generic_names} {
        problem $number "$first: generic device $model left unmapped"
        continue
    } else {
        problem $number "$first: $model is not a $kit device"
        continue
    }

    foreach word [lrange $words $split end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
            problem $number "$first: cannot read parameter '$word'"
            continue
        }
        set key_lower [string tolower $key]
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
            problem $number "$first: $key=$value is a size name left unbound"
        } elseif {$key_lower in $count_params} {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                problem $number "$first: $key=$value is not a positive integer"
            }
        } elseif {$key_lower in $length_params} {
            set fault [length_fault $kit $value]
            if {$fault ne ""} {
                problem $number "$first: $key=$value $fault"
            }
        } else {
            set fault [other_fault $value]
            if {$fault ne ""} {
                problem $number "$first: $key=$value $fault"
            }
        }
    }
}
if {$element_count == 0} {
    problem 0 "no device"
}

#--- Verdict ------------------------------------------------------------------

if {[llength $problems]} {
    foreach line $problems { puts stderr "kitnet: $line" }
    puts stderr "kitnet: FAIL $file ([plural [llength $problems] problem])"
    exit 1
}
puts "kitnet: PASS $file ([plural $device_count device])"
