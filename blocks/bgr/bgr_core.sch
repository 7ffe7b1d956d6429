v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_core: Banba band-gap core, amplifier output AOUT and mirror gates PG apart} 0 -220 0 0 0.5 0.5 {}
T {mirror, start-up sense copy and kick} -60 -130 0 0 0.35 0.35 {}
C {bgr/bgr_mirror.sym} 0 160 0 0 {name=xmirror}
C {devices/lab_pin.sym} 0 20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -100 160 0 0 {name=l2 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 100 80 0 1 {name=l3 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 100 120 0 1 {name=l4 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 100 160 0 1 {name=l5 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 100 200 0 1 {name=l6 sig_type=std_logic lab=SUT}
C {devices/lab_pin.sym} 100 240 0 1 {name=l7 sig_type=std_logic lab=SUK}
T {diodes} 300 -130 0 0 0.35 0.35 {}
C {bgr/bgr_qarray.sym} 360 0 0 0 {name=xQ}
C {devices/lab_pin.sym} 330 -60 0 0 {name=l25 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 390 -60 0 1 {name=l26 sig_type=std_logic lab=VE2}
C {devices/lab_pin.sym} 360 60 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {resistor string} 660 -130 0 0 0.35 0.35 {}
C {bgr/bgr_res.sym} 720 160 0 0 {name=xres}
C {devices/lab_pin.sym} 620 80 0 0 {name=l28 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 620 120 0 0 {name=l29 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 620 160 0 0 {name=l30 sig_type=std_logic lab=VE2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l31 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 620 240 0 0 {name=l32 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 820 120 0 1 {name=l33 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 820 160 0 1 {name=l34 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 820 200 0 1 {name=l35 sig_type=std_logic lab=MS}
C {devices/lab_pin.sym} 720 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {amplifier} 1020 -130 0 0 0.35 0.35 {}
C {bgr/bgr_amp.sym} 1080 100 0 0 {name=xamp}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 60 0 0 {name=l51 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 980 100 0 0 {name=l52 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 980 140 0 0 {name=l53 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1180 40 0 1 {name=l54 sig_type=std_logic lab=AOUT}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l55 sig_type=std_logic lab=OTAS}
C {devices/lab_pin.sym} 1180 120 0 1 {name=l56 sig_type=std_logic lab=OTAA}
C {devices/lab_pin.sym} 1180 160 0 1 {name=l57 sig_type=std_logic lab=OTAD}
T {beta-multiplier and PTAT output} 1380 -130 0 0 0.35 0.35 {}
C {bgr/bgr_bias.sym} 1440 160 0 0 {name=xbias}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 120 0 0 {name=l111 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1340 160 0 0 {name=l112 sig_type=std_logic lab=MG}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l113 sig_type=std_logic lab=MS}
C {devices/lab_pin.sym} 1540 140 0 1 {name=l114 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} 1540 180 0 1 {name=l115 sig_type=std_logic lab=SUW}
T {start-up} 1740 -130 0 0 0.35 0.35 {}
T {MS pulls PG toward ST, the middle of R3, so the kick stops near the working point} 1740 1860 0 0 0.2 0.2 {}
C {waskel/pmos4.sym} 1800 160 0 0 {name=PC1 W=sense_w_um L=sense_l_um m=sense_vref_m spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l133 sig_type=std_logic lab=SUH}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l134 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l135 sig_type=std_logic lab=SUT}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 1800 320 0 0 {name=PC2 W=sense_w_um L=sense_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l137 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l138 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l139 sig_type=std_logic lab=SUT}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {waskel/nmos4.sym} 1800 480 0 0 {name=NSD W=sense_load_w_um L=sense_load_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l141 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l142 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {waskel/nmos4.sym} 1800 640 0 0 {name=NSH W=sense_load_w_um L=sense_load_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l145 sig_type=std_logic lab=SUH}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l146 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {waskel/nmos4.sym} 1800 800 0 0 {name=NR W=logic_w_um L=logic_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l149 sig_type=std_logic lab=SUW}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l150 sig_type=std_logic lab=SUH}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {waskel/pmos4.sym} 1800 1120 0 0 {name=PZ W=logic_w_um L=logic_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l157 sig_type=std_logic lab=SUZ}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l158 sig_type=std_logic lab=SUW}
C {devices/lab_pin.sym} 1820 1090 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {waskel/nmos4.sym} 1800 1280 0 0 {name=NZ W=logic_w_um L=logic_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l161 sig_type=std_logic lab=SUZ}
C {devices/lab_pin.sym} 1780 1280 0 0 {name=l162 sig_type=std_logic lab=SUW}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {waskel/nmos4.sym} 1800 1440 0 0 {name=MS W=startup_w_um L=startup_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 1 {name=l165 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1780 1440 0 0 {name=l166 sig_type=std_logic lab=SUZ}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l167 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1820 1440 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {waskel/nmos4.sym} 1800 1760 0 0 {name=NK W=logic_w_um L=logic_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l173 sig_type=std_logic lab=SUK}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l174 sig_type=std_logic lab=SUZ}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l175 sig_type=std_logic lab=MG}
C {devices/lab_pin.sym} 1820 1760 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {compensation} 2100 -130 0 0 0.35 0.35 {}
C {waskel/cmim.sym} 2160 0 0 0 {name=CC W=cc_w_um L=cc_l_um m=cc_m spiceprefix=X}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l177 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=IPTAT sim_pinnumber=4}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=AOUT sim_pinnumber=5}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=PG sim_pinnumber=6}
