* kitnet case: sg13g2 rhigh sized in um
*------------------------------------------------------------------------------
* rhigh_in_um.spice  An rhigh with um sizes on sg13g2
*------------------------------------------------------------------------------
.subckt rhigh_in_um RP RM VSS
XR1 RP RM VSS rhigh W=0.5 L=10 m=1
.ends
