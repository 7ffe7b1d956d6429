* loop bench by an L/C break
*------------------------------------------------------------------------------
* loop_lc.spice  Band-gap loop margin from an inductor and capacitor break
*------------------------------------------------------------------------------

x1 VDD GND VREF IPTAT AOUT PG bgr_loop
Vdd      VDD   GND  {vdd}
Viptat   IPTAT GND  0.9

* loop break, closed at DC and open for AC
Lbreak   AOUT  PG   1e12
Cbreak   DRIVE PG   1
Vdrive   DRIVE GND  0 AC 1

* The break leaves AOUT driving only the inductor, while the closed loop loads it with the
* mirror gates and the MiM capacitor on PG. Creplica restores that load, because without it
* the dominant pole at AOUT moves from a few hertz to kilohertz and the margin is wrong.
Creplica AOUT  VDD  1

* Start each solution near the working point at the run's temperature. The kit's xhigh_po
* model admits a spurious solution with VB at kilovolts, where its resistance turns
* negative, and an operating point guided by guesses for another temperature can land
* there. The guesses are straight lines through the tt working points at -40, 27 and
* 125 C, set from the temperature by alterparam and reset. Inner nets are named as in
* the schematic (x1.x1.va), so the extracted cell will need its own names.
* Tighten reltol. The default 1e-3 lets an operating point stop some 50 uV from the
* solution, about 1% of the tempco span.
.option reltol=1e-5
.param nodeset_temp=27
.nodeset v(vref)={0.6129-0.000001*(nodeset_temp-27)}
.nodeset v(pg)={0.5001+0.001124*(nodeset_temp-27)}
.nodeset v(aout)={0.5001+0.001124*(nodeset_temp-27)}
.nodeset v(x1.x1.va)={0.6871-0.001775*(nodeset_temp-27)}
.nodeset v(x1.x1.vb)={0.6886-0.001776*(nodeset_temp-27)}
.nodeset v(x1.x1.ve2)={0.6316-0.001957*(nodeset_temp-27)}
.nodeset v(x1.x1.ta)={0.4141-0.001069*(nodeset_temp-27)}
.nodeset v(x1.x1.tb)={0.4146-0.001069*(nodeset_temp-27)}
.nodeset v(x1.x1.pb)={0.7518+0.001443*(nodeset_temp-27)}
.nodeset v(x1.x1.mg)={0.4758-0.000848*(nodeset_temp-27)}
.nodeset v(x1.x1.otas)={1.4182-0.002427*(nodeset_temp-27)}
.nodeset v(x1.x1.otaa)={0.7221-0.000043*(nodeset_temp-27)}
.nodeset v(x1.x1.otad)={0.5584+0.000824*(nodeset_temp-27)}
.nodeset v(x1.x1.suz)=0 v(x1.x1.suw)=1.8
.control
set num_threads=1
alterparam nodeset_temp=$temp
reset

* PG load with AOUT held at AC ground
* Creplica is 1 F here, so the inductor carries no current and Vdrive feeds PG alone.
ac dec 50 1 1g
let pg_capacitance = imag(-i(vdrive) / v(pg)) / (2 * pi * real(frequency))
let replica = pg_capacitance[0]
set replica_farad = $&replica

* Two passes: the first with the PG capacitance at the lowest frequency, the second with
* its value at the unity crossing that the first pass found.
repeat 2
  alter creplica = $replica_farad
  ac dec 50 1 1g
  let used_farad = $replica_farad
  let capacitance = ac1.pg_capacitance

  * open-loop return ratio
  let t = -v(aout) / v(pg)
  let t_db  = db(t)
  let t_deg = cph(t) * 180 / pi

  * least margin over the downward unity crossings, in log frequency
  let f = real(frequency)
  let n = length(t_db)
  let k = 1
  let lc_pm_deg = 1e9
  let lc_ugf_hz = 0
  let replica = used_farad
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
      if margin_deg < lc_pm_deg
        let lc_pm_deg = margin_deg
        let lc_ugf_hz = crossing_hz
        let replica = capacitance[k-1] + x * (capacitance[k] - capacitance[k-1])
      end
    end
    let k = k + 1
  end
  set replica_farad = $&replica
end

* no unity crossing
if lc_pm_deg > 1e8
  let lc_pm_deg = -1e3
end
let lc_dc_gain_db = t_db[0]
let pg_capacitance_pf = used_farad * 1e12

* Spread of the PG capacitance over a decade either side of the crossing, against the
* replica, so that a load far from a plain capacitor shows.
let lowest = 1
let highest = 0
let k = 0
while k < n
  if f[k] >= lc_ugf_hz / 10 and f[k] <= lc_ugf_hz * 10
    if capacitance[k] < lowest
      let lowest = capacitance[k]
    end
    if capacitance[k] > highest
      let highest = capacitance[k]
    end
  end
  let k = k + 1
end
let pg_capacitance_spread_pct = 1e3
if lc_ugf_hz > 0
  let pg_capacitance_spread_pct = 100 * (highest - lowest) / used_farad
end
print lc_pm_deg lc_ugf_hz lc_dc_gain_db pg_capacitance_pf pg_capacitance_spread_pct
.endc

.GLOBAL GND
.end
