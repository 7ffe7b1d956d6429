#-----------------------------------------------------------------------------
# pkgIndex.tcl  Package index of the waskel primitive library
#-----------------------------------------------------------------------------

package ifneeded waskel 0.1 [list apply {{dir} {
    foreach f {rules.tcl geom.tcl ring.tcl bjt_array.tcl rows.tcl diff_pair.tcl mirror.tcl res_string.tcl} { source [file join $dir $f] }
    package provide waskel 0.1
}} $dir]
