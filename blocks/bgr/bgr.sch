v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr: sub-1 V Banba band-gap reference, amplifier output strapped to the mirror gates} -240 -200 0 0 0.4 0.4 {}
C {bgr/bgr_core.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 100 20 0 1 {name=l4 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l5 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -100 20 0 0 {name=l6 sig_type=std_logic lab=PG}
C {devices/iopin.sym} -240 -120 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -240 -90 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -240 -60 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/iopin.sym} -240 -30 0 0 {name=p4 lab=IPTAT sim_pinnumber=4}
