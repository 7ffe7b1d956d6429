#-----------------------------------------------------------------------------
# datasheet_agree.test  CACE, tclsh and signoff at tt_27
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set tmp [file join $root build test datasheet_agree]
file delete -force $tmp
file mkdir $tmp

# Figures compared, and how far apart two paths may lie: a share, or degrees for the margin.
set figures {supply.idd_ua 0.005 supply.vref 0.005 tempco.tc_ppm 0.005 loop.pm_deg 1deg}
set benches {supply tempco loop}

# cace from the project's venv, as make datasheet finds it
set env(PATH) [file join $root build venv bin]:$env(PATH)

#--- Runs ----------------------------------------------------------------------

# Each path's figures at a point by BENCH.NAME, or the reason it has none.
proc path_figures {path point benches} {
    set work [file join $::tmp ${path}_$point]
    if {[catch {exec tclsh tools/datasheet.tcl -path $path -benches $benches -points $point -jobs 2 -work $work 2>@1} output]} {
        return [list error "$path path failed: $output"]
    }
    set found [dict create]
    set fh [open [file join $work results.tsv]]; set lines [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    foreach line $lines {
        lassign [split $line \t] parameter -> -> -> -> figure value
        regsub {_[a-z]{2}_m?\d+$} $parameter {} bench
        dict set found $bench.$figure $value
    }
    return $found
}

proc signoff_figures {point benches} {
    set found [dict create]
    foreach bench $benches {
        set out [file join $::tmp signoff_${bench}_$point]
        if {[catch {exec signoff sim signoff/bgr_sky130.toml $bench --schematic --corner $point --out $out 2>@1} output]} {
            return [list error "signoff sim $bench failed: $output"]
        }
        set fh [open [file join $out spec $bench $point run.log]]; set log [read $fh]; close $fh
        foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] { dict set found $bench.$name $value }
    }
    return $found
}

set results [dict create cace [path_figures cace tt_27 $benches] tclsh [path_figures tclsh tt_27 $benches] \
    signoff [signoff_figures tt_27 $benches]]

# The supply bench at the two extreme points as well, where the corner library swaps the passives.
foreach point {ss_m40 ff_125} {
    dict set results tclsh_$point   [path_figures tclsh $point supply]
    dict set results signoff_$point [signoff_figures $point supply]
}

proc agree {first second figure} {
    foreach path [list $first $second] {
        set values [dict get $::results $path]
        if {[dict exists $values error]} { return [dict get $values error] }
        if {![dict exists $values $figure]} { return "$path has no $figure" }
    }
    set a [dict get $::results $first $figure]
    set b [dict get $::results $second $figure]
    set tolerance [dict get $::figures $figure]
    if {[regexp {^(.*)deg$} $tolerance -> degrees]} {
        set ok [expr {abs($a - $b) <= $degrees}]
    } else {
        set ok [expr {abs($a - $b) <= $tolerance * abs($b)}]
    }
    puts "datasheet_agree: $figure $first $a, $second $b"
    return [expr {$ok ? "agree" : "$first $a against $second $b"}]
}

#--- Cases ---------------------------------------------------------------------

foreach figure [dict keys $figures] {
    foreach {first second} {cace tclsh cace signoff tclsh signoff} {
        test datasheet_agree-$first-$second-$figure "$figure at tt_27: $first and $second agree" -body {
            agree $first $second $figure
        } -result agree
    }
}

foreach point {ss_m40 ff_125} {
    foreach figure {supply.idd_ua supply.vref} {
        test datasheet_agree-tclsh-signoff-$point-$figure "$figure at $point: the tclsh path and signoff agree" -body {
            agree tclsh_$point signoff_$point $figure
        } -result agree
    }
}

# The netlist that CACE wrote for bgr and simulated, against the committed view.
proc devices {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    lsearch -all -inline -not -regexp [split $text \n] {^\s*(\*.*)?$}
}

test datasheet_agree-netlist "CACE simulates the committed bgr netlist, line for line" -body {
    set netlist [file join $tmp cace_tt_27 cace netlist schematic bgr.spice]
    set rendered [file join $tmp cace_tt_27 cace runs]
    set includes [exec grep -rh {^\.include .*bgr\.spice} $rendered]
    list [expr {[devices $netlist] eq [devices blocks/bgr/netlist/bgr.sky130.spice]}] \
        [lsort -unique [lmap line [split $includes \n] {file normalize [lindex $line 1]}]]
} -result [list 1 [list [file join $tmp cace_tt_27 cace netlist schematic bgr.spice]]]

cleanupTests
