#-----------------------------------------------------------------------------
# xschemrc  Waskel symbol path and size binding, kit from $PDK
#-----------------------------------------------------------------------------

#--- Kit ----------------------------------------------------------------------

# Refuse any kit but sky130 and sg13g2, so that a generic device never reaches
# a netlist unmapped.
set waskel_pdk [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
switch -glob -- $waskel_pdk {
  sky130A - sky130B { set waskel_kit sky130 }
  ihp-sg13g2        { set waskel_kit sg13g2 }
  default {
    puts stderr "xschemrc: PDK='$waskel_pdk' is no kit of Waskel's (sky130A or ihp-sg13g2)"
    exit 1
  }
}

#--- Symbols ------------------------------------------------------------------

# generic symbols first
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file normalize [file join [file dirname [info script]] kits $waskel_kit]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library

# block cells by folder, as bgr/bgr_core.sym
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. blocks]]

# size binding
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

#--- Netlist ------------------------------------------------------------------

# top schematic as a .subckt in its port order, X prefixes kept
set lvs_netlist 1
set spiceprefix 1
