#-----------------------------------------------------------------------------
# layout_mirror.tcl  Layout of the band-gap's core mirror cell
#-----------------------------------------------------------------------------

source [file join [file dirname [info script]] layout_lib.tcl]

#--- Core mirror -------------------------------------------------------------

# P1, P2 and P3 on PG, each a stack under its cascode; the sense copy PT and the kick PK beside them
set unit   [list [size mirror_w_um] [size mirror_l_um] [count mirror_stack]]
set top    [list [size mirror_cascode_w_um] [size mirror_cascode_l_um]]
set sense  [list [size sense_tail_w_um] [size sense_tail_l_um]]
set mirror [waskel::mirror $rules -name core -type pmos -body VDD -guard nwell \
    -legs [list [list P1 PG VDD {*}$unit drain VA top $top] [list P2 PG VDD {*}$unit drain VB top $top] \
        [list P3 PG VDD {*}$unit drain VREF top $top]] \
    -beside [list [list PT PG VDD {*}$sense [count sense_tail_stack] drain SUT] \
        [list PK PG VDD {*}$sense [count kick_stack] drain SUK]]]

#--- Top cell ----------------------------------------------------------------

set ports {VDD PG VA VB VREF SUT SUK}
assemble bgr_mirror [list $mirror {}] $ports $ports
quit -noprompt
