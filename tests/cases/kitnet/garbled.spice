* kitnet case: garbled line
*------------------------------------------------------------------------------
* garbled.spice  A device line cut short
*------------------------------------------------------------------------------
.subckt garbled ND NG VSS
XM1 ND NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XM2 ND
.ends
