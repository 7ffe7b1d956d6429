v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_mirror: the band-gap's PMOS mirror on PG, legs VA, VB and VREF, sense copy SUT and kick SUK} -300 -220 0 0 0.4 0.4 {}
T {core mirror, P1 to VA, P2 to VB, P3 to VREF} 200 -10 0 0 0.35 0.35 {}
T {start-up sense copy PT to SUT and kick PK to SUK} 200 950 0 0 0.35 0.35 {}
C {waskel/pmos4.sym} 0 0 0 0 {name=P1[1:3] W=mirror_w_um L=mirror_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=P1_[1:3]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG,PG,PG}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD,P1_[1:2]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD,VDD,VDD}
C {waskel/pmos4.sym} 0 160 0 0 {name=P1_4 W=mirror_cascode_w_um L=mirror_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=P1_[3]}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 0 320 0 0 {name=P2[1:3] W=mirror_w_um L=mirror_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=P2_[1:3]}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=PG,PG,PG}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=VDD,P2_[1:2]}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VDD,VDD,VDD}
C {waskel/pmos4.sym} 0 480 0 0 {name=P2_4 W=mirror_cascode_w_um L=mirror_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=P2_[3]}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 0 640 0 0 {name=P3[1:3] W=mirror_w_um L=mirror_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=P3_[1:3]}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=PG,PG,PG}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=VDD,P3_[1:2]}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VDD,VDD,VDD}
C {waskel/pmos4.sym} 0 800 0 0 {name=P3_4 W=mirror_cascode_w_um L=mirror_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=P3_[3]}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 0 960 0 0 {name=PT[1:8] W=sense_tail_w_um L=sense_tail_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l25 sig_type=std_logic lab=PT_[1:7],SUT}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=PG,PG,PG,PG,PG,PG,PG,PG}
C {devices/lab_pin.sym} 20 930 0 1 {name=l27 sig_type=std_logic lab=VDD,PT_[1:7]}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD}
C {waskel/pmos4.sym} 0 1120 0 0 {name=PK W=sense_tail_w_um L=sense_tail_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l29 sig_type=std_logic lab=SUK}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=PG sim_pinnumber=2}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VA sim_pinnumber=3}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VB sim_pinnumber=4}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VREF sim_pinnumber=5}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=SUT sim_pinnumber=6}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=SUK sim_pinnumber=7}
