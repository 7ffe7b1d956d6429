v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line: Line regulation of VREF over the supply range} -40 -260 0 0 0.4 0.4 {}
T {The bench sweeps VDD 10% either side of nominal itself. IPTAT is delivered into a 0.9 V source.} -40 -220 0 0 0.2 0.2 {}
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
* The guesses are parameters here, because each supply point starts from the solution of
* its neighbour. Under ngbehavior=hsa, which tools/bench.tcl and signoff both set, ngspice
* solves every point of a dc sweep afresh from the nodesets, as it does every op, and the
* guesses for 1.8 V then fall back to gmin stepping below about 1.66 V.
.option reltol=1e-5
.param nodeset_temp=27
.param guess_vref = \{0.6129-0.000001*(nodeset_temp-27)\}
.param guess_pg   = \{0.5001+0.001124*(nodeset_temp-27)\}
.param guess_va   = \{0.6871-0.001775*(nodeset_temp-27)\}
.param guess_vb   = \{0.6886-0.001776*(nodeset_temp-27)\}
.param guess_ve2  = \{0.6316-0.001957*(nodeset_temp-27)\}
.param guess_ta   = \{0.4141-0.001069*(nodeset_temp-27)\}
.param guess_tb   = \{0.4146-0.001069*(nodeset_temp-27)\}
.param guess_pb   = \{0.7518+0.001443*(nodeset_temp-27)\}
.param guess_mg   = \{0.4758-0.000848*(nodeset_temp-27)\}
.param guess_otas = \{1.4182-0.002427*(nodeset_temp-27)\}
.param guess_otaa = \{0.7221-0.000043*(nodeset_temp-27)\}
.param guess_otad = \{0.5584+0.000824*(nodeset_temp-27)\}
.param guess_suz  = 0
.param guess_suw  = 1.8
.nodeset v(vref)=\{guess_vref\}
.nodeset v(x1.pg)=\{guess_pg\}
.nodeset v(x1.x1.va)=\{guess_va\}
.nodeset v(x1.x1.vb)=\{guess_vb\}
.nodeset v(x1.x1.ve2)=\{guess_ve2\}
.nodeset v(x1.x1.ta)=\{guess_ta\}
.nodeset v(x1.x1.tb)=\{guess_tb\}
.nodeset v(x1.x1.pb)=\{guess_pb\}
.nodeset v(x1.x1.mg)=\{guess_mg\}
.nodeset v(x1.x1.otas)=\{guess_otas\}
.nodeset v(x1.x1.otaa)=\{guess_otaa\}
.nodeset v(x1.x1.otad)=\{guess_otad\}
.nodeset v(x1.x1.suz)=\{guess_suz\}
.nodeset v(x1.x1.suw)=\{guess_suw\}
* Step the supply 1% at a time from its nominal value up to +10%, then again from the
* nominal down to -10%. At the nominal 1.8 V that is the sweep from 1.62 to 1.98 V.
.control
set num_threads=1
* guess parameters and their nets, in the same order
set names = ( vref pg va vb ve2 ta tb pb mg otas otaa otad suz suw )
set nets  = ( vref x1.pg x1.x1.va x1.x1.vb x1.x1.ve2 x1.x1.ta x1.x1.tb x1.x1.pb x1.x1.mg x1.x1.otas x1.x1.otaa x1.x1.otad x1.x1.suz x1.x1.suw )
let points      = 10
let step_share  = 0.01
let vref_v      = vector(2 * points + 1) * 0
let solved      = vector(14) * 0
let nominal     = vector(14) * 0
let vdd_nominal = 0
let guess       = 0
let vdd_point   = 0
let i           = 0
let n           = 0
let step        = 0

* nominal point from the fitted guesses
alterparam nodeset_temp=$temp
reset
op
let vdd_nominal = v(vdd)
let vref_v[0]   = v(vref)
let i = 0
foreach net $nets
  let nominal[i] = v($net)
  let i = i + 1
end
let n = 1

* each half outward from the nominal solution
foreach direction 1 -1
  let i = 0
  while i < 14
    let solved[i] = nominal[i]
    let i = i + 1
  end
  let step = 1
  while step <= points
    let i = 0
    foreach name $names
      let guess = solved[i]
      alterparam guess_$name=$&guess
      let i = i + 1
    end
    reset
    let vdd_point = vdd_nominal * (1 + $direction * step_share * step)
    alter vdd = $&vdd_point
    op
    let vref_v[n] = v(vref)
    let i = 0
    foreach net $nets
      let solved[i] = v($net)
      let i = i + 1
    end
    let n = n + 1
    let step = step + 1
  end
end

* VREF span over the sweep
let vdd_span_v   = 2 * points * step_share * vdd_nominal
let vref_max     = vecmax(vref_v)
let vref_min     = vecmin(vref_v)
let reg_mv_per_v = (vref_max - vref_min) / vdd_span_v * 1e3
print reg_mv_per_v vref_min vref_max
echo $&reg_mv_per_v $&vref_min $&vref_max > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
