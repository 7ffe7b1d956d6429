#-----------------------------------------------------------------------------
# layout_bias.tcl  Layout of the band-gap's beta-multiplier and PTAT cell
#-----------------------------------------------------------------------------

source [file join [file dirname [info script]] layout_lib.tcl]

#--- Beta-multiplier ---------------------------------------------------------

# NM1:NM2 1:K, NM1 in the middle of NM2's units; NM2's source on MS
set unit [list [size multiplier_w_um] [size multiplier_l_um] 1]
set nmos [waskel::mirror $rules -name bias_n -type nmos -body VSS -guard psub \
    -legs [list [list NM1 MG VSS {*}$unit drain MG] [list NM2 MG MS {*}$unit drain PB units [count multiplier_k]]]]

#--- PB row ------------------------------------------------------------------

# PM1, PM2 and PI on the PB line, with PR beside the row. Two fingers a unit and two rows give
# 1:1:2 a common centroid, which one finger a unit cannot.
set unit [list [size bias_w_um] [size bias_l_um] 1]
set pmos [waskel::mirror $rules -name bias_p -type pmos -body VDD -guard nwell -fingers 2 -rows 2 \
    -legs [list [list PM1 PB VDD {*}$unit drain PB] [list PM2 PB VDD {*}$unit drain MG] \
        [list PI PB VDD {*}$unit drain IPTAT units [count iptat_m]]] \
    -beside [list [list PR PB VDD [size sense_tail_w_um] [size sense_tail_l_um] [count release_stack] drain SUW]]]

#--- Top cell ----------------------------------------------------------------

set ports {VDD VSS PB MG MS IPTAT SUW}
assemble bgr_bias [list $nmos {} $pmos {}] $ports $ports
quit -noprompt
