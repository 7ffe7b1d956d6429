v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rhigh_width: an rhigh 1 um wide, a width with no sky130 model} -300 -160 0 0 0.3 0.3 {}
C {waskel/rhigh.sym} 0 0 0 0 {name=R1 W=r_odd_w_um L=r_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=RP sim_pinnumber=1}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=RM sim_pinnumber=2}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=VSS sim_pinnumber=3}
