* bgr_mirror hand-match case
*------------------------------------------------------------------------------
* bgr_mirror.spice  The core mirror's netlist as the schematic gives it
*------------------------------------------------------------------------------
.subckt bgr_mirror VDD PG VA VB VREF SUT SUK
*.PININFO VDD:B PG:B VA:B VB:B VREF:B SUT:B SUK:B
XP1[1] P1_[1] PG VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP1[2] P1_[2] PG P1_[1] VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP1[3] P1_[3] PG P1_[2] VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP1_4 VA PG P1_[3] VDD sky130_fd_pr__pfet_01v8 W=32 L=4 m=1
XP2[1] P2_[1] PG VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP2[2] P2_[2] PG P2_[1] VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP2[3] P2_[3] PG P2_[2] VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP2_4 VB PG P2_[3] VDD sky130_fd_pr__pfet_01v8 W=32 L=4 m=1
XP3[1] P3_[1] PG VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP3[2] P3_[2] PG P3_[1] VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP3[3] P3_[3] PG P3_[2] VDD sky130_fd_pr__pfet_01v8 W=8 L=20 m=1
XP3_4 VREF PG P3_[3] VDD sky130_fd_pr__pfet_01v8 W=32 L=4 m=1
XPT[1] PT_[1] PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
XPT[2] PT_[2] PG PT_[1] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
XPT[3] PT_[3] PG PT_[2] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
XPT[4] PT_[4] PG PT_[3] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
XPT[5] PT_[5] PG PT_[4] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
XPT[6] PT_[6] PG PT_[5] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
XPT[7] PT_[7] PG PT_[6] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
XPT[8] SUT PG PT_[7] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
XPK SUK PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=1
.ends
