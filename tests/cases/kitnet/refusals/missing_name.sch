v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {missing_name: L of M1 names a size that the sizing record lacks} -300 -160 0 0 0.3 0.3 {}
C {waskel/nmos4.sym} 0 0 0 0 {name=M1 W=n_w_um L=absent_l_um m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=ND sim_pinnumber=1}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=NG sim_pinnumber=2}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=VSS sim_pinnumber=3}
