v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_res: the band-gap's resistor string, R2a and R2b split at the taps TA and TB, R3 at ST} 300 -220 0 0 0.4 0.4 {}
T {unit segments: R1 and R3; long segments: R2a, R2b and RM} 660 -130 0 0 0.35 0.35 {}
C {devices/iopin.sym} 300 0 0 0 {name=p1 lab=VA sim_pinnumber=1}
C {devices/iopin.sym} 300 30 0 0 {name=p2 lab=VB sim_pinnumber=2}
C {devices/iopin.sym} 300 60 0 0 {name=p3 lab=VE2 sim_pinnumber=3}
C {devices/iopin.sym} 300 90 0 0 {name=p4 lab=TA sim_pinnumber=4}
C {devices/iopin.sym} 300 120 0 0 {name=p5 lab=TB sim_pinnumber=5}
C {devices/iopin.sym} 300 150 0 0 {name=p6 lab=VREF sim_pinnumber=6}
C {devices/iopin.sym} 300 180 0 0 {name=p7 lab=ST sim_pinnumber=7}
C {devices/iopin.sym} 300 210 0 0 {name=p8 lab=MS sim_pinnumber=8}
C {devices/iopin.sym} 300 240 0 0 {name=p9 lab=VSS sim_pinnumber=9}
C {waskel/rhigh.sym} 720 0 0 0 {name=R1[1:10] W=segment_w_um L=segment_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l100 sig_type=std_logic lab=VB,R1_[1:9]}
C {devices/lab_pin.sym} 720 30 0 0 {name=l101 sig_type=std_logic lab=R1_[1:9],VE2}
C {devices/lab_pin.sym} 740 0 0 1 {name=l102 sig_type=std_logic lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS}
C {waskel/rhigh.sym} 720 160 0 0 {name=R2AT[1:8] W=segment_w_um L=long_segment_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l103 sig_type=std_logic lab=VA,R2AT_[1:7]}
C {devices/lab_pin.sym} 720 190 0 0 {name=l104 sig_type=std_logic lab=R2AT_[1:7],TA}
C {devices/lab_pin.sym} 740 160 0 1 {name=l105 sig_type=std_logic lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS}
C {waskel/rhigh.sym} 720 320 0 0 {name=R2AB[1:12] W=segment_w_um L=long_segment_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l106 sig_type=std_logic lab=TA,R2AB_[1:11]}
C {devices/lab_pin.sym} 720 350 0 0 {name=l107 sig_type=std_logic lab=R2AB_[1:11],VSS}
C {devices/lab_pin.sym} 740 320 0 1 {name=l108 sig_type=std_logic lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS}
C {waskel/rhigh.sym} 720 480 0 0 {name=R2BT[1:8] W=segment_w_um L=long_segment_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l109 sig_type=std_logic lab=VB,R2BT_[1:7]}
C {devices/lab_pin.sym} 720 510 0 0 {name=l110 sig_type=std_logic lab=R2BT_[1:7],TB}
C {devices/lab_pin.sym} 740 480 0 1 {name=l111 sig_type=std_logic lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS}
C {waskel/rhigh.sym} 720 640 0 0 {name=R2BB[1:12] W=segment_w_um L=long_segment_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 0 {name=l112 sig_type=std_logic lab=TB,R2BB_[1:11]}
C {devices/lab_pin.sym} 720 670 0 0 {name=l113 sig_type=std_logic lab=R2BB_[1:11],VSS}
C {devices/lab_pin.sym} 740 640 0 1 {name=l114 sig_type=std_logic lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS}
C {waskel/rhigh.sym} 720 800 0 0 {name=R3[1:48] W=segment_w_um L=segment_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l115 sig_type=std_logic lab=VREF,R3_[1:23],ST,R3_[25:47]}
C {devices/lab_pin.sym} 720 830 0 0 {name=l116 sig_type=std_logic lab=R3_[1:23],ST,R3_[25:47],VSS}
C {devices/lab_pin.sym} 740 800 0 1 {name=l117 sig_type=std_logic lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS,VSS}
C {waskel/rhigh.sym} 720 960 0 0 {name=RM[1:7] W=segment_w_um L=rbm_segment_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 0 {name=l118 sig_type=std_logic lab=MS,RM_[1:6]}
C {devices/lab_pin.sym} 720 990 0 0 {name=l119 sig_type=std_logic lab=RM_[1:6],VSS}
C {devices/lab_pin.sym} 740 960 0 1 {name=l120 sig_type=std_logic lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS}
