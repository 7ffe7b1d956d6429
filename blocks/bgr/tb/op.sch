v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {op: Amplifier tail headroom and VREF at one operating point} -40 -260 0 0 0.4 0.4 {}
T {The tail XMT of bgr_core sits between VDD and OTAS. Run it with --schematic, which keeps the device names.} -40 -220 0 0 0.2 0.2 {}
C {bgr.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 300 80 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 400 -20 0 1 {name=p2 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 20 0 1 {name=p3 sig_type=std_logic lab=IPTAT}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value=CACE\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 540 0 0 0 {name=Viptat value=0.9 savecurrent=false}
C {devices/lab_pin.sym} 540 -30 0 0 {name=p5 sig_type=std_logic lab=IPTAT}
C {devices/gnd.sym} 540 30 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} -40 160 0 0 {name=SETUP
only_toplevel=false
value="* models, temperature and the cell, for CACE (signoff supplies its own)
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
"}
C {devices/code_shown.sym} 400 160 0 0 {name=CONTROL
only_toplevel=false
value="* Start the solution at the working point, because the core has a second DC solution
* with VREF near VDD that a cold operating point can find. The inner nets are named as in
* the schematic (x1.x1.va), so the extracted cell will need its own names.
.nodeset v(vref)=0.6 v(x1.pg)=0.75 v(x1.x1.va)=0.68 v(x1.x1.vb)=0.68
.nodeset v(x1.x1.ta)=0.41 v(x1.x1.tb)=0.41 v(x1.x1.pb)=1.2
* tail headroom and VREF
.control
set num_threads=1
op
* The kit pfet is a subcircuit around one M device, which carries the tail's vdsat.
let tail_vsd_v    = v(vdd) - v(x1.x1.otas)
let tail_vdsat_v  = abs(@m.x1.x1.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_v = tail_vsd_v - tail_vdsat_v
let vref          = v(vref)
print tail_vsd_v tail_vdsat_v tail_margin_v vref
echo $&tail_vsd_v $&tail_vdsat_v $&tail_margin_v $&vref > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
