* kitnet case: symbolic size left
*------------------------------------------------------------------------------
* symbolic_left.spice  A width still named, not bound
*------------------------------------------------------------------------------
.subckt symbolic_left ND NG VSS
XM1 ND NG VSS VSS sky130_fd_pr__nfet_01v8 W=n_w_um L=1 m=1
.ends
