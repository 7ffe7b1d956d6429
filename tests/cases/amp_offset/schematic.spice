* bgr_amp hand-offset case
*------------------------------------------------------------------------------
* schematic.spice  The amplifier's netlist as the schematic gives it
*------------------------------------------------------------------------------
.subckt bgr_amp VDD VSS TA TB PB AOUT OTAS OTAA OTAD
*.PININFO VDD:B VSS:B TA:B TB:B PB:B AOUT:B OTAS:B OTAA:B OTAD:B
XMT OTAS PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=10 m=4
XMA OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 W=96 L=10 m=1
XMB OTAB TB OTAS VDD sky130_fd_pr__pfet_01v8 W=96 L=10 m=1
XNA[1] NA_[1] OTAA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNA[2] NA_[2] OTAA NA_[1] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNA[3] NA_[3] OTAA NA_[2] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNA[4] NA_[4] OTAA NA_[3] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNA_5 OTAA OTAA NA_[4] VSS sky130_fd_pr__nfet_01v8 W=8 L=4 m=1
XNC[1] NC_[1] OTAA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNC[2] NC_[2] OTAA NC_[1] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNC[3] NC_[3] OTAA NC_[2] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNC[4] NC_[4] OTAA NC_[3] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNC_5 OTAD OTAA NC_[4] VSS sky130_fd_pr__nfet_01v8 W=8 L=4 m=1
XNB[1] NB_[1] OTAB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNB[2] NB_[2] OTAB NB_[1] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNB[3] NB_[3] OTAB NB_[2] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNB[4] NB_[4] OTAB NB_[3] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNB_5 OTAB OTAB NB_[4] VSS sky130_fd_pr__nfet_01v8 W=8 L=4 m=1
XNO[1] NO_[1] OTAB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNO[2] NO_[2] OTAB NO_[1] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNO[3] NO_[3] OTAB NO_[2] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNO[4] NO_[4] OTAB NO_[3] VSS sky130_fd_pr__nfet_01v8 W=2 L=20 m=1
XNO_5 AOUT OTAB NO_[4] VSS sky130_fd_pr__nfet_01v8 W=8 L=4 m=1
XPD[1] PD_[1] OTAD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 m=1
XPD[2] PD_[2] OTAD PD_[1] VDD sky130_fd_pr__pfet_01v8 W=2 L=20 m=1
XPD_3 OTAD OTAD PD_[2] VDD sky130_fd_pr__pfet_01v8 W=8 L=4 m=1
XPO[1] PO_[1] OTAD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 m=1
XPO[2] PO_[2] OTAD PO_[1] VDD sky130_fd_pr__pfet_01v8 W=2 L=20 m=1
XPO_3 AOUT OTAD PO_[2] VDD sky130_fd_pr__pfet_01v8 W=8 L=4 m=1
.ends
