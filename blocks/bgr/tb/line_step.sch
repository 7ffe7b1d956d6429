v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_step: VREF recovery from 10% steps of the supply} -40 -260 0 0 0.4 0.4 {}
T {VDD steps 0.18 V up from vdd and back, then 0.18 V down and back, each in 1 us.} -40 -220 0 0 0.2 0.2 {}
T {IPTAT is delivered into a 0.9 V source.} -40 -195 0 0 0.2 0.2 {}
C {bgr.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 300 80 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 400 -20 0 1 {name=p2 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 20 0 1 {name=p3 sig_type=std_logic lab=IPTAT}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="PWL(0 CACE\{vdd\} \{rise_s\} CACE\{vdd\} \{rise_s+ramp_s\} \{vdd+0.18\} \{back_s\} \{vdd+0.18\} \{back_s+ramp_s\} CACE\{vdd\} \{fall_s\} CACE\{vdd\} \{fall_s+ramp_s\} \{vdd-0.18\} \{home_s\} \{vdd-0.18\} \{home_s+ramp_s\} CACE\{vdd\})" savecurrent=false}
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
* Supply steps. Each level is 0.18 V (10% of the nominal 1.8 V) from vdd, written
* \{vdd+0.18\} rather than a fixed 1.98 V, so that the bench follows the supply it is given.
* VREF settles to 10 uV within 120 us of a step at ss -40 C and ff 125 C, so each hold
* is 150 us. The run ends with the last return, which no figure reads.
* Limit the step to 2 us. The kit's xhigh_po resistors are behavioural and cost some
* 8 ms a Newton iteration, so a finer limit soon takes a run past 20 s.
.param ramp_s=1u hold_s=150u step_s=2u
.param rise_s=20u
.param back_s=\{rise_s+ramp_s+hold_s\}
.param fall_s=\{back_s+ramp_s+hold_s\}
.param home_s=\{fall_s+ramp_s+hold_s\}
.param stop_s=\{home_s+ramp_s\}
.csparam ramp_s=\{ramp_s\}
.csparam hold_s=\{hold_s\}
.csparam step_s=\{step_s\}
.csparam rise_s=\{rise_s\}
.csparam back_s=\{back_s\}
.csparam fall_s=\{fall_s\}
.csparam home_s=\{home_s\}
.csparam stop_s=\{stop_s\}
* peak deviation and 1% recovery of VREF after each step
.control
set num_threads=1
alterparam nodeset_temp=$temp
reset
tran $&step_s $&stop_s 0 $&step_s
* one window a step, from the start of its ramp to the next change of VDD
let vref_v  = v(vref)
let index   = vector(length(time))
let from_s  = vector(2)
let until_s = vector(2)
let from_s[0]  = rise_s
let until_s[0] = back_s
let from_s[1]  = fall_s
let until_s[1] = home_s
* A window keeps these failing values unless VREF drifts less than a tenth of the band over
* the last quarter of its hold and every figure is a number. NaN fails each comparison.
let peak_each_mv     = vector(2) * 0 + 1e4
let recovery_each_us = vector(2) * 0 + 1e4
let w = 0
while w < 2
  let window    = (time ge from_s[w]) * (time le until_s[w])
  let tail      = (time ge until_s[w] - hold_s / 4) * window
  let last      = vecmax((time le until_s[w]) * index)
  let settled_v = vref_v[last]
  let band_v    = 0.01 * settled_v
  let deviation = abs(vref_v - settled_v)
  let peak_v    = vecmax(deviation * window)
  let drift_v   = vecmax(deviation * tail)
  * last sample outside the band, then the band crossing after it
  let k       = vecmax((deviation gt band_v) * window * index)
  let recovery_s = 0
  if k > 0
    let leave_s    = time[k] + (deviation[k] - band_v) / (deviation[k] - deviation[k+1]) * (time[k+1] - time[k])
    let recovery_s = leave_s - from_s[w] - ramp_s
  end
  if recovery_s < 0
    let recovery_s = 0
  end
  if settled_v gt 0 and drift_v le band_v / 10 and peak_v ge 0 and recovery_s ge 0
    let peak_each_mv[w]     = peak_v * 1e3
    let recovery_each_us[w] = recovery_s * 1e6
  end
  let w = w + 1
end
let peak_up_mv       = peak_each_mv[0]
let peak_down_mv     = peak_each_mv[1]
let recovery_up_us   = recovery_each_us[0]
let recovery_down_us = recovery_each_us[1]
let peak_mv          = vecmax(peak_each_mv)
let recovery_us      = vecmax(recovery_each_us)
print peak_mv recovery_us peak_up_mv peak_down_mv recovery_up_us recovery_down_us
echo $&peak_mv $&recovery_us $&peak_up_mv $&peak_down_mv $&recovery_up_us $&recovery_down_us > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
