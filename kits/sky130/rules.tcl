#-----------------------------------------------------------------------------
# rules.tcl  SKY130 rule table for the waskel primitives
#-----------------------------------------------------------------------------

set kit            sky130
set magic.tech     sky130A
set grid           0.005

#--- Magic layer types -------------------------------------------------------

set layer.tap.psub    psubdiff
set layer.tapc.psub   psubdiffcont
set layer.tap.nwell   nsubdiff
set layer.tapc.nwell  nsubdiffcont
set layer.nwell       nwell
set layer.li          locali
set layer.mcon        viali
set layer.m1          metal1
set layer.via1        via1
set layer.m2          metal2
set layer.via2        via2
set layer.m3          metal3

#--- Widths, spacings and enclosures, um -------------------------------------

# Magic's contact types via1 and via2 are drawn as cut plus enclosure.
set licon.w          0.17
set licon.space      0.17
set tap.enc_licon    0.12
set tap.space        0.27
set li.w             0.17
set li.space         0.17
set mcon.w           0.17
set mcon.space       0.19
set m1.w             0.14
set m1.space         0.14
set via1.w           0.26
set m2.w             0.14
set m2.space         0.14
set via2.w           0.28
set m3.w             0.30
set m3.space         0.30
set m3.area          0.24
set nwell.enc_tap    0.18
set diff.space       0.27

#--- Guard ring and routing, um ----------------------------------------------

# Keep the ring gap (devices' diffusion to the ring's inner edge) wide enough for a metal1 strap and
# a via1 between the devices and the ring's own metal1.
set ring.gap         0.80

# routing straps
set route.m2_w       0.40
set route.m1_w       0.40
set route.li_w       0.20
set route.m3_w       0.40
set route.pin_l      1.00

# gap between two primitive cells placed side by side in a block, ring to ring
set route.cell_gap   2.00

#--- Bipolar unit ------------------------------------------------------------

# The kit's fixed-layout substrate PNP is placed by Magic's own generator. Positions are in the
# unit's own coordinates, um, read off the kit cell's labels and layers.
set device.pnp.gencell   sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68
set device.pnp.model     sky130_fd_pr__pnp_05v5_W0p68L0p68
set device.pnp.pitch     3.72
set device.pnp.diff      {0.13 0.13 3.85 3.85}
set device.pnp.emitter   {1.99 1.99}
set device.pnp.bridge    {2.90 1.90 3.50 2.10}

#--- MOS devices -------------------------------------------------------------

# Magic's own generator draws each device, one finger, with its gate contact on top only, so that
# source and drain leave downward and the gate upward. The types name the generated cell's layers,
# from which a primitive reads where the channel and the contacts landed.
set device.mos.options   {nf 1 guard 0 topc 1 botc 0}
set device.pmos.gencell  sky130::sky130_fd_pr__pfet_01v8
set device.pmos.model    sky130_fd_pr__pfet_01v8
set device.pmos.wmin     0.42
set device.pmos.lmin     0.15
set device.pmos.channel  pmos
set device.pmos.diff     pdiff
set device.pmos.sdc      pdiffc
set device.pmos.gatec    polycont
set device.nmos.gencell  sky130::sky130_fd_pr__nfet_01v8
set device.nmos.model    sky130_fd_pr__nfet_01v8
set device.nmos.wmin     0.42
set device.nmos.lmin     0.15
set device.nmos.channel  nmos
set device.nmos.diff     ndiff
set device.nmos.sdc      ndiffc
set device.nmos.gatec    polycont

#--- High-ohmic poly resistor ------------------------------------------------

# Magic's own generator draws each segment as one vertical strip with a contact head at each end.
# The generator takes the length between the heads and centres the strip on its origin. The pitch
# is the strip's width plus the generator's own spacing between resistors. The body type names the
# generated cell's resistor layer, from which a primitive reads where the body and its metal1 pads
# landed. The least length is 0.51 um, not the generator's 0.50 um, because the generator draws
# the body 0.16 um shorter and Magic's DRC holds the body to 0.35 um in both directions.
set device.res.gencell   sky130::sky130_fd_pr__res_xhigh_po_1p41
set device.res.model     sky130_fd_pr__res_xhigh_po_1p41
set device.res.options   {nx 1 m 1 guard 0 vias 1}
set device.res.wmin      1.41
set device.res.wmax      1.41
set device.res.lmin      0.51
set device.res.pitch     1.89
set device.res.well      psub
set device.res.body      xpres
