* kitnet case: largest sg13g2 length
*------------------------------------------------------------------------------
* sg13g2_length_ceiling.spice  w at 1 mm, the largest length taken
*------------------------------------------------------------------------------
.subckt sg13g2_length_ceiling RP RM VSS
XR1 RP RM VSS rhigh w=1e-3 l=10u m=1
.ends
