#-----------------------------------------------------------------------------
# models.tcl  Model library sections of a kit, by corner
#-----------------------------------------------------------------------------

# Define proc fail before calling these procs. They call the caller's own fail, so that each
# tool ends a missing library on its own failure line.

#--- Model sets --------------------------------------------------------------

# Each set is a library file and the text that selects typical passives in its sections.
# The kits pair passive corners with typical transistors only, so the passives are swapped in here.
set model_sets {
    sky130 {
        combined {
            file     sky130A/libs.tech/combined/sky130.lib.spice
            passives {res_nom res_@res cap_nom cap_@cap res_typical__cap_typical res_@res__cap_@cap}
        }
        ngspice {
            file     sky130A/libs.tech/ngspice/sky130.lib.spice
            passives {res_typical__cap_typical res_@res__cap_@cap}
        }
    }
}

#--- Sections ----------------------------------------------------------------

# The cards of one section of a model library, with whole paths and nested sections written out.
proc section {path name} {
    set fh [open $path]; set text [read $fh]; close $fh
    if {![regexp -line -indices "^\\.lib\[ \t\]+$name\[ \t\]*\$" $text start]} {
        fail "[file tail $path] has no section $name"
    }
    set body [string range $text [lindex $start 1]+1 end]
    if {![regexp -line -indices {^\.endl} $body stop]} { fail "[file tail $path]: section $name has no .endl" }
    set cards {}
    foreach line [split [string range $body 0 [lindex $stop 0]-1] \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {[regexp -nocase {^\.lib\s} $line]} {
            lappend cards {*}[section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[regexp -nocase {^\.include\s} $line]} {
            lappend cards ".include \"[file normalize [file join [file dirname $path] [lindex $words 1]]]\""
        } elseif {[string index $line 0] eq "."} {
            lappend cards $line
        }
    }
    return $cards
}

proc models {kit set corner passives seed} {
    global model_sets env
    if {$set eq "none"} { return {} }
    set known [expr {[dict exists $model_sets $kit] ? [dict keys [dict get $model_sets $kit]] : {}}]
    if {$set ni $known} { fail "no model set '$set' for kit $kit (known: none $known)" }
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set path [file join $env(PDK_ROOT) [dict get $model_sets $kit $set file]]
    if {![file readable $path]} { fail "cannot read the model library $path" }
    set name [expr {$seed eq "" ? $corner : "${corner}_mm"}]
    set text [join [section $path $name] \n]
    if {$passives ne "typical"} {
        set map [string map [list @res $passives @cap $passives] [dict get $model_sets $kit $set passives]]
        set swapped [string map $map $text]
        if {$swapped eq $text} { fail "section $name of the $set models names no passive corner to replace" }
        set text $swapped
    }
    return [split $text \n]
}
