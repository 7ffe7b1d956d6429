v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_qarray: the band-gap's 3x3 bipolar array, unit Q1 and 8-unit Q2, base and collector on VSS} -180 -160 0 0 0.3 0.3 {}
C {waskel/qdiode.sym} 0 0 0 0 {name=Q1 m=1 spiceprefix=X}
C {waskel/qdiode.sym} 120 0 0 0 {name=Q2 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 sig_type=std_logic lab=E8}
C {devices/lab_pin.sym} 0 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -160 -100 0 0 {name=p1 lab=E1 sim_pinnumber=1}
C {devices/iopin.sym} -160 -70 0 0 {name=p2 lab=E8 sim_pinnumber=2}
C {devices/iopin.sym} -160 -40 0 0 {name=p3 lab=VSS sim_pinnumber=3}
