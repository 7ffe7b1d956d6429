* kitnet case: generic device left
*------------------------------------------------------------------------------
* generic_left.spice  An nmos4 left unmapped in a sky130 netlist
*------------------------------------------------------------------------------
.subckt generic_left ND NG VSS
XM1 ND NG VSS VSS nmos4 W=2 L=1 m=1
.ends
