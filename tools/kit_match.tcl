#-----------------------------------------------------------------------------
# kit_match.tcl  Mismatch coefficients from the kit's own model files
#-----------------------------------------------------------------------------

# Sourced by the tools that need the kit's Pelgrom coefficients. Each procedure raises
# a Tcl error with a message, and the caller decides how to stop.

namespace eval kit_match {
    variable kits

    # Model file under PDK_ROOT, the parameter of each kind, the fet cells, and the
    # width factor a + b / w of each fet type.
    set kits(sky130) {
        file          sky130A/libs.tech/combined/continuous/models_global.spice
        pfet          sw_mm_vth0_sky130_fd_pr__pfet_01v8
        nfet          sw_mm_vth0_sky130_fd_pr__nfet_01v8
        res           sw_mm_sky130_fd_pr__res_xhigh_po
        pnp           sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is
        pfet_cell     sky130_fd_pr__pfet_01v8
        nfet_cell     sky130_fd_pr__nfet_01v8
        pfet_width    {0.972 0.196}
        nfet_width    {0.965 0.245}
    }
    set kits(sg13g2) {}
}

#--- Kit table ---------------------------------------------------------------

proc kit_match::table {kit} {
    variable kits
    if {![info exists kits($kit)]} { error "unknown kit '$kit': the kits are [join [lsort [array names kits]] { and }]" }
    if {$kits($kit) eq ""} { error "kit $kit has no mismatch table yet" }
    return $kits($kit)
}

# The model cell of each fet type, as netlists name it.
proc kit_match::cells {kit} {
    set table [table $kit]
    dict create pfet [dict get $table pfet_cell] nfet [dict get $table nfet_cell]
}

#--- Coefficients ------------------------------------------------------------

# Coefficients of the pfet, nfet, resistor and pnp as the kit's parameter file states
# them: V um for the fets, um for the resistor, a fraction for the pnp.
proc kit_match::coefficients {kit pdk_root} {
    set table [table $kit]
    set path [file join $pdk_root [dict get $table file]]
    if {![file isfile $path] || ![file readable $path]} { error "no mismatch file $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set found [dict create]
    foreach kind {pfet nfet res pnp} {
        set parameter [dict get $table $kind]
        if {![regexp -line "^\\+\\s*$parameter\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "no value for $parameter in $path"
        }
        dict set found $kind $value
    }
    return $found
}

#--- Width factor --------------------------------------------------------------

# The factor on a fet's threshold that the kit's models apply at width w_um, as the sizing
# script applies it to the mismatch coefficient. Equal to 0.972 + 0.028 x 7 / w on the pfet.
proc kit_match::width_factor {kit type w_um} {
    set table [table $kit]
    if {$type ni {pfet nfet}} { error "no width factor for '$type': the types are pfet and nfet" }
    if {![string is double -strict $w_um] || $w_um <= 0} { error "width '$w_um' is not a positive number of um" }
    lassign [dict get $table ${type}_width] base slope
    expr {$base + $slope / $w_um}
}
