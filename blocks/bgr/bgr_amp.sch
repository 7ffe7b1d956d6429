v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_amp: the band-gap's amplifier, PMOS pair on the taps TA and TB, output AOUT} -300 -220 0 0 0.4 0.4 {}
T {tail and input pair} 200 -10 0 0 0.35 0.35 {}
T {NMOS loads, NA and NC on OTAA, NB and NO on OTAB} 200 470 0 0 0.35 0.35 {}
T {PMOS pull-ups, PD on OTAD, PO to AOUT} 200 1750 0 0 0.35 0.35 {}
C {waskel/pmos4.sym} 0 0 0 0 {name=MT W=bias_w_um L=bias_l_um m=tail_m spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=OTAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 0 160 0 0 {name=MA W=pair_a_w_um L=pair_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=OTAA}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=OTAS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 0 320 0 0 {name=MB W=pair_b_w_um L=pair_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=OTAB}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=OTAS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {waskel/nmos4.sym} 0 480 0 0 {name=NA[1:4] W=load_w_um L=load_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=NA_[1:4]}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=OTAA,OTAA,OTAA,OTAA}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=VSS,NA_[1:3]}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VSS,VSS,VSS,VSS}
C {waskel/nmos4.sym} 0 640 0 0 {name=NA_5 W=load_cascode_w_um L=load_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=OTAA}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=OTAA}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=NA_[4]}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {waskel/nmos4.sym} 0 800 0 0 {name=NC[1:4] W=load_w_um L=load_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=NC_[1:4]}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=OTAA,OTAA,OTAA,OTAA}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=VSS,NC_[1:3]}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VSS,VSS,VSS,VSS}
C {waskel/nmos4.sym} 0 960 0 0 {name=NC_5 W=load_cascode_w_um L=load_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=OTAD}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=OTAA}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=NC_[4]}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {waskel/nmos4.sym} 0 1120 0 0 {name=NB[1:4] W=load_w_um L=load_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=NB_[1:4]}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=OTAB,OTAB,OTAB,OTAB}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=VSS,NB_[1:3]}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=VSS,VSS,VSS,VSS}
C {waskel/nmos4.sym} 0 1280 0 0 {name=NB_5 W=load_cascode_w_um L=load_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 sig_type=std_logic lab=OTAB}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=OTAB}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 sig_type=std_logic lab=NB_[4]}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {waskel/nmos4.sym} 0 1440 0 0 {name=NO[1:4] W=load_w_um L=load_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 sig_type=std_logic lab=NO_[1:4]}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=OTAB,OTAB,OTAB,OTAB}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 sig_type=std_logic lab=VSS,NO_[1:3]}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 sig_type=std_logic lab=VSS,VSS,VSS,VSS}
C {waskel/nmos4.sym} 0 1600 0 0 {name=NO_5 W=load_cascode_w_um L=load_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l41 sig_type=std_logic lab=AOUT}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l42 sig_type=std_logic lab=OTAB}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l43 sig_type=std_logic lab=NO_[4]}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {waskel/pmos4.sym} 0 1760 0 0 {name=PD[1:2] W=pullup_w_um L=pullup_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l45 sig_type=std_logic lab=PD_[1:2]}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l46 sig_type=std_logic lab=OTAD,OTAD}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l47 sig_type=std_logic lab=VDD,PD_[1]}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l48 sig_type=std_logic lab=VDD,VDD}
C {waskel/pmos4.sym} 0 1920 0 0 {name=PD_3 W=pullup_cascode_w_um L=pullup_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l49 sig_type=std_logic lab=OTAD}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l50 sig_type=std_logic lab=OTAD}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l51 sig_type=std_logic lab=PD_[2]}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 0 2080 0 0 {name=PO[1:2] W=pullup_w_um L=pullup_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l53 sig_type=std_logic lab=PO_[1:2]}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l54 sig_type=std_logic lab=OTAD,OTAD}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l55 sig_type=std_logic lab=VDD,PO_[1]}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l56 sig_type=std_logic lab=VDD,VDD}
C {waskel/pmos4.sym} 0 2240 0 0 {name=PO_3 W=pullup_cascode_w_um L=pullup_cascode_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l57 sig_type=std_logic lab=AOUT}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l58 sig_type=std_logic lab=OTAD}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l59 sig_type=std_logic lab=PO_[2]}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=TA sim_pinnumber=3}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=TB sim_pinnumber=4}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=PB sim_pinnumber=5}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=AOUT sim_pinnumber=6}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=OTAS sim_pinnumber=7}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=OTAA sim_pinnumber=8}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=OTAD sim_pinnumber=9}
