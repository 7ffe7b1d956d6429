#-----------------------------------------------------------------------------
# layout_qarray.tcl  Layout of the band-gap's 3x3 bipolar array cell
#-----------------------------------------------------------------------------

source [file join [file dirname [info script]] layout_lib.tcl]

set q [waskel::bjt_array $rules -name q -unit pnp -ratio 8 -guard psub]

# Top cell: the array and the three ports, labelled on metal in the top cell.
waskel::new_cell bgr_qarray
# getcell puts the cell's lower-left corner at the box: put it where the array's own origin stays at 0 0.
lassign [dict get $q bbox] llx lly
box values [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]
getcell [dict get $q cell]
set order 0
foreach net {E1 E8 VSS} {
    lassign [dict get $q pins $net] layer pinbox
    waskel::pin $layer $pinbox $net
    port $net index [incr order]
}
save bgr_qarray
gds write [file join $outdir gds bgr_qarray.gds]
quit -noprompt
