v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tempco: Box-method tempco of VREF and the IPTAT ratio} -40 -260 0 0 0.4 0.4 {}
T {The bench sweeps -40 to 125 C itself. IPTAT is delivered into a 0.9 V source.} -40 -220 0 0 0.2 0.2 {}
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
* Sweep by operating points, each from the nodeset. A continued .dc temp sweep falls back to
* gmin stepping at most points under signoff's ngspice settings and took 20 min at ss_27.
.control
set num_threads=1
let vref_v  = vector(34)
let iptat_a = vector(34)
let temp_c  = vector(34)
let k = 0
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  op
  let vref_v[k]  = v(vref)
  let iptat_a[k] = i(viptat)
  let temp_c[k]  = $t
  let k = k + 1
end
* box method over the sweep
let last        = length(vref_v) - 1
let span_c      = temp_c[last] - temp_c[0]
let vref_max    = vecmax(vref_v)
let vref_min    = vecmin(vref_v)
let vref_mean   = mean(vref_v)
let tc_ppm      = (vref_max - vref_min) / (vref_mean * span_c) * 1e6
* hottest over coldest
let iptat_ratio = iptat_a[last] / iptat_a[0]
print tc_ppm iptat_ratio vref_min vref_max
echo $&tc_ppm $&iptat_ratio $&vref_min $&vref_max > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
