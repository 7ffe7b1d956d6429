#-----------------------------------------------------------------------------
# kitnet.test  Generic symbols netlisted per kit, and kitnet refusals
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases kitnet]
set tmp   [file join $root build tmp kitnet_[pid]]
file delete -force $tmp
file mkdir $tmp

#--- Helpers ------------------------------------------------------------------

proc netlist {sch kit out} {
    exec tclsh [file join $::root tools netlist.tcl] [file join $::cases $sch] $kit $out 2>@1
}
proc kitnet {file kit} {
    exec tclsh [file join $::root tools kitnet.tcl] $file $kit 2>@1
}
proc case {name} { file join $::cases $name }
proc out {args} { file join $::tmp {*}$args }

# the .subckt line and the device lines
proc device_lines {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    return [join [regexp -all -inline -line {^(?:\.subckt|X).*$} $text] \n]
}

# Refused netlisting: the message, and whether a netlist was left behind.
proc refused {sch kit} {
    set out [out refused.spice]
    file delete $out
    set status [catch {netlist $sch $kit $out} msg]
    return [list $status [file exists $out] $msg]
}

#--- Netlists of both kits ----------------------------------------------------

test kitnet-sky130-lines "sky130: kit devices, numbers from the record, port order kept" -body {
    netlist kitnet.sch sky130 [out kitnet.sky130.spice]
    device_lines [out kitnet.sky130.spice]
} -result [join {
    {.subckt kitnet VDD VSS ND NG PD PG QA RP RM CT CB}
    {XM1 ND NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2}
    {XM2 PD PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=3}
    {XQ1 VSS VSS QA sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8}
    {XR1 RP RM VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 m=1}
    {XC1 CT CB sky130_fd_pr__cap_mim_m3_1 W=5.327 L=5.327 m=4}
} \n]

test kitnet-sg13g2-lines "sg13g2: kit devices, sizes in metres, npn13G2 as a diode" -body {
    netlist kitnet.sch sg13g2 [out kitnet.sg13g2.spice]
    device_lines [out kitnet.sg13g2.spice]
} -result [join {
    {.subckt kitnet VDD VSS ND NG PD PG QA RP RM CT CB}
    {XM1 ND NG VSS VSS sg13_lv_nmos w=1.5u l=0.5u m=2}
    {XM2 PD PG VDD VDD sg13_lv_pmos w=3u l=1u m=2}
    {XQ1 QA QA VSS VSS npn13G2 m=8}
    {XR1 RP RM VSS rhigh w=0.5u l=10u m=1}
    {XC1 CT CB cap_cmim w=7u l=7u m=2}
} \n]

test kitnet-sky130-pass "the sky130 netlist passes kitnet" -body {
    kitnet [out kitnet.sky130.spice] sky130
} -match glob -result "kitnet: PASS *kitnet.sky130.spice (5 devices)"

test kitnet-sg13g2-pass "the sg13g2 netlist passes kitnet" -body {
    kitnet [out kitnet.sg13g2.spice] sg13g2
} -match glob -result "kitnet: PASS *kitnet.sg13g2.spice (5 devices)"

test kitnet-no-path "no machine path is left in the netlist" -body {
    set fh [open [out kitnet.sky130.spice]]; set text [read $fh]; close $fh
    list [string first $root $text] [regexp -line {^\*\* s(ch|ym)_path} $text]
} -result {-1 0}

test kitnet-bgr-qarray "the bipolar array netlist is unchanged by the binding" -body {
    exec tclsh [file join $root tools netlist.tcl] [file join $root blocks bgr bgr_qarray.sch] sky130 \
        [out bgr_qarray.spice] 2>@1
    set fh [open [out bgr_qarray.spice]]; set fresh [read $fh]; close $fh
    set fh [open [file join $root blocks bgr netlist bgr_qarray.sky130.spice]]; set committed [read $fh]; close $fh
    expr {$fresh eq $committed}
} -result 1

#--- Refused netlisting -------------------------------------------------------

test kitnet-missing-name "a size name missing from the record stops netlisting" -body {
    refused refusals/missing_name.sch sky130
} -match glob -result {1 0 {*size absent_l_um (L) is missing from *refusals.sky130.sizing*}}

test kitnet-missing-record "a schematic with no sizing record is not netlisted" -body {
    refused no_record/no_record.sch sky130
} -match glob -result {1 0 {*no sizing record *no_record/netlist/no_record.sky130.sizing*}}

test kitnet-garbled-record "a record value that is no plain number stops netlisting" -body {
    refused garbled_record/garbled_record.sch sky130
} -match glob -result {1 0 {*n_l_um is not a number: '1u'*}}

test kitnet-record-command "a record is read as data, its commands are refused" -body {
    lappend result {*}[refused record_command/record_command.sch sky130]
    lappend result [file exists [case record_command/netlist/record_command.sky130.sizing]]
} -match glob -result {1 0 {*holds more than `set NAME VALUE` lines*} 1}

test kitnet-draft-record "WASKEL_SIZING names a draft record, which netlisting reads in place of the block's" -body {
    set fh [open [case netlist/kitnet.sky130.sizing]]; set text [read $fh]; close $fh
    set draft [out draft.sizing]
    set fh [open $draft w]; puts -nonewline $fh [string map {"set n_w_um    2" "set n_w_um    3"} $text]; close $fh
    set ::env(WASKEL_SIZING) $draft
    set status [catch {netlist kitnet.sch sky130 [out draft.spice]} message]
    unset ::env(WASKEL_SIZING)
    if {$status} { error $message }
    lindex [split [device_lines [out draft.spice]] \n] 1
} -result {XM1 ND NG VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 m=2}

test kitnet-draft-missing "a draft record that is not there stops netlisting" -body {
    set ::env(WASKEL_SIZING) [out no_such_draft.sizing]
    set result [refused kitnet.sch sky130]
    unset ::env(WASKEL_SIZING)
    set result
} -match glob -result {1 0 {*no sizing record *no_such_draft.sizing*}}

test kitnet-literal-size "a number in place of a size name is refused" -body {
    refused refusals/literal_size.sch sky130
} -match glob -result {1 0 {*W=2 is no size name*}}

test kitnet-count-zero "m=0 is refused" -body {
    refused refusals/count_zero.sch sky130
} -match glob -result {1 0 {*m=0 is not a positive integer*}}

test kitnet-count-fraction "m bound to 2.5 is refused" -body {
    refused refusals/count_fraction.sch sky130
} -match glob -result {1 0 {*m=frac_m is 2.5, not a positive integer*}}

test kitnet-rhigh-width "sky130 rhigh refuses a width that has no model" -body {
    refused refusals/rhigh_width.sch sky130
} -match glob -result {1 0 {*rhigh width 1.0 um has no sky130 model*}}

test kitnet-netlist-nokit "netlist.tcl refuses an unknown kit" -body {
    refused kitnet.sch nokit
} -match glob -result {1 0 {*unknown kit 'nokit'*}}

test kitnet-xschemrc-nokit "the xschemrc refuses an unknown PDK" -body {
    set env_pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) nokit
    file mkdir [out nokit]
    set status [catch {exec xschem -n -s -r -q -x --rcfile [file join $root xschem xschemrc] -o [out nokit] \
        -N kitnet.spice [case kitnet.sch] </dev/null 2>@1} msg]
    set ::env(PDK) $env_pdk
    list $status [file exists [out nokit kitnet.spice]] [string match "*PDK='nokit' is no kit*" $msg]
} -result {1 0 1}

#--- kitnet refusals ----------------------------------------------------------

test kitnet-generic-left "a generic device name left fails" -body {
    kitnet [case generic_left.spice] sky130
} -returnCodes error -match glob -result "*generic device nmos4 left unmapped*FAIL*"

test kitnet-symbolic-left "a symbolic size left fails" -body {
    kitnet [case symbolic_left.spice] sky130
} -returnCodes error -match glob -result "*W=n_w_um is a size name left unbound*FAIL*"

test kitnet-wrong-kit "a sky130 netlist checked as sg13g2 fails" -body {
    kitnet [out kitnet.sky130.spice] sg13g2
} -returnCodes error -match glob -result "*sky130_fd_pr__nfet_01v8 is not a sg13g2 device*FAIL*(5 problems)*"

test kitnet-nokit "an unknown kit fails" -body {
    kitnet [out kitnet.sky130.spice] nokit
} -returnCodes error -match glob -result "*unknown kit 'nokit'*"

test kitnet-missing-file "a missing netlist fails" -body {
    kitnet [case no_such_netlist.spice] sky130
} -returnCodes error -match glob -result "*cannot read netlist*"

test kitnet-empty-file "an empty netlist fails" -body {
    kitnet [case empty.spice] sky130
} -returnCodes error -match glob -result "*is empty*"

test kitnet-garbled-line "a device line cut short fails" -body {
    kitnet [case garbled.spice] sky130
} -returnCodes error -match glob -result "*XM2: cannot read nodes and model*FAIL*"

test kitnet-ideal-element "an element that is no kit device fails" -body {
    kitnet [case ideal_element.spice] sky130
} -returnCodes error -match glob -result "*R1 is not a subcircuit call*FAIL*"

test kitnet-count-zero-line "m=0 in a netlist fails" -body {
    kitnet [case count_zero.spice] sky130
} -returnCodes error -match glob -result "*m=0 is not a positive integer*FAIL*"

#--- Length limits ------------------------------------------------------------

test kitnet-sky130-floor "sky130 W at 0.01 um passes" -body {
    kitnet [case sky130_length_floor.spice] sky130
} -match glob -result "kitnet: PASS *(1 device)"

test kitnet-sky130-under "sky130 W at 0.0099 um fails" -body {
    kitnet [case sky130_length_under.spice] sky130
} -returnCodes error -match glob -result "*W=0.0099 is under 0.01 um*FAIL*"

test kitnet-sg13g2-ceiling "sg13g2 w at 1 mm passes" -body {
    kitnet [case sg13g2_length_ceiling.spice] sg13g2
} -match glob -result "kitnet: PASS *(1 device)"

test kitnet-sg13g2-over "sg13g2 w at 1.01 mm fails" -body {
    kitnet [case sg13g2_length_over.spice] sg13g2
} -returnCodes error -match glob -result "*w=1.01e-3 is over 1e-3 m*FAIL*"

# rhigh is the kit's own name on sg13g2, so a generic rhigh left there is
# caught by its sizes in um.
test kitnet-rhigh-in-um "an sg13g2 rhigh sized in um fails" -body {
    kitnet [case rhigh_in_um.spice] sg13g2
} -returnCodes error -match glob -result "*W=0.5 is over 1e-3 m*L=10 is over 1e-3 m*FAIL*"

file delete -force $tmp
catch {file delete [file dirname $tmp]}
cleanupTests
