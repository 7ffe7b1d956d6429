v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_bias: the band-gap's beta-multiplier on PB and MG, PTAT output IPTAT and pull-up PR on SUW} -300 -220 0 0 0.4 0.4 {}
T {beta-multiplier, NM2 of K units with its source on MS} 200 -10 0 0 0.35 0.35 {}
T {PTAT output PI to IPTAT} 200 630 0 0 0.35 0.35 {}
T {start-up pull-up PR to SUW} 200 790 0 0 0.35 0.35 {}
C {waskel/pmos4.sym} 0 0 0 0 {name=PM1 W=bias_w_um L=bias_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 0 160 0 0 {name=PM2 W=bias_w_um L=bias_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=MG}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {waskel/nmos4.sym} 0 320 0 0 {name=NM1 W=multiplier_w_um L=multiplier_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=MG}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=MG}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {waskel/nmos4.sym} 0 480 0 0 {name=NM2 W=multiplier_w_um L=multiplier_l_um m=multiplier_k spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=MG}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=MS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {waskel/pmos4.sym} 0 640 0 0 {name=PI W=bias_w_um L=bias_l_um m=iptat_m spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {waskel/pmos4.sym} 0 800 0 0 {name=PR W=sense_tail_w_um L=sense_tail_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=SUW}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=PB sim_pinnumber=3}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=MG sim_pinnumber=4}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=MS sim_pinnumber=5}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=IPTAT sim_pinnumber=6}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=SUW sim_pinnumber=7}
