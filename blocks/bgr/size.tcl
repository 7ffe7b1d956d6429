#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# size.tcl  Band-gap sizing from the kit's diode and resistor
#-----------------------------------------------------------------------------

#--- Kit tables --------------------------------------------------------------

# Design targets and device constants, one dict per kit.
set kits(sky130) {
    diode_models    {
        sky130A/libs.tech/ngspice/corners/tt/nonfet.spice
        sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice
        sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice
        sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pnp_05v5_W0p68L0p68.model.spice
        sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po_1p41.model.spice
        sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice
    }
    models          sky130A/libs.tech/combined/sky130.lib.spice
    pnp             sky130_fd_pr__pnp_05v5_W0p68L0p68
    nfet            sky130_fd_pr__nfet_01v8
    pfet            sky130_fd_pr__pfet_01v8
    resistor        sky130_fd_pr__res_xhigh_po_1p41
    vdd_v           1.8
    vref_v          0.6
    branch_ua       0.3
    multiplier_ua   0.05
    diode_ratio     8
    tap_fraction    0.6
    r1_segments     10
    long_units      5
    res_low_factor  0.85
    res_high_factor 1.15
    passives        {tt typical ss high ff low sf typical}
    margin_aim_deg  63
    cc_max_m        12
}
set kits(sg13g2) {}

# Device sizes, um; the names are the symbolic sizes the schematic carries.
set sizes(sky130) {
    segment_w_um          1.41
    mirror_w_um           8
    mirror_l_um           20
    mirror_stack          3
    mirror_cascode_w_um   32
    mirror_cascode_l_um   4
    q1_m                  1
    q2_m                  8
    pair_w_um             96
    pair_l_um             10
    load_w_um             2
    load_l_um             20
    load_stack            4
    load_cascode_w_um     8
    load_cascode_l_um     4
    pullup_w_um           2
    pullup_l_um           20
    pullup_stack          2
    pullup_cascode_w_um   8
    pullup_cascode_l_um   4
    bias_w_um             2
    bias_l_um             10
    tail_m                4
    iptat_m               2
    multiplier_w_um       4
    multiplier_l_um       4
    multiplier_k          8
    sense_w_um            2
    sense_l_um            4
    sense_vref_m          2
    sense_load_w_um       1
    sense_load_l_um       4
    sense_tail_w_um       0.42
    sense_tail_l_um       20
    sense_tail_stack      8
    kick_stack            1
    release_stack         1
    logic_w_um            0.42
    logic_l_um            1
    startup_w_um          0.42
    startup_l_um          8
    startup_tap_segments  24
    cc_w_um               20
    cc_l_um               20
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools kit_match.tcl]
set boltzmann_v_per_k 8.617333e-5
set kelvin            273.15

#--- Arguments ---------------------------------------------------------------

proc fail {message} {
    puts stderr "size.tcl: $message"
    exit 1
}

set kit [lindex $argv 0]
if {$kit eq ""} { fail "usage: tclsh blocks/bgr/size.tcl KIT ?-out FILE? ?-work DIR?" }
if {![info exists kits($kit)]} { fail "unknown kit '$kit': the kits are sky130 and sg13g2" }
if {$kits($kit) eq ""} { fail "kit $kit is not sized yet" }
set out  [file join blocks bgr netlist bgr.$kit.sizing]
set work [file join build $kit sizing]
if {[llength [lrange $argv 1 end]] % 2} { fail "option [lindex $argv end] has no value" }
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        -out    { set out $value }
        -work   { set work $value }
        default { fail "unknown option '$option'" }
    }
}

set k $kits($kit)
dict for {name value} $sizes($kit) { set $name $value }
dict for {name value} $k { set kit_$name $value }

# Both input devices take the design width. The record holds one row a side, which the
# schematic and the layout both read, so that a change to one side reaches both views.
set pair_a_w_um $pair_w_um
set pair_b_w_um $pair_w_um

if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set models [file join $env(PDK_ROOT) $kit_models]
set diode_models {}
foreach path [concat $kit_models $kit_diode_models] {
    set path [file join $env(PDK_ROOT) $path]
    if {![file readable $path]} { fail "model file missing: $path" }
    if {$path ne $models} { lappend diode_models $path }
}
file mkdir $work

# Mismatch coefficients as the kit's own parameter file states them.
if {[catch {kit_match::table $kit} match_table] || [catch {kit_match::coefficients $kit $env(PDK_ROOT)} coefficients]} {
    fail [expr {[info exists coefficients] ? $coefficients : $match_table}]
}
array set match $coefficients

#--- Simulation --------------------------------------------------------------

# Devices in series sharing one gate, listed from the source end.
proc composite {name type drain gate source bulk parts} {
    set nodes [list $source]
    for {set i 1} {$i < [llength $parts]} {incr i} { lappend nodes ${name}_$i }
    lappend nodes $drain
    set lines {}
    set i 0
    foreach part $parts {
        lassign $part w l
        lappend lines "X${name}_$i [lindex $nodes [expr {$i + 1}]] $gate [lindex $nodes $i] $bulk $type w=$w l=$l"
        incr i
    }
    return [join $lines \n]
}

# Model section of the sign-off library, the passive corner swapped in as sign-off does.
proc section {process res} {
    global models
    if {$process eq "diode"} {
        set lines {".param mc_mm_switch=0 mc_pr_switch=0"}
        foreach path $::diode_models { lappend lines ".include \"$path\"" }
        return [join $lines \n]
    }
    if {$res eq "typ"} { return ".lib \"$models\" $process" }
    set fh [open $models]; set text [read $fh]; close $fh
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp "^\\.lib\\s+$process\\s*$" $line]} { set inside 1; set found 1; continue }
        if {!$inside} continue
        if {[string match .endl* $line]} break
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set path [file join [file dirname $models] $path]
            lappend lines ".include \"[string map [list res_nom res_$res cap_nom cap_$res res_typical__cap_typical res_${res}__cap_$res] $path]\""
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    if {!$found} { fail "no section $process in $models" }
    return [join $lines \n]
}

# Write a deck and start ngspice on it; returns the job to finish.
proc start {name title process res temps body measures {alters {}}} {
    global work
    set deck [file join $work $name.spice]
    set fh [open $deck w]
    puts $fh "* $title"
    puts $fh [section $process $res]
    puts $fh $body
    puts $fh ".control"
    foreach temp $temps {
        puts $fh "set temp = $temp"
        if {[dict exists $alters $temp]} {
            foreach {source value} [dict get $alters $temp] { puts $fh "alter $source dc = $value" }
        }
        puts $fh "op"
        foreach {label expression} $measures {
            puts $fh "let $label = $expression"
            puts $fh "echo value $label $temp \$&$label"
        }
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set fh [open [file join $work .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $fh
    set here [pwd]
    cd $work
    if {[catch {open "|ngspice -b $name.spice 2>@1"} pipe]} {
        cd $here
        fail "cannot run ngspice on $deck: $pipe"
    }
    cd $here
    return [list $pipe $deck $temps $measures]
}

# Wait for a started deck; returns a dict {label,temp value} of its echoed lines.
proc finish {job} {
    global work
    lassign $job pipe deck temps measures
    set log [read $pipe]
    set rc [catch {close $pipe} message]
    set fh [open [file rootname $deck].log w]; puts $fh $log; close $fh
    if {$rc} { fail "ngspice failed on $deck: [lindex [split [string trim "$log\n$message"] \n] end]" }
    if {[regexp -line {^.*(Error|error:|aborted).*$} $log line]} { fail "ngspice failed on $deck: [string trim $line]" }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^value (\S+) (\S+) (\S+)$} [string trim $line] -> label temp value]} {
            if {![string is double -strict $value]} { fail "ngspice printed '$value' for $label in $deck" }
            dict set values $label,$temp $value
        }
    }
    foreach {label expression} $measures {
        foreach temp $temps {
            if {![dict exists $values $label,$temp]} { fail "ngspice printed no $label at $temp C in $deck" }
        }
    }
    return $values
}

proc kelvin {celsius} { expr {$celsius + $::kelvin} }
proc vt {celsius} { expr {$::boltzmann_v_per_k * [kelvin $celsius]} }
proc pct {x} { format %.3f [expr {100.0 * $x}] }

#--- Corners -----------------------------------------------------------------

# Currents scale as 1/R in the core and T/R in the PTAT legs. The sign-off
# models move the resistor by the low-corner factor, the coefficient models
# move it with temperature; the worst corner takes both.
proc core_scale {process temp} {
    global kit_res_low_factor slope
    global kit_res_high_factor
    set corner [dict get [list tt 1.0 sf 1.0 ss $kit_res_high_factor ff $kit_res_low_factor] $process]
    set thermal [expr {$temp > 27 ? $slope($temp) / $slope(27) : 1.0}]
    expr {1.0 / ($corner * $thermal)}
}
proc ptat_scale {process temp} {
    expr {[core_scale $process $temp] * [kelvin $temp] / [kelvin 27]}
}

# Per corner: the mirror's VSG, the output stage's reach, the start-up leakage
# and the transconductance of the pair, loads, pull-ups and mirror.
proc start_corner {process temps} {
    global kit_vdd_v kit_nfet kit_pfet branch_a arm_ua tail_ua mirror load pullup sense
    global pair_w_um pair_l_um startup_w_um startup_l_um logic_w_um logic_l_um
    global multiplier_w_um multiplier_l_um multiplier_k kit_multiplier_ua
    set res [dict get {tt typ sf typ ss high ff low} $process]
    set alters {}
    foreach temp $temps {
        set arm_a    [expr {$arm_ua * 1e-6 * [ptat_scale $process $temp]}]
        set mirror_a [expr {$branch_a * [core_scale $process $temp]}]
        dict set alters $temp [list iin $arm_a ipg $mirror_a \
            ipd $arm_a ipo [expr {0.99 * $arm_a}] ind $arm_a ino [expr {0.99 * $arm_a}] \
            iin2 [expr {1.01 * $arm_a}] ipg2 [expr {1.01 * $mirror_a}] ipd2 [expr {1.01 * $arm_a}] ind2 [expr {1.01 * $arm_a}]]
    }
    set body "Vdd vdd 0 $kit_vdd_v
Iin in 0 1e-8
XMA in in vdd vdd $kit_pfet w=$pair_w_um l=$pair_l_um
Iin2 in2 0 1e-8
XMA2 in2 in2 vdd vdd $kit_pfet w=$pair_w_um l=$pair_l_um
Ipg2 pg2 0 1e-7
[composite PM2 $kit_pfet pg2 pg2 vdd vdd $mirror]
Ipd2 pd2 0 1e-8
[composite PD2 $kit_pfet pd2 pd2 vdd vdd $pullup]
Ind2 vdd nd2 1e-8
[composite ND2 $kit_nfet nd2 nd2 0 0 $load]
Ipg pg 0 1e-7
[composite PM $kit_pfet pg pg vdd vdd $mirror]
[composite PS $kit_pfet st pg vdd vdd $sense]
Vst st 0 1.4
Ipd pd 0 1e-8
[composite PD $kit_pfet pd pd vdd vdd $pullup]
[composite PO $kit_pfet po pd vdd vdd $pullup]
Ipo po 0 1e-8
Ind vdd nd 1e-8
[composite ND $kit_nfet nd nd 0 0 $load]
[composite NO $kit_nfet no nd 0 0 $load]
Ino vdd no 1e-8
In1 vdd n1 ${kit_multiplier_ua}u
XN1 n1 n1 0 0 $kit_nfet w=$multiplier_w_um l=$multiplier_l_um
XNK vdd n1 nk 0 $kit_nfet w=$multiplier_w_um l=$multiplier_l_um m=$multiplier_k
Ink nk 0 ${kit_multiplier_ua}u
XMS ls 0 0 0 $kit_nfet w=$startup_w_um l=$startup_l_um
Vls ls 0 [expr {$kit_vdd_v / 2}]
XNH lh 0 0 0 $kit_nfet w=$logic_w_um l=$logic_l_um
Vlh lh 0 $kit_vdd_v
XPI 0 lp lp lp $kit_pfet w=$logic_w_um l=$logic_l_um
Vlp lp 0 $kit_vdd_v"
    return [start $process "bgr sizing: amplifier, mirror and start-up devices, $process" $process $res $temps $body [subst -nocommands {
        vsg_mirror $kit_vdd_v-v(pg)
        out_high   v(po)
        out_low    v(no)
        sense_a    i(Vst)
        leak_a     -i(Vls)-i(Vlh)-i(Vlp)
        multiplier_source v(nk)
        pair_gm_per_a   0.01/(v(in)-v(in2))
        mirror_gm_per_a 0.01/(v(pg)-v(pg2))
        pullup_gm_per_a 0.01/(v(pd)-v(pd2))
        load_gm_per_a   0.01/(v(nd2)-v(nd))
    }] $alters]
}

proc corner_value {process temp name} {
    global run
    dict get $run($process) $name,$temp
}

set mirror   [concat [lrepeat $mirror_stack [list $mirror_w_um $mirror_l_um]] [list [list $mirror_cascode_w_um $mirror_cascode_l_um]]]
set load     [concat [lrepeat $load_stack [list $load_w_um $load_l_um]] [list [list $load_cascode_w_um $load_cascode_l_um]]]
set pullup   [concat [lrepeat $pullup_stack [list $pullup_w_um $pullup_l_um]] [list [list $pullup_cascode_w_um $pullup_cascode_l_um]]]
set sense    [lrepeat $sense_tail_stack [list $sense_tail_w_um $sense_tail_l_um]]
set tail_ua  [expr {$tail_m * $kit_multiplier_ua}]
set arm_ua   [expr {$tail_ua / 2.0}]

# diode and resistor segment, models with the resistor coefficient
set current_a 1e-7
set body "Vdd vdd 0 $kit_vdd_v
Ie1 0 e1 $current_a
XQ1 0 0 e1 $kit_pnp
Ie2 0 e2 [expr {2 * $current_a}]
XQ2 0 0 e2 $kit_pnp
Ie8 0 e8 $current_a
XQ8 0 0 e8 $kit_pnp m=$kit_diode_ratio
Vra ra 0 1
XRA ra 0 0 $kit_resistor l=10
Vrb rb 0 1
XRB rb 0 0 $kit_resistor l=30"
set branch_a [expr {$kit_branch_ua * 1e-6}]
set typical_job [start typical "bgr sizing: diode and resistor segment, models with the resistor coefficient" diode typ {-40 27 125} $body {
    vbe1 v(e1)  vbe2 v(e2)  vbe8 v(e8)  ra -1/i(Vra)  rb -1/i(Vrb)
}]
set tt_job [start_corner tt {27 -40}]
set ss_job [start_corner ss -40]
set typical [finish $typical_job]

#--- Core ---------------------------------------------------------------------

# Resistor segment: R = end + slope x l, from segments of 10 and 30 um.
foreach temp {-40 27 125} {
    set slope($temp) [expr {([dict get $typical rb,$temp] - [dict get $typical ra,$temp]) / 20.0}]
    set end($temp)   [expr {[dict get $typical ra,$temp] - 10 * $slope($temp)}]
}

# Diode voltage at any emitter current, from the unit's two currents.
proc vbe {temp current} {
    global typical current_a
    set v1 [dict get $typical vbe1,$temp]
    set v2 [dict get $typical vbe2,$temp]
    expr {$v1 + ($v2 - $v1) / log(2) * log($current / $current_a)}
}
proc dvbe {temp} {
    global typical
    expr {[dict get $typical vbe1,$temp] - [dict get $typical vbe8,$temp]}
}

# Solve the PTAT current for the branch target. The diode current follows
# T / R1(T); the flat case is the sign-off models, which give the resistor no
# temperature coefficient, so the R2 / R1 ratio is the mean of the two chords.
set ptat_a   [expr {0.45 * $branch_a}]
for {set pass 0} {$pass < 8} {incr pass} {
    set ratios {}
    foreach flat {0 1} {
        foreach temp {-40 125} {
            set resistance_ratio [expr {$flat ? 1.0 : $slope(27) / $slope($temp)}]
            set diode($temp) [expr {$ptat_a * [kelvin $temp] / [kelvin 27] * $resistance_ratio * [dvbe 27] / ([vt 27] * log($kit_diode_ratio))}]
        }
        lappend ratios [expr {([vbe -40 $diode(-40)] - [vbe 125 $diode(125)]) / ([dvbe 125] - [dvbe -40])}]
    }
    set r2_r1     [expr {([lindex $ratios 0] + [lindex $ratios 1]) / 2.0}]
    set r1_ohm    [expr {[vt 27] * log($kit_diode_ratio) / $ptat_a}]
    set diode_a   [expr {[dvbe 27] / $r1_ohm}]
    set vbe27_v   [vbe 27 $diode_a]
    set ctat_a    [expr {$vbe27_v / ($r2_r1 * $r1_ohm)}]
    set ptat_a    [expr {$ptat_a * $branch_a / ($diode_a + $ctat_a)}]
}
set r1_ohm  [expr {[vt 27] * log($kit_diode_ratio) / $ptat_a}]
set r2_ohm  [expr {$vbe27_v / $ctat_a}]

# Whole segments. R1 and R3 take the unit segment. R2a and R2b match nothing but each
# other, so they take a long segment of long_units units, whose own two heads count in
# its resistance. R3 rounds to an even count, so that the string's two unit rows take
# equal halves of it.
set r1_segments    $kit_r1_segments
set segment_ohm    [expr {$r1_ohm / $r1_segments}]
set segment_l_um   [format %.2f [expr {($segment_ohm - $end(27)) / $slope(27)}]]
set segment_ohm    [expr {$end(27) + $slope(27) * $segment_l_um}]
set long_segment_l_um [format %.2f [expr {$kit_long_units * $segment_l_um}]]
set long_segment_ohm  [expr {$end(27) + $slope(27) * $long_segment_l_um}]
set r2_segments    [expr {round($r2_ohm / $long_segment_ohm)}]
set r2_bottom_segments [expr {round($kit_tap_fraction * $r2_segments)}]
set r2_top_segments    [expr {$r2_segments - $r2_bottom_segments}]
set tap_fraction   [expr {double($r2_bottom_segments) / $r2_segments}]
set r1_ohm         [expr {$r1_segments * $segment_ohm}]
set r2_ohm         [expr {$r2_segments * $long_segment_ohm}]
set diode_a        [expr {[dvbe 27] / $r1_ohm}]
set ctat_a         [expr {$vbe27_v / $r2_ohm}]
set r3_ohm         [expr {$kit_vref_v / ($diode_a + $ctat_a)}]
set r3_segments    [expr {2 * round($r3_ohm / $segment_ohm / 2.0)}]
set r3_ohm         [expr {$r3_segments * $segment_ohm}]
set branch_a       [expr {$diode_a + $ctat_a}]
set vref_v         [expr {$r3_ohm * $branch_a}]


set run(tt) [finish $tt_job]
set run(ss) [finish $ss_job]
set ff_job [start_corner ff {-40 125}]
set sf_job [start_corner sf -40]
set run(ff) [finish $ff_job]
set run(sf) [finish $sf_job]

# beta-multiplier: the K-unit device's source voltage with the unit's gate voltage, over the current
set multiplier_a   [expr {$kit_multiplier_ua * 1e-6}]
set rbm_ohm        [expr {[corner_value tt 27 multiplier_source] / $multiplier_a}]
# RM matches nothing, so its segment takes the length that gives its value exactly. Its count is
# the odd one nearest, which keeps the string's long row odd with R2a and R2b's even total, so that
# an odd count among them can still be centred.
set rbm_segments   [expr {2 * int(floor($rbm_ohm / $long_segment_ohm / 2.0)) + 1}]
set rbm_segment_l_um [format %.2f [expr {($rbm_ohm / $rbm_segments - $end(27)) / $slope(27)}]]

#--- Schematic runs -------------------------------------------------------------

source [file join $root blocks bgr size_limits.tcl]

# The sizes that the schematic binds, as a draft record in the work folder.
proc draft {name overrides} {
    global work sizes kit segment_l_um long_segment_l_um rbm_segment_l_um pair_a_w_um pair_b_w_um
    set solved [dict create segment_l_um $segment_l_um long_segment_l_um $long_segment_l_um \
        rbm_segment_l_um $rbm_segment_l_um pair_a_w_um $pair_a_w_um pair_b_w_um $pair_b_w_um]
    set values [dict merge $sizes($kit) $solved $overrides]
    set path [file join $work $name.sizing]
    set fh [open $path w]
    dict for {size value} $values { puts $fh [format "set %-24s %s" $size $value] }
    close $fh
    return $path
}

# Netlist one cell of the schematic against a draft record.
proc netlist {cell record out} {
    global root kit env
    set env(WASKEL_SIZING) $record
    set status [catch {exec tclsh [file join $root tools netlist.tcl] [file join $root blocks bgr $cell.sch] $kit $out 2>@1} message]
    unset env(WASKEL_SIZING)
    if {$status} { fail "cannot netlist $cell against $record: $message" }
    return $out
}

# Start tools/bench.tcl on a deck or template at one corner; returns the job to finish.
proc start_bench {name source dut process temp} {
    global root work kit kit_vdd_v kit_passives
    set folder [file join $work $name]
    set command [list tclsh [file join $root tools bench.tcl] -kit $kit -corner $process \
        -passives [dict get $kit_passives $process] -temp $temp -vdd $kit_vdd_v -dut $dut -dir $folder $source]
    if {[catch {open "|$command 2>@1"} pipe]} { fail "cannot run tools/bench.tcl for $name: $pipe" }
    return [list $pipe $name]
}

# Wait for a bench; returns a dict of its figures.
proc finish_bench {job} {
    lassign $job pipe name
    set log [read $pipe]
    if {[catch {close $pipe}]} { fail "bench $name failed: [string trim $log]" }
    set figures [dict create]
    foreach line [split [string trim $log] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> figure value]} { fail "bench $name printed '$line'" }
        dict set figures $figure $value
    }
    return $figures
}

# The bgr netlist with a source in series with the VA-side amplifier input.
proc offset_netlist {plain} {
    global work
    set fh [open $plain]; set text [read $fh]; close $fh
    if {![regsub -line {^(XMA \S+ )TA( .*)$} $text "\\1TAO\\2\nVOFFSET TAO TA 0 AC 1" text]} {
        fail "no input device XMA on TA in the netlist of bgr"
    }
    set path [file join $work bgr_offset.spice]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# The supply bench's tolerance and starting guesses, which follow the temperature.
proc nodesets {} {
    global root
    set path [file join $root blocks bgr tb decks supply.spice]
    if {[catch {open $path} fh]} { fail "cannot read the supply bench $path" }
    set lines [regexp -all -inline -line {^\.(?:param nodeset_temp=|nodeset\s|option reltol=).*$} [read $fh]]
    close $fh
    if {![llength $lines]} { fail "the supply bench $path holds no nodeset lines" }
    return [join $lines \n]
}

# Core gain: VREF over a 1 V AC offset at the input, at 1 mHz. The MiM does not
# matter there or at the operating point, so the draft takes one unit.
set gain_deck [file join $work gain.spice]
set fh [open $gain_deck w]
puts $fh "* bgr sizing: VREF over an amplifier input offset
x1 VDD GND VREF IPTAT bgr
Vdd VDD GND {vdd}
Viptat IPTAT GND 0.9
[nodesets]
.control
set num_threads=1
alterparam nodeset_temp=\$temp
reset
ac lin 1 1m 1m
let offset_gain = real(v(vref))
print offset_gain
.endc
.end"
close $fh
set bgr_netlist [netlist bgr [draft bgr {cc_m 1}] [file join $work bgr.spice]]
set gain_job [start_bench gain $gain_deck [offset_netlist $bgr_netlist] tt -40]

# tail operating point at the -40 C corners
set op_template [file join $root blocks bgr tb op.sch]
foreach process {tt ss ff sf} {
    set op_job($process) [start_bench op_${process}_m40 $op_template $bgr_netlist $process -40]
}

# Compensation: the fewest MiM units whose margin at ss -40 C reaches the aim. The aim is
# 60 degrees plus 3 for the wiring capacitance that extraction will add at the amplifier's
# inner nodes.
set loop_template [file join $root blocks bgr tb loop.sch]
set trials {}
for {set units 1} {$units <= $kit_cc_max_m} {incr units} {
    set record [draft loop_$units [dict create cc_m $units]]
    set dut [netlist bgr_loop $record [file join $work bgr_loop_$units.spice]]
    set loop($units) [finish_bench [start_bench loop_ss_m40_$units $loop_template $dut ss -40]]
    lappend trials "$units [format %.2f [dict get $loop($units) pm_deg]]"
    if {[dict get $loop($units) pm_deg] >= $kit_margin_aim_deg} break
}
if {$units > $kit_cc_max_m} { fail "no MiM of up to $kit_cc_max_m units reaches [set kit_margin_aim_deg] degrees at ss -40 C" }
set cc_m $units
set loop_margin_deg [dict get $loop($cc_m) pm_deg]
set loop_ugf_hz     [dict get $loop($cc_m) ugf_hz]
set cc_pf [expr {$cc_m * 2e-3 * ($cc_w_um + 0.15) * ($cc_l_um + 0.15)}]

# the other -40 C corners with the chosen MiM
set jobs {}
foreach process {tt ff sf} {
    lappend jobs $process [start_bench loop_${process}_m40 $loop_template [file join $work bgr_loop_$cc_m.spice] $process -40]
}
set margins [list ss $loop_margin_deg]
foreach {process job} $jobs {
    lappend margins $process [dict get [finish_bench $job] pm_deg]
}
lassign [size_limits::least $margins] worst_corner worst_margin_deg

#--- Headroom ----------------------------------------------------------------

# Tail headroom VDD - V(OTAS) = VDD - V_tap - VSG_in from the schematic's operating
# point, which carries the pair's body effect (source on OTAS, well on VDD).
foreach process {tt ss ff sf} {
    set op($process) [finish_bench $op_job($process)]
    set tail_margin($process) [dict get $op($process) tail_margin_v]
}
set tail_headroom_v   [dict get $op(ss) tail_vsd_v]

# Start-up clamp: MS pulls PG toward ST, so the kick stops once V(PG) falls to V(ST).
# PG is lowest at -40 C, and ST must sit under it there for the kick to reach the working point.
set clamps {}
foreach process {tt ss ff sf} {
    lappend clamps $process [expr {[dict get $op($process) pg_v] - [dict get $op($process) st_v]}]
}
lassign [size_limits::least $clamps] clamp_corner clamp_margin_v
set gate_high_v       [expr {$kit_vdd_v - [corner_value ff 125 vsg_mirror]}]
set output_headroom_v [expr {[corner_value ff 125 out_high] - $gate_high_v}]
set gate_low_v        [expr {$kit_vdd_v - [corner_value sf -40 vsg_mirror]}]
set output_floor_v    [expr {$gate_low_v - [corner_value sf -40 out_low]}]

#--- Supply ------------------------------------------------------------------

set core_ua       [expr {3 * $branch_a * 1e6}]
set amplifier_ua  [expr {2 * $tail_ua}]
set multiplier_legs_ua [expr {2 * $kit_multiplier_ua}]
set iptat_ua      [expr {$iptat_m * $kit_multiplier_ua}]
set sense_ua      [expr {[corner_value tt 27 sense_a] * 1e6}]
set leakage_ua    [expr {[corner_value ff 125 leak_a] * 1e6}]
set core_worst    [core_scale ff 125]
set ptat_worst    [ptat_scale ff 125]
set supply_ua     [expr {$core_ua + $amplifier_ua + $multiplier_legs_ua + $iptat_ua + $sense_ua}]
set supply_worst_ua [expr {($core_ua + $sense_ua) * $core_worst + ($amplifier_ua + $multiplier_legs_ua + $iptat_ua) * $ptat_worst + $leakage_ua}]

#--- Sigma budget --------------------------------------------------------------

# Core gain dVREF / d(VB - VA) at tt -40 C. An offset v at the taps moves
# VB - VA by v / tap, so the gain is tap x dVREF / dv from the schematic run.
# The linearised core's figure is kept beside it.
set offset_gain [dict get [finish_bench $gain_job] offset_gain]
set gain        [expr {$tap_fraction * abs($offset_gain)}]
set re_ohm   [expr {[vt -40] / ($ptat_a * [ptat_scale tt -40])}]
set hand_gain [expr {$r3_ohm * ($r2_ohm + $re_ohm) * ($r1_ohm + $r2_ohm + $re_ohm) / ($r1_ohm * $r2_ohm * $r2_ohm)}]
set p2_gain  [expr {($r1_ohm + $re_ohm) * ($r2_ohm + $re_ohm) / ($r1_ohm * $r2_ohm)}]
set va_v     [vbe -40 [expr {$ptat_a * [ptat_scale tt -40]}]]

# Threshold mismatch of a device, V, with the width factor the kit's models apply.
proc sigma_vth {coefficient w area type} {
    set factor [kit_match::width_factor $::kit [expr {$type eq "p" ? "pfet" : "nfet"}] $w]
    expr {$coefficient * $factor / sqrt($area)}
}
set pair_v    [expr {hypot([sigma_vth $match(pfet) $pair_a_w_um [expr {$pair_a_w_um * $pair_l_um}] p],
                          [sigma_vth $match(pfet) $pair_b_w_um [expr {$pair_b_w_um * $pair_l_um}] p])}]
set load_v    [expr {sqrt(2) * [sigma_vth $match(nfet) $load_w_um [expr {$load_w_um * $load_l_um * $load_stack}] n]}]
set pullup_v  [expr {sqrt(2) * [sigma_vth $match(pfet) $pullup_w_um [expr {$pullup_w_um * $pullup_l_um * $pullup_stack}] p]}]
set mirror_v  [expr {sqrt(2) * [sigma_vth $match(pfet) $mirror_w_um [expr {$mirror_w_um * $mirror_l_um * $mirror_stack}] p]}]

# Transconductance over current of each device at tt -40 C, from a 1% current step.
foreach name {pair load pullup mirror} {
    set ${name}_gm_per_a [corner_value tt -40 ${name}_gm_per_a]
}

set offset_v [expr {sqrt($pair_v ** 2 + 2 * ($load_v * $load_gm_per_a / $pair_gm_per_a) ** 2 + ($pullup_v * $pullup_gm_per_a / $pair_gm_per_a) ** 2)}]
set sigma_amplifier [expr {$gain * $offset_v / $tap_fraction / $vref_v}]
set mirror_error    [expr {$mirror_v * $mirror_gm_per_a}]
set sigma_mirror    [expr {$mirror_error * sqrt(1 + $p2_gain ** 2)}]
set segment_area    [expr {$segment_w_um * $segment_l_um}]
set segment_sigma   [expr {$match(res) / sqrt($segment_area)}]
set long_area       [expr {$segment_w_um * $long_segment_l_um}]
set long_sigma      [expr {$match(res) / sqrt($long_area)}]
set r1_sigma        [expr {$segment_sigma / sqrt($r1_segments)}]
set r2_sigma        [expr {$long_sigma / sqrt($r2_segments)}]
set r3_sigma        [expr {$segment_sigma / sqrt($r3_segments)}]
set ptat_share      [expr {$diode_a / $branch_a}]
set sigma_resistor  [expr {sqrt(($ptat_share * $r1_sigma) ** 2 + $r3_sigma ** 2 + ($p2_gain * (1 - $ptat_share) * sqrt(2) * $r2_sigma) ** 2)}]
set tap_sigma       [expr {sqrt($tap_fraction * (1 - $tap_fraction)) * $long_sigma / sqrt($r2_segments)}]
set sigma_tap       [expr {$gain * $va_v * sqrt(2) * $tap_sigma / $vref_v}]
set sigma_diode     [expr {$gain * [vt -40] * sqrt(2) * $match(pnp) / $vref_v}]
set sigma_total     [expr {sqrt($sigma_amplifier ** 2 + $sigma_mirror ** 2 + $sigma_resistor ** 2 + $sigma_tap ** 2 + $sigma_diode ** 2)}]

#--- Record ------------------------------------------------------------------

proc rule {title} {
    set line "#--- $title "
    return "\n$line[string repeat - [expr {78 - [string length $line]}]]\n"
}
proc row {name value {comment ""}} {
    set line [format "set %-24s %s" $name $value]
    if {$comment ne ""} { set line "[format %-40s $line] ;# $comment" }
    return "$line\n"
}
set g %.4g
set text "# bgr.$kit.sizing: generated by tclsh blocks/bgr/size.tcl $kit; do not edit\n"
append text [rule "Resistor string"]
append text "# Segments of $kit_resistor, R = end + slope x l at 27 C, both heads in the end term.\n"
append text [row segment_w_um $segment_w_um]
append text [row segment_end_ohm [format %.2f $end(27)]]
append text [row segment_slope_ohm_per_um [format %.2f $slope(27)]]
append text "# Unit segment: R1 and R3.\n"
append text [row segment_l_um $segment_l_um]
append text [row r1_segments $r1_segments "R1, a multiple of 10"]
append text [row r3_segments $r3_segments "an even count"]
append text "# Long segment: R2a and R2b, long_segment_units unit lengths with their own heads.\n"
append text [row long_segment_units $kit_long_units]
append text [row long_segment_l_um $long_segment_l_um]
append text [row r2_top_segments $r2_top_segments "R2a and R2b above the tap"]
append text [row r2_bottom_segments $r2_bottom_segments "R2a and R2b below the tap"]
append text [row tap_fraction [format %.4f $tap_fraction] "R2a and R2b below the tap, share"]
append text "# RM: its own segment length, for its exact value, in an odd count.\n"
append text [row rbm_segments $rbm_segments "beta-multiplier resistor"]
append text [row rbm_segment_l_um $rbm_segment_l_um]
append text [rule "Core"]
append text "# R1 = VT ln N / I_ptat at 27 C\n"
append text [row ptat_current_ua [format $g [expr {$ptat_a * 1e6}]]]
append text [row r1_kohm [format $g [expr {$r1_ohm / 1e3}]]]
append text "# R2 = VBE / I_ctat, R2 / R1 from the diode voltage's chord over -40..125 C\n"
append text [row vbe_v [format $g $vbe27_v]]
append text [row ctat_current_ua [format $g [expr {$ctat_a * 1e6}]]]
append text [row r2_kohm [format $g [expr {$r2_ohm / 1e3}]]]
append text "# R3 = VREF / I_branch\n"
append text [row branch_current_ua [format $g [expr {$branch_a * 1e6}]]]
append text [row r3_kohm [format $g [expr {$r3_ohm / 1e3}]]]
append text [row vref_v [format $g $vref_v]]
append text [row q1_m $q1_m]
append text [row q2_m $q2_m]
append text [row mirror_w_um $mirror_w_um]
append text [row mirror_l_um $mirror_l_um]
append text [row mirror_stack $mirror_stack "series devices a leg"]
append text [row mirror_cascode_w_um $mirror_cascode_w_um]
append text [row mirror_cascode_l_um $mirror_cascode_l_um]
append text [rule "Amplifier"]
append text [row pair_a_w_um $pair_a_w_um "MA, gate on TA, VA side"]
append text [row pair_b_w_um $pair_b_w_um "MB, gate on TB, VB side"]
append text [row pair_l_um $pair_l_um]
append text [row load_w_um $load_w_um]
append text [row load_l_um $load_l_um]
append text [row load_stack $load_stack]
append text [row load_cascode_w_um $load_cascode_w_um]
append text [row load_cascode_l_um $load_cascode_l_um]
append text [row pullup_w_um $pullup_w_um]
append text [row pullup_l_um $pullup_l_um]
append text [row pullup_stack $pullup_stack]
append text [row pullup_cascode_w_um $pullup_cascode_w_um]
append text [row pullup_cascode_l_um $pullup_cascode_l_um]
append text [row tail_m $tail_m "tail, multiplier units"]
append text [rule "Beta-multiplier and PTAT output"]
append text "# R = source voltage of the K units at the unit's gate voltage / multiplier current, 27 C\n"
append text [row multiplier_current_ua $kit_multiplier_ua]
append text [row rbm_kohm [format $g [expr {$rbm_ohm / 1e3}]]]
append text [row bias_w_um $bias_w_um]
append text [row bias_l_um $bias_l_um]
append text [row multiplier_w_um $multiplier_w_um]
append text [row multiplier_l_um $multiplier_l_um]
append text [row multiplier_k $multiplier_k]
append text [row iptat_m $iptat_m "IPTAT, multiplier units"]
append text [rule "Start-up"]
append text [row sense_w_um $sense_w_um]
append text [row sense_l_um $sense_l_um]
append text [row sense_vref_m $sense_vref_m "VREF side of the comparator"]
append text [row sense_load_w_um $sense_load_w_um]
append text [row sense_load_l_um $sense_load_l_um]
append text [row sense_tail_w_um $sense_tail_w_um]
append text [row sense_tail_l_um $sense_tail_l_um]
append text [row sense_tail_stack $sense_tail_stack]
append text [row kick_stack $kick_stack "multiplier kick, sense tail devices"]
append text [row release_stack $release_stack "release pull-up, sense tail devices"]
append text [row logic_w_um $logic_w_um]
append text [row logic_l_um $logic_l_um]
append text [row startup_w_um $startup_w_um "minimum width"]
append text [row startup_l_um $startup_l_um]
append text [row startup_tap_segments $startup_tap_segments "MS source on ST, segments of R3 above VSS"]
append text "# startup_clamp_margin_v = least V(PG) - V(ST) over the -40 C corners, schematic operating point\n"
append text [row startup_clamp_margin_v [format $g $clamp_margin_v] "$clamp_corner -40 C"]
append text [rule "Compensation"]
append text "# C = 2 fF/um2 x (w + 0.15) x (l + 0.15) a unit\n"
append text [row cc_w_um $cc_w_um]
append text [row cc_l_um $cc_l_um]
append text [row cc_m $cc_m "fewest units for [set kit_margin_aim_deg] degrees at ss -40 C"]
append text [row cc_pf [format $g $cc_pf]]
append text "# Loop from the Tian probe bench on the schematic, units and margin at ss -40 C: [join $trials {, }]\n"
append text [row loop_margin_ss_m40_deg [format %.2f $loop_margin_deg]]
append text [row loop_ugf_ss_m40_hz [format %.0f $loop_ugf_hz]]
append text "# least margin over the four -40 C corners\n"
append text [row loop_margin_worst_deg [format %.2f $worst_margin_deg] "$worst_corner -40 C"]
append text [rule "Supply"]
append text "# Legs at tt 27 C, uA\n"
append text [row core_leg_ua [format $g $core_ua] "three branches"]
append text [row amplifier_leg_ua [format $g $amplifier_ua] "tail and two output branches"]
append text [row multiplier_leg_ua [format $g $multiplier_legs_ua]]
append text [row iptat_leg_ua [format $g $iptat_ua]]
append text [row sense_leg_ua [format $g $sense_ua] "start-up comparator tail"]
append text [row supply_typical_ua [format $g $supply_ua]]
append text "# Worst corner ff 125 C: core and sense legs x 1 / (0.85 R(125) / R(27)), PTAT legs x (T / 300.15 K) / (0.85 R(125) / R(27))\n"
append text [row core_scale_worst [format $g $core_worst]]
append text [row ptat_scale_worst [format $g $ptat_worst]]
append text [row leakage_ua [format %.4f $leakage_ua] "start-up devices off, ff 125 C, 0.1 nA steps"]
append text "# supply_worst_ua = (core + sense) x core_scale + (amplifier + multiplier + iptat) x ptat_scale + leakage <= 2.7\n"
append text [row supply_worst_ua [format $g $supply_worst_ua]]
append text [rule "Headroom"]
append text "# tail_headroom_v = VDD - V(OTAS) = VDD - V_tap - VSG_in >= 0.1, schematic operating point at ss -40 C\n"
append text "# tail_margin = VSD - VDSAT of the tail, schematic operating point at each -40 C corner\n"
append text [row tail_headroom_v [format $g $tail_headroom_v]]
foreach process {tt ss ff sf} {
    append text [row tail_margin_${process}_v [format $g $tail_margin($process)] "headroom - VDSAT, $process -40 C"]
}
append text "# output_headroom_v = highest output at 99% of the arm current - (VDD - VSG_mirror), ff 125 C\n"
append text [row output_headroom_v [format $g $output_headroom_v]]
append text "# output_floor_v = (VDD - VSG_mirror) - lowest output at 99% of the arm current, sf -40 C\n"
append text [row output_floor_v [format $g $output_floor_v]]
append text [rule "Sigma budget"]
append text "# Shares of VREF, one sigma, -40 C. Kit coefficients from [file tail [dict get $match_table file]]:\n"
foreach kind {pfet nfet res pnp} {
    append text "#   [dict get $match_table $kind] = $match($kind)\n"
}
append text "# The MOS and resistor ones are per square root of area in um2.\n"
append text "# core_gain = dVREF / d(VB - VA) = tap x dVREF / d(offset), AC run of the schematic at tt -40 C\n"
append text [row core_gain [format $g $gain]]
append text [row core_gain_hand [format $g $hand_gain] "linearised core, for comparison"]
append text [row core_ratio_r3_r1 [format $g [expr {$r3_ohm / $r1_ohm}]] "R3 / R1, not used"]
append text "# amplifier: gain x sqrt(pair^2 + 2 (load gm ratio)^2 + (pull-up gm ratio)^2) / tap / VREF <= 1.0%\n"
append text [row sigma_amplifier_pct [pct $sigma_amplifier] "pair [expr {$pair_a_w_um * $pair_l_um}] and [expr {$pair_b_w_um * $pair_l_um}] um2, load [expr {$load_w_um * $load_l_um * $load_stack}] um2"]
append text [row amplifier_offset_mv [format $g [expr {$offset_v * 1e3}]] "one sigma, at the taps"]
append text [row pair_gm_per_a [format $g $pair_gm_per_a] "gm / I, 1/V, tt -40 C"]
append text [row load_gm_per_a [format $g $load_gm_per_a]]
append text [row pullup_gm_per_a [format $g $pullup_gm_per_a]]
append text "# mirror: P3:P1 and P2:P1, gm / I x delta VTH x sqrt(1 + k^2) <= 0.8%\n"
append text [row sigma_mirror_pct [pct $sigma_mirror] "[expr {$mirror_w_um * $mirror_l_um * $mirror_stack}] um2 a leg"]
append text [row mirror_gm_per_a [format $g $mirror_gm_per_a]]
append text "# resistor ratios: R1, R3 and R2a:R2b <= 0.6%\n"
append text [row sigma_resistor_pct [pct $sigma_resistor] "segments [format %.1f $segment_area] and [format %.1f $long_area] um2"]
append text "# tap ratios: gain x VA x sqrt(2) x sqrt(t (1 - t)) x long segment sigma / sqrt(n) / VREF <= 0.5%\n"
append text [row sigma_tap_pct [pct $sigma_tap]]
append text "# diodes: gain x VT x sqrt(2) x IS match / VREF\n"
append text [row sigma_diode_pct [pct $sigma_diode]]
append text "# total in quadrature <= 2%\n"
append text [row sigma_total_pct [pct $sigma_total]]

#--- Limits ------------------------------------------------------------------

# A record past any limit is not written.
if {[catch {size_limits::check [size_limits::values $text]} failures]} { fail $failures }
if {[llength $failures]} { fail "the sizing misses its limits: [join $failures {; }]" }

file mkdir [file dirname $out]
set fh [open $out w]
puts -nonewline $fh $text
close $fh
puts "size.tcl: wrote $out"
