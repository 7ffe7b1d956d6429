* bgr_bias hand-match case
*------------------------------------------------------------------------------
* bgr_bias.spice  The beta-multiplier's netlist as the schematic gives it
*------------------------------------------------------------------------------
.subckt bgr_bias VDD VSS PB MG MS IPTAT SUW
*.PININFO VDD:B VSS:B PB:B MG:B MS:B IPTAT:B SUW:B
XPM1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=10 m=1
XPM2 MG PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=10 m=1
XNM1 MG MG VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 m=1
XNM2 PB MG MS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 m=8
XPI IPTAT PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=10 m=2
XPR SUW PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
.ends
