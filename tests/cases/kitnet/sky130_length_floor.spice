* kitnet case: smallest sky130 length
*------------------------------------------------------------------------------
* sky130_length_floor.spice  W at 0.01 um, the smallest length taken
*------------------------------------------------------------------------------
.subckt sky130_length_floor ND NG VSS
XM1 ND NG VSS VSS sky130_fd_pr__nfet_01v8 W=0.01 L=0.15 m=1
.ends
