v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {own_library: Loads a model library of its own} -40 -200 0 0 0.4 0.4 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value=CACE\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 30 0 0 {name=l1 lab=GND}
C {devices/res.sym} 120 0 0 0 {name=R1 value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=p2 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 120 30 0 0 {name=l2 lab=GND}

C {devices/code_shown.sym} -40 160 0 0 {name=SETUP
only_toplevel=false
value=".lib models/typical.lib tt
.include CACE\{DUT_path\}
"}
C {devices/code_shown.sym} 400 160 0 0 {name=CONTROL
only_toplevel=false
value=".control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
print supply_ua
.endc
"}
