#-----------------------------------------------------------------------------
# layout_amp.tcl  Layout of the band-gap's amplifier cell
#-----------------------------------------------------------------------------

source [file join [file dirname [info script]] layout_lib.tcl]

# Eight fingers a side keep each input device 12 um tall, so that every point of its diffusion
# stays within the latch-up distance of a tap.
set pair_fingers 8

#--- Matched groups ----------------------------------------------------------

# input pair
set pair [waskel::diff_pair $rules -name amp -type pmos -w [list [size pair_a_w_um] [size pair_b_w_um]] \
    -l [size pair_l_um] -fingers $pair_fingers -dummies 1 -guard nwell]
set pair_nets {A_G TA A_D OTAA B_G TB B_D OTAB S OTAS B VDD}

# tail: tail_m units on PB
set tail [waskel::mirror $rules -name amp_tail -type pmos -body VDD -guard nwell \
    -legs [list [list MT PB VDD [size bias_w_um] [size bias_l_um] 1 drain OTAS units [count tail_m]]]]

# NMOS loads: NA and NC on OTAA, NB and NO on OTAB, each a stack under its cascode
set unit [list [size load_w_um] [size load_l_um] [count load_stack]]
set top  [list [size load_cascode_w_um] [size load_cascode_l_um]]
set load [waskel::mirror $rules -name amp_load -type nmos -body VSS -guard psub -legs [list \
    [list NA OTAA VSS {*}$unit drain OTAA top $top] [list NC OTAA VSS {*}$unit drain OTAD top $top] \
    [list NB OTAB VSS {*}$unit drain OTAB top $top] [list NO OTAB VSS {*}$unit drain AOUT top $top]]]

# PMOS pull-up: PD (diode on OTAD) and PO (to AOUT)
set unit   [list [size pullup_w_um] [size pullup_l_um] [count pullup_stack]]
set top    [list [size pullup_cascode_w_um] [size pullup_cascode_l_um]]
set pullup [waskel::mirror $rules -name amp_pullup -type pmos -body VDD -guard nwell -legs [list \
    [list PD OTAD VDD {*}$unit drain OTAD top $top] [list PO OTAD VDD {*}$unit drain AOUT top $top]]]

#--- Top cell ----------------------------------------------------------------

assemble bgr_amp [list $load {} $pullup {} $tail {} $pair $pair_nets] \
    {VDD VSS TA TB PB AOUT OTAS OTAA OTAD} {VDD VSS TA TB PB AOUT OTAS OTAA OTAD OTAB}
quit -noprompt
