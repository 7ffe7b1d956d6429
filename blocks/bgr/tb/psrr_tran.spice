* bgr supply rejection by transient
*------------------------------------------------------------------------------
* psrr_tran.spice  Supply rejection of VREF from a 1 kHz ripple
*------------------------------------------------------------------------------

x1 VDD GND VREF IPTAT bgr
Viptat   IPTAT GND  0.9

* supply with 10 mV of ripple at 1 kHz
Vdd      VDD   GND  {vdd} SIN({vdd} 10m 1k)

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
.nodeset v(x1.pg)={0.5001+0.001124*(nodeset_temp-27)}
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

* one period to settle, then three to measure
let ripple_hz  = 1k
let settle_s   = 1m
let samples    = 100
let periods    = 3
let sample_s   = 1 / (ripple_hz * samples)
let stop_s     = settle_s + periods / ripple_hz
tran $&sample_s $&stop_s 0 $&sample_s
linearize v(vdd) v(vref)

* 1 kHz component over whole periods, the endpoint left out. VDD goes through the same
* sums, so that the loss of the linear interpolation onto the grid cancels in the ratio.
let first  = floor(settle_s / sample_s + 0.5)
let last   = first + periods * samples - 1
let t      = time[first,last]
let phase  = 2 * pi * ripple_hz * t
let vdd_v  = v(vdd)[first,last]
let vref_v = v(vref)[first,last]
let supply_ripple_v = 2 * sqrt(mean(vdd_v * cos(phase))^2 + mean(vdd_v * sin(phase))^2)
let vref_ripple_v   = 2 * sqrt(mean(vref_v * cos(phase))^2 + mean(vref_v * sin(phase))^2)
let tran_psrr_1k_db = -20 * log10(vref_ripple_v / supply_ripple_v)
print tran_psrr_1k_db supply_ripple_v vref_ripple_v
.endc

.GLOBAL GND
.end
