* kitnet case: ideal element
*------------------------------------------------------------------------------
* ideal_element.spice  An ideal resistor among kit devices
*------------------------------------------------------------------------------
.subckt ideal_element ND NG VSS
XM1 ND NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
R1 ND VSS 10k
.ends
