v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop: Return ratio of the band-gap loop from a Tian probe} -40 -300 0 0 0.4 0.4 {}
T {The probe sits between the amplifier output AOUT and the mirror gates PG. Vprobe injects a voltage in series,} -40 -260 0 0 0.2 0.2 {}
T {Iprobe a current into AOUT. Both are 0 at DC, so the loop is closed at its working point.} -40 -235 0 0 0.2 0.2 {}
C {bgr_loop.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 300 80 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 400 -20 0 1 {name=p2 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 20 0 1 {name=p3 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} 200 -20 0 0 {name=p6 sig_type=std_logic lab=AOUT}
C {devices/lab_pin.sym} 200 20 0 0 {name=p7 sig_type=std_logic lab=PG}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value=CACE\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 540 0 0 0 {name=Viptat value=0.9 savecurrent=false}
C {devices/lab_pin.sym} 540 -30 0 0 {name=p5 sig_type=std_logic lab=IPTAT}
C {devices/gnd.sym} 540 30 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 100 -100 0 0 {name=Vprobe value="0 AC 0" savecurrent=false}
C {devices/lab_pin.sym} 100 -130 0 0 {name=p8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 100 -70 0 0 {name=p9 sig_type=std_logic lab=AOUT}
C {devices/isource.sym} 100 100 0 0 {name=Iprobe value="0 AC 0"}
C {devices/lab_pin.sym} 100 70 0 0 {name=p10 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 100 130 0 0 {name=p11 sig_type=std_logic lab=AOUT}
C {devices/code_shown.sym} -40 200 0 0 {name=SETUP
only_toplevel=false
value="* models, temperature, supply and the cell, for CACE (signoff supplies its own)
.lib CACE\{root\}/build/sky130/models/corners.lib.spice CACE\{corner\}
* The loop view bgr_loop, netlisted by make build, since CACE netlists bgr alone.
.include CACE\{root\}/build/sky130/netlist/bgr_loop.spice
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
"}
C {devices/code_shown.sym} 400 200 0 0 {name=CONTROL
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
.nodeset v(pg)=\{0.5001+0.001124*(nodeset_temp-27)\}
.nodeset v(aout)=\{0.5001+0.001124*(nodeset_temp-27)\}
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
.control
set num_threads=1
alterparam nodeset_temp=$temp
reset
* Voltage injection, then current injection. The sweeps start at 1 mHz, because the
* loop's dominant pole lies near 2 Hz and dc_gain_db is read at the first point.
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 1m 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1m 1g
* Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(aout) / ac1.v(pg)
let ti = -(1 + ac2.i(vprobe)) / ac2.i(vprobe)
let t  = (tv * ti - 1) / (tv + ti + 2)
let t_db  = db(t)
let t_deg = cph(t) * 180 / pi
let dc_gain_db = t_db[0]
* Margin 180 + phase at each downward unity crossing, interpolated in log frequency and
* brought within -180 to 180 degrees. A crossing with the phase ahead, as in a loop whose
* sense is inverted, so shows a negative margin. The least margin and its frequency are reported.
let f = real(frequency)
let n = length(t_db)
let k = 1
let pm_deg = 1e9
let ugf_hz = 0
while k < n
  let upper = t_db[k-1]
  let lower = t_db[k]
  if upper >= 0 and lower < 0
    let x = upper / (upper - lower)
    let crossing_hz = 10^(log10(f[k-1]) + x * (log10(f[k]) - log10(f[k-1])))
    let margin_deg = 180 + t_deg[k-1] + x * (t_deg[k] - t_deg[k-1])
    while margin_deg > 180
      let margin_deg = margin_deg - 360
    end
    while margin_deg <= -180
      let margin_deg = margin_deg + 360
    end
    if margin_deg < pm_deg
      let pm_deg = margin_deg
      let ugf_hz = crossing_hz
    end
  end
  let k = k + 1
end
* no unity crossing
if pm_deg > 1e8
  let pm_deg = -1e3
end
print pm_deg ugf_hz dc_gain_db
echo $&pm_deg $&ugf_hz $&dc_gain_db > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/CACE\{filename\}_curve_CACE\{N\}.txt t_db t_deg
.endc
"}
