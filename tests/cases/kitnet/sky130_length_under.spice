* kitnet case: sky130 length under the floor
*------------------------------------------------------------------------------
* sky130_length_under.spice  W at 0.0099 um, read as metres
*------------------------------------------------------------------------------
.subckt sky130_length_under ND NG VSS
XM1 ND NG VSS VSS sky130_fd_pr__nfet_01v8 W=0.0099 L=0.15 m=1
.ends
