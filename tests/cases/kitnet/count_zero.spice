* kitnet case: zero count
*------------------------------------------------------------------------------
* count_zero.spice  m=0, one short of the smallest count
*------------------------------------------------------------------------------
.subckt count_zero ND NG VSS
XM1 ND NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=0
.ends
