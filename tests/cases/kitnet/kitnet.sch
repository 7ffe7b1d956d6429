v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitnet: one instance of each generic symbol, sizes bound from netlist/kitnet.KIT.sizing} -300 -260 0 0 0.3 0.3 {}
C {waskel/nmos4.sym} 0 0 0 0 {name=M1 W=n_w_um L=n_l_um m=2 spiceprefix=X}
C {waskel/pmos4.sym} 200 0 0 0 {name=M2 W=p_w_um L=p_l_um m=p_m spiceprefix=X}
C {waskel/qdiode.sym} 400 0 0 0 {name=Q1 m=8 spiceprefix=X}
C {waskel/rhigh.sym} 600 0 0 0 {name=R1 W=r_w_um L=r_l_um m=1 spiceprefix=X}
C {waskel/cmim.sym} 800 0 0 0 {name=C1 W=c_w_um L=c_l_um m=c_m spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 620 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=CB}
C {devices/iopin.sym} -300 -220 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 -190 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=ND sim_pinnumber=3}
C {devices/iopin.sym} -300 -130 0 0 {name=p4 lab=NG sim_pinnumber=4}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=PD sim_pinnumber=5}
C {devices/iopin.sym} -300 -70 0 0 {name=p6 lab=PG sim_pinnumber=6}
C {devices/iopin.sym} -300 -40 0 0 {name=p7 lab=QA sim_pinnumber=7}
C {devices/iopin.sym} -300 -10 0 0 {name=p8 lab=RP sim_pinnumber=8}
C {devices/iopin.sym} -300 20 0 0 {name=p9 lab=RM sim_pinnumber=9}
C {devices/iopin.sym} -300 50 0 0 {name=p10 lab=CT sim_pinnumber=10}
C {devices/iopin.sym} -300 80 0 0 {name=p11 lab=CB sim_pinnumber=11}
