v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {op: Amplifier tail headroom and VREF at one operating point} -40 -260 0 0 0.4 0.4 {}
T {The tail XMT of the amplifier bgr_amp sits between VDD and OTAS. Run it with --schematic, which keeps the device names.} -40 -220 0 0 0.2 0.2 {}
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
value="* models, temperature, supply and the cell, for CACE (signoff supplies its own)
.lib CACE\{root\}/build/sky130/models/corners.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
"}
C {devices/code_shown.sym} 400 160 0 0 {name=CONTROL
only_toplevel=false
value="* Start each solution near the working point at the run's temperature. The kit's xhigh_po
* model admits a spurious solution with VB at kilovolts, where its resistance turns
* negative, and an operating point guided by guesses for another temperature can land
* there. The guesses are straight lines through the tt working points at -40, 27 and
* 125 C, set from the temperature by alterparam and reset. Inner nets are named as in
* the schematic (x1.x1.va), so the extracted cell will need its own names.
* Tighten reltol. The default 1e-3 lets an operating point stop some 50 uV from the
* solution, about 1% of the tempco span.
.option reltol=1e-5
.param nodeset_temp=27
.nodeset v(vref)=\{0.6129-0.000001*(nodeset_temp-27)\}
.nodeset v(x1.pg)=\{0.5001+0.001124*(nodeset_temp-27)\}
.nodeset v(x1.x1.va)=\{0.6871-0.001775*(nodeset_temp-27)\}
.nodeset v(x1.x1.vb)=\{0.6886-0.001776*(nodeset_temp-27)\}
.nodeset v(x1.x1.ve2)=\{0.6316-0.001957*(nodeset_temp-27)\}
.nodeset v(x1.x1.ta)=\{0.4141-0.001069*(nodeset_temp-27)\}
.nodeset v(x1.x1.tb)=\{0.4146-0.001069*(nodeset_temp-27)\}
.nodeset v(x1.x1.pb)=\{0.7518+0.001443*(nodeset_temp-27)\}
.nodeset v(x1.x1.mg)=\{0.4758-0.000848*(nodeset_temp-27)\}
.nodeset v(x1.x1.otas)=\{1.4182-0.002427*(nodeset_temp-27)\}
.nodeset v(x1.x1.otaa)=\{0.7221-0.000043*(nodeset_temp-27)\}
.nodeset v(x1.x1.otad)=\{0.5584+0.000824*(nodeset_temp-27)\}
.nodeset v(x1.x1.suz)=0 v(x1.x1.suw)=1.8
* tail headroom, VREF and the start-up clamp
.control
set num_threads=1
alterparam nodeset_temp=$temp
reset
op
* The kit pfet is a subcircuit around one M device, which carries the tail's vdsat.
let tail_vsd_v    = v(vdd) - v(x1.x1.otas)
let tail_vdsat_v  = abs(@m.x1.x1.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_v = tail_vsd_v - tail_vdsat_v
let vref          = v(vref)
* PG and the clamp tap ST, where the start-up device's source sits
let pg_v          = v(x1.pg)
let st_v          = v(x1.x1.st)
print tail_vsd_v tail_vdsat_v tail_margin_v vref pg_v st_v
echo $&tail_vsd_v $&tail_vdsat_v $&tail_margin_v $&vref $&pg_v $&st_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
