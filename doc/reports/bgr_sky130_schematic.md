# bgr on SKY130: the band-gap judged on its schematic

## 1 Design

The band-gap is a sub-1 V current-mode (Banba) reference on SKY130 at 1.8 V, drawn with the project's generic
symbols in `blocks/bgr/bgr_core.sch`. `bgr.sch` straps the amplifier output to the mirror gates, and `bgr_loop.sch`
keeps them apart on ports AOUT and PG for the loop bench. Every size is bound by name from the sizing record
`blocks/bgr/netlist/bgr.sky130.sizing`, which `tclsh blocks/bgr/size.tcl sky130` writes.

- Core: the PMOS mirror P1, P2 and P3 feeds VA (unit diode Q1 with R2a), VB (R1 in series with the eight-unit
  diode Q2, with R2b) and VREF (R3 to VSS). Each mirror leg is three 8/20 um devices in series with a 32/4 um
  device at the drain, because the kit's models stop at L = 20 um. Q1 and Q2 are the cell `bgr_qarray`.
- Resistors: whole segments of res_xhigh_po_1p41, 29.43 um long. R1 is 10 segments, R2a and R2b are 39 above and
  59 below their taps (tap at 0.602 of the length), R3 is 48 and the beta-multiplier resistor is 34.
- Amplifier: a PMOS-input current-mirror OTA. The 96/10 um pair senses the taps TA and TB on a 0.2 uA tail. NMOS
  loads are four 2/20 um devices in series with an 8/4 um device, and the PMOS pull-up stage two 2/20 um with an
  8/4 um device.
- Beta-multiplier: NMOS 4/4 um against eight units with the resistor in their source, PMOS 2/10 um mirrors. Its
  gate line PB biases the tail (4 units) and the IPTAT leg (2 units, 0.1 uA at tt 27 C).
- Start-up: a comparator, fed by a copy of the core current, holds the start-up device MS (NMOS 0.42/1 um, PG to
  VSS) on until the core current exceeds 1.23 times the share VA/R2a and the beta-multiplier runs. The same
  signal passes a core-current copy into the beta-multiplier's gate node, its only start path.
- Compensation: a MiM of 4 units of 20 x 20 um (3.25 pF) from PG to VDD. `size.tcl` takes the fewest units whose
  phase margin at ss -40 C reaches 63 degrees (60 plus 3 for the wiring capacitance that extraction will add),
  from the loop bench on the schematic. The margin moves little with the MiM (57.7 degrees with one unit, 63.8
  with four), because the mirror gates load PG with about 12 pF of their own.

The table below gives the record's figures, from `tclsh blocks/bgr/size.tcl sky130` (2026-12-20, commit 453642e).
The device-level parts use the kit's `libs.tech/ngspice` models with the resistor temperature coefficient. The
core gain, the tail operating point and the loop are runs of the drawn schematic, netlisted against a draft
record, on signoff's combined models.

| figure | value | limit |
|--------|-------|-------|
| R1 (VT ln 8 / 0.1282 uA at 27 C) | 419.5 kohm | hand value 419.3 kohm |
| supply current at tt 27 C | 1.516 uA | about 1.5 uA |
| supply current at ff, low R, 125 C, every leg | 2.283 uA | 2.7 uA max |
| tail headroom VDD - V(OTAS) at ss -40 C | 0.218 V | 0.1 V min |
| tail margin over VDSAT, worst -40 C corner (sf) | 0.123 V | above 0 |
| amplifier output headroom at ff 125 C | 0.871 V | above 0 |
| phase margin at ss -40 C, 4 MiM units | 63.81 degrees | 63 degrees aim, 45 min |
| least phase margin over the -40 C corners (tt) | 63.69 degrees | 45 min |
| unity-gain frequency at ss -40 C | 8.77 kHz | none |
| core gain dVREF / d(VB - VA) at tt -40 C | 5.789 | none |
| sigma: amplifier | 0.971% | 1.0% max |
| sigma: P3:P1 and P2:P1 mirror | 0.573% | 0.8% max |
| sigma: resistor ratios | 0.170% | 0.6% max |
| sigma: tap ratios of R2a and R2b at -40 C | 0.388% | 0.5% max |
| sigma: diode saturation current | 0.452% | none |
| sigma: total in quadrature | 1.286% | 2% max |

Every offset term goes through the core gain solved on the schematic, 5.789. It is the tap fraction (59 / 98)
times dVREF over a 1 V AC offset in series with the VA-side input at 1 mHz. The linearised core gives 5.797, and
R3 / R1 would give 4.8. A tap-ratio error e moves VB - VA by e VA, and that term is held at or under 0.5%. The
resistor and MOS coefficients are read from the kit's `models_global.spice`. The diode term is not in the plan's
budget. It is listed because Q2 at m = 8 draws one mismatch sample in the models.

The tail headroom and margins come from the schematic's operating point, which carries the input pair's body
effect (source on OTAS, well on VDD). An earlier record computed them from a pair with its source on its well and
gave 0.273 V at ss -40 C, 55 mV too high. The tail is in saturation at every -40 C corner, with 0.151 V (tt),
0.151 V (ss), 0.149 V (ff) and 0.123 V (sf) over its VDSAT. The op bench prints the same figures at all 12
corners (section 2).

## 2 Benches

The benches are xschem templates in `blocks/bgr/tb/`, rendered by `make build` into plain decks. The list below
gives what each prints.

| bench | analysis | figures |
|-------|----------|---------|
| supply | operating point, IPTAT into a 0.9 V source | idd_ua, vref, iptat_ua |
| tempco | operating points from -40 to 125 C in 5 C steps | tc_ppm (box method), iptat_ratio, vref_min, vref_max |
| mc | operating point, one mismatch sample a run | vref |
| loop | two AC runs on `bgr_loop` with a Tian probe between AOUT and PG, 1 mHz to 1 GHz | pm_deg, ugf_hz, dc_gain_db |
| op | operating point (characterisation, no row) | tail_vsd_v, tail_vdsat_v, tail_margin_v, vref |
| psrr | AC 1 V on VDD, one point a decade from 1 mHz | psrr_1k_db, psrr_dc_db (1 mHz), psrr_100k_db |
| line | operating points with VDD stepped 1% at a time from 1.8 V out to +-10% | reg_mv_per_v, vref_min, vref_max |
| line_step | transient, VDD steps of +10% and -10% of 1.8 V in 1 us from a settled VREF | peak_mv, recovery_us, and each per step |

A cold operating point finds a second DC solution (VREF 1.66 V and 4 mA at tt_27). It is no physical state. VB
and VE2 sit near -13.7 kV there, where the kit's xhigh_po model turns the resistance of a segment negative past
about 200 V across it. Each deck therefore starts its solution from guesses on VREF and fourteen inner nets. The
guesses are straight lines through the tt working points at -40, 27 and 125 C, and the deck sets them from the
run's temperature with `alterparam` and `reset`. With guesses for 27 C alone, one mismatch sample at tt_m40
(seed 7) landed on the spurious solution and two samples at tt_27 overflowed the resistor model. With guesses that
follow the temperature, all 120 mismatch samples converge without gmin stepping. The decks also set reltol to
1e-5. The default 1e-3 let an operating point stop up to 45 uV from the solution, about 1% of the tempco span.

## 3 Sign-off figures

The figures below are from `signoff run signoff/bgr_sky130.toml -v` (2026-12-20, commit 5f9eb3e) on the schematic,
with signoff's combined models. Its verdict was SIGNOFF OPEN, with every failure on the pending list. Each row is
given at its worst corner, and the margin is the distance to the limit as a share of the limit.

| row | worst corner | value | limit | margin |
|-----|--------------|-------|-------|--------|
| supply_current | ff_125 | 1.891 uA | 3 uA max | 37% |
| tempco | ss_27 | 47.5 ppm/C | 75 ppm/C max | 37% |
| vref_sigma | tt_m40, 40 samples | 1.48% | 2% max | 26% |
| vref_sigma_tt_27_125 (project row) | tt_27, 40 samples | 1.41% | 2% max | 29% |
| iptat_is_ptat | ff_27 | 1.674 | 1.4 min | 20% |
| phase_margin | tt_m40 | 63.7 degrees | 45 degrees min | 42% |
| psrr_1k | ss_125 | 42.3 dB | 40 dB min | 2.3 dB |
| vref_accuracy (stretch) | ss_27 | 0.6053 V (0.9% over 0.6 V) | 0.582 to 0.618 V | 2.1 points of the 3% band |

The supply current runs from 1.139 uA (ss_m40) to 1.891 uA (ff_125), and the tempco from 42.5 ppm/C (sf_27) to
47.5 ppm/C. signoff samples the locked vref_sigma row at its first typical corner, tt_m40, only. The project's own
row vref_sigma_tt_27_125 in `signoff/bgr_sky130.toml` samples tt_27 (1.41%) and tt_125 (1.35%) as well, and all
80 of its samples ran. The spec group took 117 s on 6 cores.

## 4 Loop

The loop bench breaks `bgr_loop` between the amplifier output AOUT and the mirror gates PG. A 0 V source in series
(PG to AOUT) and a 0 A current source into AOUT inject in turn, and the return ratio is Middlebrook's
T = (Tv Ti - 1) / (Tv + Ti + 2) from the four responses. The margin is 180 degrees plus the phase of T at each
downward unity crossing, brought within -180 to 180 degrees, and the least margin is reported with its frequency.
A loop with no unity crossing prints pm_deg = -1e3. The project's stretch rows loop_ugf and loop_dc_gain in
`signoff/bgr_sky130.toml` make signoff print the other two figures at every corner, with no limit, because the
specification sets none. The figures below are from the sign-off run of section 3.

| corner | pm_deg | ugf_hz | dc_gain_db |
|--------|--------|--------|------------|
| tt_m40 | 63.69 | 9918 | 73.1 |
| tt_27 | 66.36 | 9377 | 71.8 |
| tt_125 | 66.83 | 9545 | 70.7 |
| ss_m40 | 63.81 | 8772 | 74.1 |
| ss_27 | 66.39 | 8337 | 73.0 |
| ss_125 | 66.69 | 8558 | 72.1 |
| ff_m40 | 63.70 | 11343 | 72.0 |
| ff_27 | 66.45 | 10659 | 70.5 |
| ff_125 | 67.09 | 10742 | 69.0 |
| sf_m40 | 63.95 | 9804 | 72.2 |
| sf_27 | 66.52 | 9296 | 71.0 |
| sf_125 | 66.94 | 9484 | 69.8 |

The least margin is 63.7 degrees at tt_m40, 18.7 degrees (42%) over the 45 degree limit. The margin is lowest at
-40 C at every process corner, where the crossover sits closest to the amplifier's mirror pole.

The probe was checked on ideal loops, by `tclsh tests/loop_probe.test` (2026-12-20, commit 474033e). Each case
appends the committed loop deck's own control block to a loop of controlled sources, R, L and C with a 100 kohm
driver into a 1 Mohm load, so that Tv and Ti each differ from T. The hand values are closed forms for the two-pole
loops and a bisection of the analytic T(jf) for the loops with a resonant bump at 1 MHz.

| case | pm_deg, simulated | pm_deg, hand | ugf_hz, simulated | ugf_hz, hand |
|------|-------------------|--------------|-------------------|--------------|
| two-pole, poles 10 Hz and 20 kHz, T0 909 | 67.323 | 67.325 | 8383.8 | 8384.0 |
| the same, feedback inverted | -112.677 | -112.675 | 8383.8 | 8384.0 |
| T0 0.99 | -1000 | -1000 (no crossing) | 0 | 0 |
| T0 1.01 | 171.929 | 171.927 | 1.4170 | 1.4177 |
| bump in phase, first crossing worse | 30.171 | 30.171 | 47407 | 47410 |
| bump inverted, later crossing worse | -69.536 | -69.546 | 1.5777 MHz | 1.5775 MHz |

The limits are 1 degree on the margin and 2% on the frequency. A loop with the probe sources missing fails, and
so does a committed deck without its control block. Copies of the control block that pick the first or the last
crossing, or that take Tv or Ti alone as T, each failed at least one case.

The L/C break is a second simulation on the real circuit, by `tclsh tests/loop_lc.test` (2026-12-20, commit
453642e) at tt_27 through `tools/bench.tcl`. A 1e12 H inductor joins AOUT and PG (closed at DC), a 1 F capacitor
drives PG from an AC source, and T = -v(AOUT) / v(PG). The break leaves AOUT unloaded, so a replica of PG's load
is placed on AOUT. Its value, 12.00 pF, is the PG capacitance measured in a first AC run at the unity crossing,
and it varies by 1.7% over a decade either side of it. Without the replica the crossing moves to 347 kHz and the
figure means nothing.

| method | pm_deg | ugf_hz |
|--------|--------|--------|
| Tian probe (loop bench) | 66.36 | 9377 |
| L/C break with replica load | 65.90 | 9377 |

The two margins agree within 0.46 degrees, against the 3 degree limit of the test. The replica leaves out PG's
conductance (6.5 nS against 0.75 uS of capacitive admittance at the crossing), which accounts for the difference.

The core gain of section 1 was checked by `tclsh tests/size.test` (2026-12-20, commit 453642e). Two operating
points at tt -40 C, with 0 and 1 mV in series with the VA-side input, move VREF by 9.590 mV. Times the tap
fraction 59 / 98 this gives 5.774, 0.27% under the record's 5.789 from the AC run (the limit is 2%).

## 5 Supply rejection, line regulation and line steps

The figures below are from `signoff run signoff/bgr_sky130.toml -v` (2026-12-20, commit 5f9eb3e) on the schematic,
verdict SIGNOFF OPEN. The psrr_1k row is the specification's. Line regulation is its stretch row, and the two
line-step figures are the project's own stretch rows in `signoff/bgr_sky130.toml`, with the goals of a peak under
20 mV and a recovery under 50 us.

| figure | worst corner | value | limit or goal | margin |
|--------|--------------|-------|---------------|--------|
| psrr.psrr_1k_db | ss_125 | 42.3 dB | 40 dB min | 2.3 dB |
| line.reg_mv_per_v | sf_m40 | 0.77 mV/V | 10 mV/V max (stretch) | 92% |
| line_step.peak_mv | ss_m40 | 16.9 mV | 20 mV goal | 3.1 mV |
| line_step.recovery_us | ss_m40 | 29.4 us | 50 us goal | 41% |

The table below gives the supply rejection at each corner, from the same run.

| corner | psrr_dc_db (1 mHz) | psrr_1k_db | psrr_100k_db |
|--------|--------------------|------------|--------------|
| tt_m40 | 81.2 | 50.1 | 38.6 |
| tt_27 | 82.5 | 43.7 | 32.7 |
| tt_125 | 86.8 | 43.5 | 32.0 |
| ss_m40 | 82.6 | 49.9 | 37.8 |
| ss_27 | 84.1 | 42.4 | 31.2 |
| ss_125 | 88.1 | 42.3 | 31.4 |
| ff_m40 | 79.3 | 50.9 | 32.3 |
| ff_27 | 80.2 | 45.2 | 31.8 |
| ff_125 | 84.9 | 45.0 | 31.0 |
| sf_m40 | 77.6 | 51.3 | 39.4 |
| sf_27 | 79.6 | 44.0 | 32.8 |
| sf_125 | 83.7 | 43.5 | 31.7 |

The rejection falls from about 80 dB at DC to 42 to 51 dB at 1 kHz, where the loop gain is down to about 20 dB.
At 1 kHz it meets the row at every corner, so no supply path was changed. The margin of 2.3 dB at ss_125 is
small, and the extracted layout must be checked against it.

The transient cross-check is `tclsh tests/psrr_tran.test` (2026-12-20, commit 5f9eb3e), through `tools/bench.tcl`
at tt 27 C. `blocks/bgr/tb/psrr_tran.spice` puts a 10 mV, 1 kHz sine on VDD, waits 1 ms, and takes the 1 kHz
component of VREF and of VDD over three whole periods. It gives 43.653 dB against the AC bench's 43.653 dB, within
the test's 1.5 dB. On a stand-in with one pole at 1 kHz it gives 56.991 dB against the hand value 56.990 dB.
The AC bench itself, on the same stand-in (2 mV/V through a 1 kHz pole), gives 53.979, 56.990 and 93.980 dB at
1 mHz, 1 kHz and 100 kHz against the hand values 53.979, 56.990 and 93.980 dB, and a sweep that misses 1 kHz prints
-1000 (`tclsh tests/psrr_tran.test`, 2026-12-20, commit 63c5489).

The line bench steps VDD from its nominal value out to +10% and then to -10% in 1% steps. Each point starts from
the solution of its neighbour, because under signoff's ngspice settings (ngbehavior=hsa) every point of a plain
DC sweep is solved afresh from the guesses, and the guesses for 1.8 V fell back to gmin stepping below about
1.66 V. VREF rises smoothly with VDD at every corner, most steeply at the low end. `tclsh tests/line.test`
(2026-12-20, commit 5f9eb3e) gives 2.0000 and 3.0000 mV/V for stand-ins with set slopes of 2 and 3 mV/V, and
2.0250 mV/V for a parabola whose maximum lies inside the sweep, against hand values of 2, 3 and 2.025 mV/V.

The line-step bench holds VDD at 1.8 V for 20 us, steps it up by 0.18 V in 1 us, holds 150 us, returns, holds,
steps down by 0.18 V and returns. The peak is the largest deviation from the VREF settled just before the next
change, and the recovery is the time from the end of the ramp until VREF stays within 1% of that value. The bench
prints the greater of the two steps. Both peaks come at the end of the ramp except at ff_125, where the loop's own
response peaks about 13 us later. `tclsh tests/line_step.test` (2026-12-20, commit 5f9eb3e) runs the committed
deck's control block on stand-ins. A first-order high-pass of VDD with a 10 us time constant gives 85.613 mV and
26.500 us against the hand values 85.646 mV and 26.585 us. Stand-ins whose up step or down step is the larger
each report that step, a flat VREF gives 0 and 0, and a VREF that keeps drifting gives the failing value 1e4.

## 6 Start-up

The start-up benches `startup`, `startup_fast` and `startup_slow` ramp VDD from 0 V in 10 us, 1 us and 1 ms from
the all-off state, with no nodeset, initial condition or uic, and run 400 us past the ramp. settle_us is the time
from the end of the ramp to the last exit of VREF from 1% of its final value, and a final VREF outside 0.45 to
0.75 V prints 1e4. `tclsh tests/startup.test` (2026-12-20, commit 7708eaa) runs the decks' control block on
stand-ins: a lag of 20 us after the ramp gives 91.80 us against the hand value 92.10 us, a ringing RLC gives 220.26
us against 218.21 us, a core that never starts gives 1e4, and finals just inside and outside the window fall on
their sides of it. The benches are built but not yet listed for signoff, for the reasons below.

The table below gives settle_us in us from `tclsh tools/bench.tcl` on each template at each corner (2026-12-20,
on the working tree of commit b45f073 with the templates that were then committed unchanged as 7708eaa).

| corner | 10 us ramp | 1 us ramp | 1 ms ramp |
|--------|-----------|-----------|-----------|
| tt_m40 | 1e4 (spurious solution) | 162.2 | 0 |
| tt_27 | 106.8 | 108.8 | 0 |
| tt_125 | 95.4 | 97.7 | 0 |
| ss_m40 | 185.5 | 189.0 | 0 |
| ss_27 | 114.1 | 178.7 | 0 |
| ss_125 | 111.3 | 113.6 | 0 |
| ff_m40 | 130.0 | 132.9 | 0 |
| ff_27 | 89.0 | 91.0 | 0 |
| ff_125 | 80.1 | 82.6 | 0 |
| sf_m40 | 149.9 | 155.6 | 0 |
| sf_27 | 103.4 | 105.2 | 0 |
| sf_125 | 93.0 | 95.1 | 0 |

Over the 40 mismatch seeds at tt_m40 on the 10 us ramp, 36 settle in 147.9 to 169.5 us. Three findings keep the
benches out of sign-off:

- At tt_m40 the nominal run and seeds 13, 21, 23 and 30 end on the resistor model's spurious solution (VREF
  -13.6 kV, 2.67 V or 1.69 V, 1.4 to 4 mA from VDD). After Newton fails and the step is cut, a point is accepted
  with resistor segments near 10 kV. The window check fails each such run, so it is never counted as a start.
- Runs take 20 to 240 s on one core against the 20 s budget. Each Newton iteration costs 6.5 to 8.5 ms, because
  the 288 xhigh_po segments are behavioural resistors.
- At the -40 C corners, and at ss_27 on the 1 us ramp, the start-up comparator fires a second time when VREF
  falls through 0.46 V during the first slew. PG is pulled to ground again, which adds 60 to 90 us and leaves 7%
  margin at ss_m40.

## 7 Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, rebuilds with `make build`,
and judges with the one row that the locked table names. The predictions below were written before each fault's
first run.

- ptat_resistor_short (spec:tempco): R1 loses 3 of its 10 segments. The PTAT current rises by 1 / 0.7, so the
  PTAT part of VREF grows from 0.258 V to about 0.369 V at 27 C and VREF to about 0.71 V. Its slope goes from
  +0.86 to +1.23 mV/K against about -0.90 mV/K from the CTAT part (VBE's -1.84 mV/K through R3 / R2), so VREF
  rises by some 54 mV over the 165 C span. Predicted tempco: about 460 ppm/C at every process corner, caught.
- amplifier_pair_0p6 (spec:vref_sigma): the VB-side input device MB is 57.6 um wide against 96 um. At the pair's
  gm / I of 21.5 /V (tt -40 C, from the sizing record) the systematic offset is about (I / gm) ln(1 / 0.6) =
  24 mV at the taps, which moves VB - VA by about -39 mV. At -40 C delta-VBE is only 43.7 mV, so the PTAT current
  falls to about a tenth and the mean VREF to about 0.39 V. The budget's amplifier term grows by
  sqrt((1 + 1 / 0.6) / 2) = 1.155, from 0.971% to 1.12%, which keeps the absolute sigma near 8 mV. Predicted
  sigma / mean: about 2.1 to 2.3%, caught only narrowly. Near this point the core is close to losing its PTAT
  current altogether, so the linear budget is a weak guide.
- startup_removed (spec:settle_10us): the start-up device MS is taken out. The beta-multiplier has no other
  start path, so the amplifier's tail stays off, and the MiM from PG to VDD carries PG up with the supply ramp,
  which keeps the mirror off. Predicted: VREF stays near 0 V and settle_us prints 1e4 at every corner, caught.

The table below puts the measured figures beside the predictions. They are from `signoff run
signoff/bgr_sky130.toml --only faults -v` (2026-12-20, commit 9e6f7de with the two patches added, as committed
next), on the schematic.

| fault | row | predicted | measured | verdict |
|-------|-----|-----------|----------|---------|
| ptat_resistor_short | tempco | about 460 ppm/C | 527.9 to 538.8 ppm/C (worst ff_27) | caught |
| amplifier_pair_0p6 | vref_sigma | 2.1 to 2.3% | 1.21% over 36 samples, mean 0.510 V | missed |
| startup_removed | settle_10us | 1e4 | not run, the start-up benches are not listed yet | open |

The PTAT part grew a little more than predicted, because the diode current and VBE rose with it. The pair fault
moved the mean VREF from 0.602 V to 0.510 V, not to 0.39 V, and the absolute sigma fell from 8.9 to 6.2 mV: the
offset lowers the core's PTAT current, and the gain from every offset to VREF falls with it, which the linear
budget does not see. So vref_sigma, the row that the locked table names, cannot catch this fault. It would show in
VREF's value (the stretch row vref_accuracy reads 0.51 V against 0.582 V), but no locked row judges that. The fault
stays on the pending list as a miss, and the design is left as it is. Four of the 40 fault samples also landed on
the resistor model's spurious solutions (VREF 1.69 V or -13.8 kV) and two overflowed it, because the benches'
guesses fit the healthy core and every faulty sample fell back to gmin stepping. signoff therefore reports the run
as an error rather than a pass.

## 8 Second simulation on the resistor-TC models

The figures below are from `tclsh tests/second_sim.test` (2026-12-20, commit 453642e), which runs
`tools/second_sim.tcl` on the kit's `libs.tech/ngspice` models. Those models give res_xhigh_po its temperature
coefficient, which signoff's combined models do not. Passives follow the transistors (ss high, ff low).

| corner | supply current | tempco | IPTAT ratio |
|--------|----------------|--------|-------------|
| tt_27  | 1.486 uA | 40.8 ppm/C | 2.124 |
| ss_27  | 1.453 uA | 53.5 ppm/C | 2.122 |
| ff_27  | 1.521 uA | 32.1 ppm/C | 2.125 |
| sf_27  | 1.488 uA | 41.1 ppm/C | 2.128 |

The worst tempco is 53.5 ppm/C at ss_27, a margin of 29% against the 75 ppm/C limit. The limits (3 uA, 75 ppm/C,
1.4) are read from the locked table.

## 9 Open items

The rows below stay on the pending list, with their reasons there.

- The layout of `bgr` and `bgr_loop`, so every row above is judged on the schematic only.
- settle_10us, settle_fast_ramp and settle_1ms_ramp, whose benches are built but not listed (section 6).
- The three circuit faults ptat_resistor_short, amplifier_pair_0p6 and startup_removed.
- The spurious DC solution of section 2, until the start-up benches show that no supply ramp ends there.
- The SG13G2 sizing record, which must carry the same loop, core-gain, tap and headroom lines.
