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
  59 below their taps (tap at 0.602 of the length), R3 is 48 and the beta-multiplier resistor is 34. This report's
  figures are from that string. Since commit 9da7d05, R2a and R2b are 8 above and 12 below their taps in 147.15 um
  segments, and the beta-multiplier resistor is 7 segments of 144.92 um, in the cell `bgr_res`. The bgr_res report
  gives the rows judged again on that schematic.
- Amplifier: a PMOS-input current-mirror OTA. The 96/10 um pair senses the taps TA and TB on a 0.2 uA tail. NMOS
  loads are four 2/20 um devices in series with an 8/4 um device, and the PMOS pull-up stage two 2/20 um with an
  8/4 um device.
- Beta-multiplier: NMOS 4/4 um against eight units with the resistor in their source, PMOS 2/10 um mirrors. Its
  gate line PB biases the tail (4 units) and the IPTAT leg (2 units, 0.1 uA at tt 27 C).
- Start-up: on a power-up from the all-off state, a comparator fed by a copy of the core current holds the
  start-up device MS (NMOS 0.42/8 um) on until the core current exceeds 1.23 times the share VA/R2a and the
  beta-multiplier runs (section 6.1 gives the state from which it does not act). MS pulls the mirror
  gates PG toward ST, the middle of R3, not toward VSS. VREF rises as PG falls, so the pull stops near PG's
  working point and the core never runs to the rail (section 6). The same signal passes a core-current copy
  (one 0.42/20 um device) into the beta-multiplier's gate node, its only start path.
- Compensation: a MiM of 4 units of 20 x 20 um (3.25 pF) from PG to VDD. `size.tcl` takes the fewest units whose
  phase margin at ss -40 C reaches 63 degrees (60 plus 3 for the wiring capacitance that extraction will add),
  from the loop bench on the schematic. The margin moves little with the MiM (57.1 degrees with one unit, 63.4
  with four), because the mirror gates load PG with about 12 pF of their own.

The table below gives the record's figures, from `tclsh blocks/bgr/size.tcl sky130` (2026-12-20, commit 3f50b00).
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
| phase margin at ss -40 C, 4 MiM units | 63.43 degrees | 63 degrees aim, 45 min |
| least phase margin over the -40 C corners (ff) | 63.30 degrees | 45 min |
| unity-gain frequency at ss -40 C | 8.89 kHz | none |
| start-up clamp V(PG) - V(ST), least at -40 C (sf) | 0.089 V | 0.05 V min |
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
| op | operating point (characterisation, no row) | tail_vsd_v, tail_vdsat_v, tail_margin_v, vref, pg_v, st_v |
| psrr | AC 1 V on VDD, one point a decade from 1 mHz | psrr_1k_db, psrr_dc_db (1 mHz), psrr_100k_db |
| line | operating points with VDD stepped 1% at a time from 1.8 V out to +-10% | reg_mv_per_v, vref_min, vref_max |
| line_step | transient, VDD steps of +10% and -10% of 1.8 V in 1 us from a settled VREF | peak_mv, recovery_us, and each per step |
| startup, startup_fast, startup_slow | transient, VDD ramps from 0 V in 10 us, 1 us and 1 ms, then 400 us | settle_us, vref_final, t_out_us |

A cold operating point finds a second DC solution (VREF 1.66 V and 4 mA at tt_27). It is no physical state. VB
and VE2 sit near -13.7 kV there, where the kit's xhigh_po model turns the resistance of a segment negative past
about 200 V across it. Each deck but the start-up ones therefore starts its solution from guesses on VREF and fourteen inner nets. The
guesses are straight lines through the tt working points at -40, 27 and 125 C, and the deck sets them from the
run's temperature with `alterparam` and `reset`. With guesses for 27 C alone, one mismatch sample at tt_m40
(seed 7) landed on the spurious solution and two samples at tt_27 overflowed the resistor model. With guesses that
follow the temperature, all 120 mismatch samples converge without gmin stepping. The decks also set reltol to
1e-5. The default 1e-3 let an operating point stop up to 45 uV from the solution, about 1% of the tempco span.
A transient can reach such a solution as well. With the first start-up circuit, the nominal 10 us ramp at
tt_m40 ended with VREF at -13.6 kV (the runs of commit b45f073), and with MS on ST but 0.42/1 um it ended with
R3's inner nodes near 0.7 GV (a scratch run of `tools/bench.tcl` on a copy of the netlist, 2026-12-20). No
start-up run of the present design ends there (section 6).

### 2.1 Run time of an operating point

In scratch runs of signoff's own mc decks at tt_m40 (2026-12-20, commit 47a4300), a healthy operating point
converges from the guesses in about 23 Newton iterations and takes about 1.1 s on one core, most of it in reading the deck twice (once more after `reset`). The samples of the planted fault
amplifier_pair_0p6 do not. The fault's offset puts the core some 90 mV lower in VREF and 9 mV apart at the taps,
away from guesses that fit the healthy core. Newton then fails after its 100 iterations, and ngspice falls back
to gmin stepping. A fault sample needs 1,100 to 1,600 iterations and 6 to 10 s alone on one core. In CI on 2 cores
the 40 samples took 4 to 49 s each, 23 s at the median (`.ci/run` on a clean clone of commit 47a4300, pinned to
two cores, 2026-12-20, with other runs on the remaining cores). Each iteration costs about 5.6 ms, nearly all of it in loading the 288 behavioural
xhigh_po segments. The `rusage` of sample 1 gives 6.64 s of matrix load in 7.05 s of analysis, and a `perf`
profile puts half of the run in ngspice's expression evaluator. The plan allows 5 s an operating point.

Three attempts were made through the benches' own settings, changing no circuit and no row. Each ran signoff's
own mc decks of the fault at tt_m40 (samples 1, 2 and 32) and of the healthy core (sample 1) under signoff's
ngspice start-up file, with one option or guess changed (scratch runs, 2026-12-20, commit 47a4300). The table
below gives the Newton iterations of the three fault samples.

| attempt | settings tried | iterations, samples 1, 2 and 32 | result |
|---------|----------------|--------------------------------|--------|
| none | the decks as committed | 1177, 1432, 1617 | 0.523, 0.188 and 0.057 V |
| 1, iteration limits and stepping | itl1 300 and 1000, itl2 10 to 200, gminfactor 3 to 100, gminsteps 0, 3 and 10, srcsteps 5, noopiter | 787 to 4188 (the itl1 runs were timed only, 7.5 and 18.0 s for sample 1) | no setting under 1,000 for all three; itl2 20 gives 787, 1674 and 1143 |
| 2, guesses | guesses on the core alone, on VREF and PG alone, on no net, without the comparator's two | 1130 to 2390 | none faster; guesses at the fault's own solution converge in 9 |
| 3, solver | KLU, nodedamping, bypass, optran, gshunt 1 pS | 278 to 23131 | KLU takes the same iterations and time; bypass ends at 1.80 V, optran at NaN or 2.6 V, gshunt at 0 V |

No setting brings the fault's samples under 5 s without moving them onto another of their DC solutions
(section 7.1). The iterations come from the distance between the fault's state and guesses that fit the healthy
core, and no guess that is blind to the fault can close it. The other lever is the cost of an iteration, which
the resistor unit sets. The review of the layout plan timed the 10 us start-up ramp at ff_125 at 44.4 s with the
present 288 segments and 8.6 s with 87 (Waskel design review, review of the layout plan). The budget therefore
stays on the pending list until the resistor unit is chosen. No deck setting was changed, so every healthy figure
stays as it was.

## 3 Sign-off figures

The figures below are from `signoff run signoff/bgr_sky130.toml -v` (2026-12-20, commit 1e98686) on the schematic,
with signoff's combined models. Its verdict was SIGNOFF OPEN, with every failure on the pending list. Each row is
given at its worst corner, and the margin is the distance to the limit as a share of the limit.

| row | worst corner | value | limit | margin |
|-----|--------------|-------|-------|--------|
| supply_current | ff_125 | 1.891 uA | 3 uA max | 37% |
| tempco | ss_27 | 47.9 ppm/C | 75 ppm/C max | 36% |
| vref_sigma | tt_m40, 40 samples | 1.46% | 2% max | 27% |
| vref_sigma_tt_27_125 (project row) | tt_27, 40 samples | 1.40% | 2% max | 30% |
| iptat_is_ptat | ff_27 | 1.674 | 1.4 min | 20% |
| phase_margin | ff_m40 | 63.3 degrees | 45 degrees min | 41% |
| psrr_1k | ss_125 | 42.3 dB | 40 dB min | 2.3 dB |
| settle_10us | ss_m40 | 113.0 us | 200 us max | 44% |
| settle_fast_ramp | ss_m40 | 114.6 us | 200 us max | 43% |
| settle_1ms_ramp | every corner | 0 us | 200 us max | 100% |
| settle_10us_seeds (project row) | tt_m40, seed 20 of 40 | 101.1 us | 200 us max | 49% |
| vref_accuracy (stretch) | ss_27 | 0.6053 V (0.9% over 0.6 V) | 0.582 to 0.618 V | 2.1 points of the 3% band |
| vref_window (project row) | ss_27 | 0.6053 V | 0.582 to 0.618 V | 12.7 mV |

The project row vref_window holds supply.vref to the band of vref_accuracy and gates (section 7.2). It was
added after that run, and its figure is from `.ci/run` on a clean clone of commit b05c014 (2026-12-20), where
signoff judged vref_window/schematic at all 12 corners, from 0.59973 V to 0.6053 V. The supply current runs from
1.139 uA (ss_m40) to 1.891 uA (ff_125), and the tempco from 43.4 ppm/C (ff_27) to
47.9 ppm/C. signoff samples the locked vref_sigma row at its first typical corner, tt_m40, only. The project's own
row vref_sigma_tt_27_125 in `signoff/bgr_sky130.toml` samples tt_27 (1.40%) and tt_125 (1.35%) as well, and all
80 of its samples ran. The spec group took 451 s on 6 cores.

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
| tt_m40 | 63.30 | 10059 | 73.1 |
| tt_27 | 65.99 | 9515 | 71.8 |
| tt_125 | 66.46 | 9685 | 70.8 |
| ss_m40 | 63.43 | 8893 | 74.1 |
| ss_27 | 66.03 | 8456 | 73.0 |
| ss_125 | 66.33 | 8679 | 72.2 |
| ff_m40 | 63.30 | 11509 | 72.0 |
| ff_27 | 66.06 | 10821 | 70.5 |
| ff_125 | 66.71 | 10906 | 69.1 |
| sf_m40 | 63.57 | 9943 | 72.2 |
| sf_27 | 66.15 | 9432 | 71.0 |
| sf_125 | 66.56 | 9622 | 70.1 |

The least margin is 63.3 degrees at ff_m40, 18.3 degrees (41%) over the 45 degree limit. The margin is lowest at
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
| Tian probe (loop bench, first start-up circuit) | 66.36 | 9377 |
| L/C break with replica load | 65.90 | 9377 |

The two margins agree within 0.46 degrees, against the 3 degree limit of the test. The replica leaves out PG's
conductance (6.5 nS against 0.75 uS of capacitive admittance at the crossing), which accounts for the difference.

The core gain of section 1 was checked by `tclsh tests/size.test` (2026-12-20, commit 453642e). Two operating
points at tt -40 C, with 0 and 1 mV in series with the VA-side input, move VREF by 9.590 mV. Times the tap
fraction 59 / 98 this gives 5.774, 0.27% under the record's 5.789 from the AC run (the limit is 2%).

## 5 Supply rejection, line regulation and line steps

The figures below are from `signoff run signoff/bgr_sky130.toml -v` (2026-12-20, commit 1e98686) on the schematic,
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
| tt_27 | 82.5 | 43.7 | 32.8 |
| tt_125 | 88.7 | 43.5 | 32.0 |
| ss_m40 | 82.6 | 49.9 | 38.2 |
| ss_27 | 84.2 | 42.4 | 31.3 |
| ss_125 | 90.1 | 42.3 | 31.4 |
| ff_m40 | 79.3 | 50.9 | 32.1 |
| ff_27 | 80.2 | 45.2 | 31.8 |
| ff_125 | 86.6 | 45.0 | 31.0 |
| sf_m40 | 77.7 | 51.3 | 39.5 |
| sf_27 | 79.6 | 44.0 | 32.9 |
| sf_125 | 87.5 | 43.5 | 31.8 |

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
0.75 V prints 1e4. `tclsh tests/startup.test` (2026-12-20, commit 1e98686) runs the decks' control block on stand-ins: a lag of
20 us after the ramp gives 91.80 us against the hand value 92.10 us, a ringing RLC gives 220.26 us against 218.21
us, a core that never starts gives 1e4, and finals just inside and outside the window fall on their sides of it.

### 6.1 Start-up sequence

On a power-up from the all-off state, the start-up comparator sees no core current while VDD rises, so it turns
MS on once VDD passes about 1.4 V. MS pulls PG toward ST, the middle of R3. The core current makes VREF rise as
PG falls, so the pull stops once V(PG) has fallen to about V(ST) = VREF / 2, a little below PG's working point.
The kick also passes a copy of the core current into the beta-multiplier's gate node. The comparator lets go
when VREF exceeds 1.23 times the tap voltage and the beta-multiplier's current reaches the release pull-up, and
the amplifier then takes PG to its working point. At tt_27 on the 10 us ramp (`tclsh tools/bench.tcl` on the
committed deck, 2026-12-20, commit 4d0ea9a), MS turns on at 7.8 us and off at 27.9 us, VREF peaks at 0.88 V
at 51 us, and VREF stays within 1% from 94.0 us on.

The sizing record holds the clamp's margin. The least V(PG) - V(ST) over the -40 C corners is 0.089 V (sf -40 C),
against a limit of 0.05 V in `blocks/bgr/size_limits.tcl`. PG is lowest at -40 C, and ST must stay under it there,
or the pull would stop before the core reaches its working point. `tclsh tests/size.test` (2026-12-20, commit 3f50b00) holds the
figure to a second one, V(PG) - VREF / 2 from the op bench at sf -40 C.

The start-up acts only from the all-off state. With the beta-multiplier running and the core off, PT gives the
comparator no tail current and the release pull-up PR, biased from PB, holds SUW at VDD. SUZ then stays low, so
neither MS nor NK acts, and the core can start only through the amplifier's own offset. At 125 C the core stays
off on some dies. The table below counts the samples whose VREF stays under 0.5 V for 10 ms, with VDD at 1.8 V
throughout, PG held at VDD for the initial operating point and the beta-multiplier started there by nodesets at
its working point (`tools/bench.tcl` on a deck of bgr with `.ic v(x1.pg)=1.8`, IPTAT at VDD / 2 and a 10 ms
transient, seeds 1 to 20 at each corner, 2026-12-21, commit 0956015).

| corner | samples off after 10 ms | seeds |
|--------|-------------------------|-------|
| tt_125 | 7 of 20 | 2, 3, 7, 9, 11, 13, 14 |
| ss_125 | 6 of 20 | 3, 7, 9, 11, 13, 14 |
| ff_125 | 6 of 20 | 2, 3, 9, 11, 13, 14 |
| sf_125 | 8 of 20 | 1, 2, 3, 7, 9, 11, 13, 14 |

The same deck run for 100 ms leaves ff_125 seed 11 and tt_125 seed 3 off, while sf_125 seed 1 starts at 16 ms.
Seeds 2, 3, 9, 11, 13 and 14 bring VREF over 0.5 V within 25 us at tt_27, ff_27, sf_27 and ff_m40. Every
start-up bench ramps VDD from 0 V, where the core and the beta-multiplier are both off and the start-up acts.

The first start-up circuit pulled PG to VSS with a 0.42/1 um device. It drove PG to ground within 2 us, VREF ran
to 1.68 V, and the amplifier, slewing 0.2 uA into about 15 pF, took 60 to 90 us to bring it back. That design
settled in 185.5 us at ss_m40 (7% margin, the runs of commit b45f073), and at the -40 C corners its comparator fired a second time when VREF
fell through the tap voltage. The violent kick also threw ngspice onto the resistor model's spurious solution at
tt_m40 (section 2). MS on ST is 0.42/8 um. A 0.42/1 um device on ST drove a spike into ST that threw the nominal
tt_m40 run onto the spurious solution as well (VREF 2.66 V, R3's inner nodes near 0.7 GV). With the longer device
the 10 us ramp settles in 113.0 us at ss_m40, and no run ends on the spurious solution. The multiplier kick is one
0.42/20 um device in place of four in series, so it passes about four times the current and the beta-multiplier
starts sooner.

### 6.2 Settling at the corners

The table below gives settle_us in us at each corner, from `signoff run signoff/bgr_sky130.toml -v` (2026-12-20, commit 1e98686) on the schematic.

| corner | 10 us ramp | 1 us ramp | 1 ms ramp |
|--------|-----------|-----------|-----------|
| tt_m40 | 97.7 | 100.1 | 0 |
| tt_27 | 84.0 | 87.1 | 0 |
| tt_125 | 72.6 | 75.6 | 0 |
| ss_m40 | 113.0 | 114.6 | 0 |
| ss_27 | 96.3 | 98.9 | 0 |
| ss_125 | 84.0 | 86.8 | 0 |
| ff_m40 | 83.3 | 85.4 | 0 |
| ff_27 | 72.3 | 74.7 | 0 |
| ff_125 | 61.3 | 64.4 | 0 |
| sf_m40 | 98.5 | 101.9 | 0 |
| sf_27 | 85.2 | 87.3 | 0 |
| sf_125 | 72.9 | 75.9 | 0 |

The worst corner is ss_m40 on both short ramps, with 113.0 us (44% margin) on the 10 us ramp and 114.6 us (43%)
on the 1 us ramp. On the 1 ms ramp VREF is within 1% of its final value before the ramp ends at every corner.

### 6.3 Mismatch and a skewed amplifier

The project's row settle_10us_seeds runs the 10 us ramp over the 40 fixed mismatch seeds at tt_m40, and every
sample must hold. In the sign-off run of section 6.2 all 40 samples settle, in 94.7 to 101.1 us (worst seed 20,
a margin of 49%), against 97.7 us on the nominal die.

`tclsh tests/startup_skew.test` (2026-12-20, commit 54f69ab) puts a DC source of +3 and -3 times the amplifier's offset sigma
(0.6116 mV at the taps, from the sizing record, so 1.835 mV) in series with the VA-side input, on a copy of the
netlist, and runs the 10 us ramp at ss_m40 and sf_m40. The table below gives the four runs.

| corner | skew | settle_us | final VREF |
|--------|------|-----------|------------|
| ss_m40 | +3 sigma | 113.4 | 0.6205 V |
| ss_m40 | -3 sigma | 113.2 | 0.5852 V |
| sf_m40 | +3 sigma | 98.6 | 0.6188 V |
| sf_m40 | -3 sigma | 98.7 | 0.5835 V |

The skew holds VB - VA away from zero by the skew over the tap fraction, so the settled VREF moves by the core
gain times that. Between +3 and -3 sigma the hand value is 6 x 0.6116 mV x 5.789 / (59 / 98) = 35.29 mV, and the
runs give 35.28 mV at ss_m40 and 35.30 mV at sf_m40 (`tclsh tests/startup_skew.test`, 2026-12-20, commit add75b0,
limit 5%).

The 1 us and 1 ms ramps over the same 40 seeds run in `make characterise`, and their tables are in the report
`bgr: start-up over the mismatch seeds`. From `make characterise` (2026-12-20, commit 59b1d78), all 41 runs on the
1 us ramp settle within 103.0 us (worst seed 25, a margin of 48%), and all 41 on the 1 ms ramp are within 1% of
their final value before the ramp ends.

### 6.4 Simulation settings and run time

The start-up decks loosen vntol to 0.1 mV and abstol to 10 pA. With ngspice's defaults, Newton failed again and
again while VDD was a few millivolts, above all at 125 C, and single runs took up to 200 s. The 1% band on VREF
is 6 mV, 60 times vntol. The longest step is the run's length over 200 points on the 10 us and 1 us ramps, about
2 us, and over 1400 points on the 1 ms ramp, about 1 us. The 1 ms ramp also tightens reltol to 1e-4.

The 1 ms ramp needed both. On it the kick holds PG low for some 100 us while VDD passes 1.1 to 1.2 V, and the core,
the beta-multiplier and the comparator all move slowly through that phase. With 3.5 us steps, seed 26 at tt_m40
ended at 0.20 V. With 2 us steps, the nominal run at tt_m40 stopped with a time step too small, and seeds 26 and 37
ended with PB above VDD or below VSS, where the beta-multiplier's resistor sits on the model's spurious solution.
With 1 us steps and reltol 1e-3, ss_m40 ended with the tap TA at 5.4 kV. With 1 us steps and reltol 1e-4, all 12
corners and all 41 runs at tt_m40 end at their working point (`signoff sim signoff/bgr_sky130.toml startup_slow
--schematic`, with and without `--corner tt_m40 --samples 40`, 2026-12-20, on commit 6de4147 with the tighter
reltol that was committed next as 1e98686). Each failure was a single time step in which the solution jumped to a
state that no physical circuit holds, so it is a hazard of the kit's resistor model under ngspice and not of the
design. The known answers at the start of this section hold at these settings.

The start-up runs are the slowest benches. Each Newton iteration costs about 5.6 ms, nearly all of it in the 288
behavioural xhigh_po segments. With linear resistors of the same values an iteration costs 0.2 ms (a scratch run at
tt_27 on the first start-up circuit). A run takes 2000 to 8000 iterations, most of them in the first microseconds
of the ramp and in the kick, and more at 125 C. In CI on 2 cores (`.ci/run` on a clean clone of commit a694272, two
runs at a time, 2026-12-20), the runs took 23.9 s on average on the 10 us ramp (52 runs, up to 50 s at ff_125),
29.0 s on the 1 us ramp (up to 44 s at tt_125) and 45.5 s on the 1 ms ramp with 700 points (up to 82 s at ff_125).
The plan's budget of 20 s a run on one core is therefore not met, and it stays on the pending list. That CI run
took 34 min 41 s in all, inside the plan's 60 minutes.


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

The table below puts the measured figures beside the predictions. ptat_resistor_short and amplifier_pair_0p6
were first run with `signoff run signoff/bgr_sky130.toml --only faults -v` (2026-12-20, commit 9e6f7de with the two
patches added), on the first start-up circuit. The measured figures are from `signoff run
signoff/bgr_sky130.toml -v` (2026-12-20, commit 1e98686), on the schematic.

| fault | row | predicted | measured, first start-up circuit | measured | verdict |
|-------|-----|-----------|----------------------------------|----------|---------|
| ptat_resistor_short | tempco | about 460 ppm/C | 527.9 to 538.8 ppm/C | 527.4 to 538.1 ppm/C (worst ff_27) | caught |
| amplifier_pair_0p6 | vref_sigma | 2.1 to 2.3% | 1.21% over 36 samples, mean 0.510 V | 17.7% over 40 samples, mean 0.489 V (1.19% without samples 2 and 32) | caught |
| startup_removed | settle_10us | 1e4 | not run | 1e4 at all 12 corners | caught |
| amplifier_pair_0p6_window (project) | vref_window | none, added after the runs of section 7.2 | not run | 0.0000 to 0.5084 V | caught |

The PTAT part grew a little more than predicted, because the diode current and VBE rose with it. The project's
fault amplifier_pair_0p6_window applies the same patch as amplifier_pair_0p6 and is judged by the project row
vref_window. It was caught at all 12 corners in `signoff run signoff/bgr_sky130.toml --only faults -v`
(2026-12-20, commit 3bb70b4), which also caught the other five faults.

The pair fault was a miss on the first start-up circuit. It moved the mean VREF from 0.602 V to 0.510 V, not to
0.39 V, and the absolute sigma fell from 8.9 to 6.2 mV. The offset lowers the core's PTAT current, and the gain
from every offset to VREF falls with it, which the linear budget does not see. On the present circuit the mean is
again about 0.51 V, but that is now next to the start-up comparator's trip point, where VREF exceeds the tap TA by
about 20 mV. The comparator then stays half on (SUZ near 0.94 V in the operating point of seeds 2, 5 and 32, from
scratch reruns of the fault run's own decks, 2026-12-20), MS holds PG toward ST, and the operating point has more
than one solution. Samples 2 and 32 land at 0.19 V and 0.06 V, and these two carry the sigma to 17.7%. Without
them the other 38 give 1.19%, which would be a miss. Section 7.1 runs the start-up of the same two dies and finds
that no power-up reaches those two solutions, so the catch is not confirmed and the fault is a listed miss for
vref_sigma. The design is left as it is.

### 7.1 Outlying samples of the pair fault

A catch of amplifier_pair_0p6 counts only where each outlying sample is confirmed by a start-up transient of the
same die, with the same seed and the same fault at tt_m40, that ends at the same VREF. Samples 2 and 32 are the
outliers. Their operating points were run again from signoff's own decks (`signoff sim signoff/bgr_sky130.toml mc
--schematic --corner tt_m40 --samples 40` on a copy with the patch, 2026-12-20, commit 47a4300), and they land at
0.188 V and 0.057 V as in the sign-off run. Both converge only through gmin stepping. With `.option gminsteps=3`, where the fixed
gmin ladder fails and source stepping completes (a scratch run of the same decks), the same dies solve at 0.504 V
and 0.505 V, and sample 1, whose operating point is 0.523 V, solves at 0 V when a 1 pS shunt is added to each node.
The faulty core therefore has several DC solutions, and the path of the solver picks one.

The prediction below was written before the transients were run. The 10 us ramp starts from the all-off state,
and the start-up comparator holds MS on until VREF exceeds the tap voltage TA by its trip margin. Neither die
should come to rest at 0.19 V or 0.06 V. Each should end near the fault's mean of about 0.50 V, or higher with
the start-up still on (an earlier scratch run of seed 32 ended at 0.78 V). If so, the two low operating points
are solutions that no power-up reaches, the catch is not confirmed, and amplifier_pair_0p6 becomes a listed miss.

The runs below were made after the prediction was committed (commit 6eefabb). They are signoff's own start-up
deck on the copy with the patch, at tt_m40 (`signoff sim signoff/bgr_sky130.toml startup --schematic --corner
tt_m40 --samples 40` on the copy, 2026-12-20, commit 47a4300). The same run decks were also run by ngspice under
signoff's start-up file with the hold lengthened to 3 ms and the waveforms written out (scratch runs, 2026-12-20).
The table below gives both.

| seed | VREF of the operating point | 10 us ramp bench, at its end (410 us) | held run, from 100 us until the jump |
|------|-----------------------------|----------------------------------------|----------------------------------------|
| 2 | 0.188 V | 0.531 V, settle_us 399.9 us | VREF 0.492 to 0.674 V, start-up switched 454 times, jump at 874 us |
| 32 | 0.057 V | 0.783 V with the start-up on, settle_us 1e4 | VREF 0.493 to 0.675 V, start-up switched 410 times, jump at 926 us |

Neither die comes to rest at its low operating point, as predicted. The fault's mean sits at the start-up
comparator's trip point, so the comparator fires again each time VREF falls to it, and the core cycles or is held
up by the start-up. The operating points at 0.19 V and 0.06 V are DC solutions that no power-up reaches. The catch
by vref_sigma is therefore not confirmed, and amplifier_pair_0p6 is a listed miss for that row. signoff's verdict
stays what signoff prints, caught.

The fault is nonetheless gross. On the nominal die the 10 us ramp at tt_m40 never settles (settle_us 399.4 us,
VREF near 0.50 V at the end), which fails the locked row settle_10us, and VREF's mean lies 15 to 100% under
0.6 V at every corner, which fails the project row vref_window (section 7.2). The project holds the second catch
as the fault amplifier_pair_0p6_window in `signoff/bgr_sky130.toml`. The first is not held, because each start-up
run of the faulty core takes several minutes. In the same run over the nominal die and the 40 seeds
no run settles. 27 end inside the bench's started window and still moving (VREF 0.492 to 0.674 V at the end,
settle_us 399.3 to 400.0 us), 4 end above it with the start-up on (0.78 to 1.66 V), and 10 end on the resistor
model's spurious solutions (2.66 V or -13.5 kV). The run took 48 minutes on 5 cores.

The held runs step by at most 2 us, and the start-up switches at nearly every step, so they cannot tell a
physical cycle from a numerical one. Each ends with a single step onto the resistor model's spurious solution
(VREF near -13.6 kV and -13.8 kV) a little before 1 ms, so the table gives them only up to that step. In neither
held run does VREF come near 0.19 V or 0.06 V after the ramp.

### 7.2 VREF window

The specification's stretch row vref_accuracy asks VREF within 3% of 0.6 V. The project row vref_window in
`signoff/bgr_sky130.toml` holds supply.vref to the same band, 0.582 to 0.618 V, at every corner, and it gates.
It tightens no locked row and eases none. No locked binding row judges VREF's value, so a fault that moves the
mean passes them all. On the healthy schematic VREF lies between 0.5997 V (sf_125) and 0.6053 V (ss_27), 17.7 mV
and 12.7 mV inside the band.

The table below gives the measured VREF of each fault over the 12 corners. The locked faults were run by
`signoff sim signoff/bgr_sky130.toml supply --schematic` on a copy with each patch built (2026-12-20, commit
47a4300), and the survivors of the review's fault draw by `tclsh blocks/bgr/study/survivors.tcl` (2026-12-20,
commit e40f7fb, section 7.3).

| fault | VREF over the 12 corners | vref_window |
|-------|--------------------------|-------------|
| ptat_resistor_short (locked) | 0.6939 to 0.7594 V | caught at 12 of 12 corners |
| amplifier_pair_0p6 (locked) | 0.0000 to 0.5084 V | caught at 12 of 12 corners |
| startup_removed (locked) | 0.5997 to 0.6053 V | not caught |
| emitters_shorted (locked) | 0.5997 to 0.6053 V | not caught |
| XPD_3 drain shorted to source (survivor) | 0.6207 to 0.6298 V | caught at 12 of 12 corners |
| XNB_5 at half width (survivor) | 0.6078 to 0.6130 V | not caught |
| XR3[43] shorted (survivor) | 0.5872 to 0.5927 V | not caught |
| XPT[4] shorted (survivor) | 0.5997 to 0.6053 V | not caught |

startup_removed is not caught, because the supply bench starts from guesses at the working point and the core
holds itself there without the start-up. Its own row settle_10us catches it. emitters_shorted changes only the
layout of `bgr_qarray`, and the window is judged on the schematic of `bgr`, so VREF does not move. Its row is lvs.
The pair fault's operating points at 125 C land at 0 V, the zero-current state of the faulty core, and those at
27 C and -40 C at 0.43 V and 0.51 V. The window catches it at each of them.

### 7.3 Survivors of the fault draw

A review drew 24 single-device faults on the schematic netlist (seed 20261220: drain-source shorts, gates tied to
sources, open drains, half widths, one resistor segment shorted or opened) and ran them through `tools/bench.tcl`.
Four passed every binding row. `tclsh blocks/bgr/study/survivors.tcl -jobs 4` (2026-12-20, commit e40f7fb) reruns
these four on copies of `bgr.spice` and `bgr_loop.spice` with the edit in `bgr_core`, together with the healthy
netlist. It runs supply and psrr at all 12 corners, tempco at the four 27 C corners, and the 10 us start-up ramp
and the loop at tt_27, ss_m40 and ff_125, and judges each figure against the locked table and vref_window. The
study is no gate. It prints its tables and fails only when a run or an edit fails. The summary below gives the
worst value of each row and its corner.

| fault | supply (3 uA max) | psrr_1k (40 dB min) | tempco (75 ppm/C max) | IPTAT ratio (1.4 min) | settle_10us (200 us max) | phase margin (45 deg min) | VREF tt_27, ss_m40, ff_125 |
|-------|-------------------|---------------------|-----------------------|-----------------------|--------------------------|---------------------------|----------------------------|
| healthy | 1.891 uA ff_125 | 42.3 dB ss_125 | 47.9 ss_27 | 1.674 ff_27 | 113.0 us ss_m40 | 63.4 deg ss_m40 | 0.6050, 0.6029, 0.6004 V |
| XPD_3 | 1.931 uA ff_125 | 42.3 dB ss_125 | 72.9 ss_27 | 1.674 ff_27 | 112.3 us ss_m40 | 63.8 deg ss_m40 | 0.6287, 0.6277, 0.6235 V |
| XNB_5 | 1.910 uA ff_125 | 42.3 dB ss_125 | 47.6 ff_27 | 1.674 ff_27 | 113.2 us ss_m40 | 63.1 deg ss_m40 | 0.6129, 0.6090, 0.6103 V |
| XR3[43] | 1.891 uA ff_125 | 42.5 dB ss_125 | 47.9 ss_27 | 1.674 ff_27 | 111.1 us ss_m40 | 63.4 deg ss_m40 | 0.5924, 0.5904, 0.5878 V |
| XPT[4] | 1.893 uA ff_125 | 42.3 dB ss_125 | 47.9 ss_27 | 1.674 ff_27 | 113.5 us ss_m40 | 63.4 deg ss_m40 | 0.6050, 0.6029, 0.6004 V |

The VREF figures equal the review's to the last digit it gave. Every survivor passes every locked binding row,
for the reasons below, and each stays on the pending list as a survivor.

- XPD_3 (the top device of the pull-up diode stack, drain shorted to source): the diode side of the PD:PO mirror
  loses its cascode, so the output stage's current ratio moves and the amplifier gains a systematic offset. VREF
  rises by 3.4 to 4.5%. Sigma does not move, the loop is unchanged, and the tempco rises to 72.9 ppm/C at ss_27,
  still under its limit. Only the project row vref_window sees it, at all 12 corners.
- XNB_5 (the top device of the OTAB load stack at half width): a smaller systematic offset. VREF rises by 1.0 to
  1.7%, inside the 3% window, and no other figure moves beyond its margin.
- XR3[43] (one of the 48 segments of R3 shorted): a gain error of one segment in 48, so VREF falls by 2.1%. The
  ratio R3 / R1 and R3 / R2 falls alike, so the tempco does not move. The window misses it by 5.2 mV at sf_125.
- XPT[4] (one of the eight 0.42/20 um devices of the start-up sense stack shorted): by hand, the sense leg passes
  about 8 / 7 of its current. The comparator is off at the working point, so no operating-point figure moves beyond
  2 nA of supply current, and the start-up settles within 1.4 us of the healthy time.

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
- The run-time budget of 20 s a transient, which the start-up runs exceed (section 6.4).
- The run-time budget of 5 s an operating point, which the samples of amplifier_pair_0p6 exceed (section 2.1).
- amplifier_pair_0p6 as a listed miss for its locked row vref_sigma (section 7.1).
- The four survivors of the review's fault draw, which no locked binding row sees (section 7.3).
- The SG13G2 sizing record, which must carry the same loop, core-gain, tap and headroom lines.
