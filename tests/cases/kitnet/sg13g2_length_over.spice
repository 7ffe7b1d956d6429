* kitnet case: sg13g2 length over the ceiling
*------------------------------------------------------------------------------
* sg13g2_length_over.spice  w at 1.01 mm, read as um
*------------------------------------------------------------------------------
.subckt sg13g2_length_over RP RM VSS
XR1 RP RM VSS rhigh w=1.01e-3 l=10u m=1
.ends
