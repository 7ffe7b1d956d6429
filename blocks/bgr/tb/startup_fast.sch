v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup_fast: VREF start-up from the all-off state, 1 us supply ramp} -40 -260 0 0 0.4 0.4 {}
T {VDD ramps from 0 V to vdd in 1 us, and the run lasts 400 us past the ramp.} -40 -220 0 0 0.2 0.2 {}
T {IPTAT is delivered into a source at half of VDD.} -40 -195 0 0 0.2 0.2 {}
C {bgr.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 300 80 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 400 -20 0 1 {name=p2 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 20 0 1 {name=p3 sig_type=std_logic lab=IPTAT}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="PWL(0 0 \{ramp_s\} CACE\{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 540 0 0 0 {name=Viptat value="PWL(0 0 \{ramp_s\} \{vdd/2\})" savecurrent=false}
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
value="* The run starts from the operating point with VDD at 0 V. It sets no nodeset, initial
* condition or uic, so the start-up circuit alone must bring the core up.
* IPTAT follows half of VDD. A fixed 0.9 V would forward-bias the drain junction of
* the IPTAT device while VDD is still low.
.param ramp_s=1u
.param hold_s=400u
.param stop_s=\{ramp_s+hold_s\}
.csparam ramp_s=\{ramp_s\}
.csparam stop_s=\{stop_s\}
* The longest step is the run's length over points, set by count rather than by time,
* so that each run has a bounded number of points: 200 on the 10 us and 1 us ramps, about
* 2 us each, and 1400 on the 1 ms ramp, about 1 us. With 2 us steps on the 1 ms ramp, three
* of 41 runs at tt_m40 ended on the resistor model's spurious solutions while the kick held
* PG low near 1.15 V of VDD. The tran step of 10 ps only sets the first step (0.1 ps). A
* longer first step fails Newton at the all-off point several times over.
.param points=200
.csparam step_s=\{stop_s/points\}
* Use Gear integration. The trapezoidal rule leaves an undamped sawtooth of up to 15 mV
* on VREF after the start-up kick, which the 1% band would count as unsettled.
.option method=gear
* Loosen vntol to 0.1 mV and abstol to 10 pA. With the defaults, Newton fails again and
* again while VDD is a few millivolts, at 125 C above all, and one run took 200 s. The 1%
* band on VREF is 6 mV, 60 times vntol.
.option vntol=1e-4 abstol=1e-11
* Tighten reltol to 1e-4, as on the 10 us ramp, where 1e-3 ended runs on the resistor
* model's spurious solutions once the netlist's lines came in another order.
.option reltol=1e-4
* settling of VREF into 1% of its value at the end of the run
.control
set num_threads=1
tran 10p $&stop_s 0 $&step_s
let vref_v     = v(vref)
let index      = vector(length(time))
let last       = length(time) - 1
let final_v    = vref_v[last]
let band_v     = 0.01 * final_v
let deviation  = abs(vref_v - final_v)
* These failing values stay unless the final VREF lies within 0.45 to 0.75 V, which
* a reference that never started misses. NaN fails each comparison.
let vref_final = final_v
let t_out_us   = 1e4
let settle_us  = 1e4
if final_v ge 0.45 and final_v le 0.75
  * last sample outside the band, then the band crossing after it
  let k       = vecmax((deviation gt band_v) * index)
  let t_out_s = 0
  if deviation[k] gt band_v
    let t_out_s = time[k] + (deviation[k] - band_v) / (deviation[k] - deviation[k+1]) * (time[k+1] - time[k])
  end
  let t_out_us  = t_out_s * 1e6
  let settle_us = 0
  if t_out_s gt ramp_s
    let settle_us = (t_out_s - ramp_s) * 1e6
  end
end
print settle_us vref_final t_out_us
echo $&settle_us $&vref_final $&t_out_us > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/CACE\{filename\}_wave_CACE\{N\}.txt v(vref) v(vdd)
.endc
"}
