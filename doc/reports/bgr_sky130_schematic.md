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
- Compensation: a MiM of 4 units of 20 x 20 um from PG to VDD.

The table below gives the record's predictions, from `tclsh blocks/bgr/size.tcl sky130` (2026-12-20, commit
ea6398b), which uses the kit's `libs.tech/ngspice` models with the resistor temperature coefficient.

| figure | value | limit |
|--------|-------|-------|
| R1 (VT ln 8 / 0.1282 uA at 27 C) | 419.5 kohm | hand value 419.3 kohm |
| supply current at tt 27 C | 1.516 uA | about 1.5 uA |
| supply current at ff, low R, 125 C, every leg | 2.283 uA | 2.7 uA max |
| tail headroom at ss -40 C | 0.273 V | 0.1 V min |
| tail margin over VDSAT, worst -40 C corner (sf) | 0.167 V | above 0 |
| amplifier output headroom at ff 125 C | 0.871 V | above 0 |
| sigma: amplifier | 0.973% | 1.0% max |
| sigma: P3:P1 and P2:P1 mirror | 0.573% | 0.8% max |
| sigma: resistor ratios | 0.170% | 0.6% max |
| sigma: tap ratios of R2a and R2b at -40 C | 0.388% | 0.5% max |
| sigma: diode saturation current | 0.452% | none |
| sigma: total in quadrature | 1.288% | 2% max |

Every offset term goes through the solved core gain dVREF / d(VB - VA) = 5.797 and the kit's mismatch
coefficients. The diode term is not in the plan's budget. It is listed because Q2 at m = 8 draws one mismatch
sample in the models.

## 2 Benches

The benches are xschem templates in `blocks/bgr/tb/`, rendered by `make build` into plain decks. The list below
gives what each prints.

| bench | analysis | figures |
|-------|----------|---------|
| supply | operating point, IPTAT into a 0.9 V source | idd_ua, vref, iptat_ua |
| tempco | `.dc temp -40 125 5` | tc_ppm (box method), iptat_ratio, vref_min, vref_max |
| mc | operating point, one mismatch sample a run | vref |

Each deck starts its solution at the working point with `.nodeset` on VREF and six inner nets. A cold operating
point without it found a second DC solution at tt_27 (VREF 1.66 V, 4 mA from VDD), and a temperature sweep found
it at sf_27. The start-up benches, which are not built yet, must show that no supply ramp ends there.

## 3 Sign-off figures

The figures below are from `signoff run signoff/bgr_sky130.toml` (2026-12-20, commit ea6398b) on the schematic,
with signoff's combined models. Its verdict was SIGNOFF OPEN, with every failure on the pending list. Each row is
given at its worst corner, and the margin is the distance to the limit as a share of the limit.

| row | worst corner | value | limit | margin |
|-----|--------------|-------|-------|--------|
| supply_current | ff_125 | 1.891 uA | 3 uA max | 37% |
| tempco | ss_27 | 47.5 ppm/C | 75 ppm/C max | 37% |
| vref_sigma | tt_m40, 40 samples | 1.48% | 2% max | 26% |
| iptat_is_ptat | ff_27 | 1.674 | 1.4 min | 20% |
| vref_accuracy (stretch) | ss_27 | 0.6053 V (0.9% over 0.6 V) | 0.582 to 0.618 V | 2.1 points of the 3% band |

The supply current runs from 1.139 uA (ss_m40) to 1.891 uA (ff_125), and the tempco from 42.5 ppm/C (sf_27) to
47.5 ppm/C. signoff samples the locked vref_sigma row at its first typical corner, tt_m40, only. The project's own
row vref_sigma_tt_27_125 in `signoff/bgr_sky130.toml` samples tt_27 and tt_125 as well. In CI's sign-off run at
commit bb94916, 79 of its 80 samples ran, and sample 8 at tt_27 gave no value because ngspice overflowed in the
kit's xhigh_po model. That row stays open on the pending list until every sample runs.

That run swept the temperature with `.dc temp`, which took 20 minutes at ss_27 under signoff's ngspice settings.
The tempco bench now sweeps by operating points, each from the nodeset, which gave the same 47.487 ppm/C at ss_27
in 216 s (`tclsh tools/bench.tcl`, combined models, ss with high passives). CI's sign-off run at commit bb94916,
with the new bench, gave the same tempco at all four corners (42.5 to 47.5 ppm/C).

## 4 Second simulation on the resistor-TC models

The figures below are from `tclsh tests/second_sim.test` (2026-12-20, commit ea6398b), which runs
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

## 5 Open items

The rows below stay on the pending list, with their reasons there.

- The layout of `bgr` and `bgr_loop`, so every row above is judged on the schematic only.
- psrr_1k, settle_10us, settle_fast_ramp, settle_1ms_ramp and phase_margin, whose benches are not built.
- The three circuit faults ptat_resistor_short, amplifier_pair_0p6 and startup_removed.
- The second DC solution of section 2.
