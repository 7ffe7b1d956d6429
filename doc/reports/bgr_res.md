# bgr_res: the band-gap's resistor string

## 1 Design

The cell bgr_res holds every resistor of the band-gap core in one interdigitated string of the kit's high-ohmic
poly, sky130_fd_pr__res_xhigh_po_1p41, 1.41 um wide. It is a subcircuit of bgr_core.sch, drawn in bgr_res.sch,
and its layout is drawn by `waskel::res_string` from `blocks/bgr/layout_res.tcl`. The layout reads every
segment's count, length and nets from the cell's own netlist, which xschem writes from bgr_res.sch with the
sizing record's lengths, so that a changed count reaches both views.

The cell's ports are listed below in the order of its subcircuit.

| port | connects to |
|------|-------------|
| VA   | Q1's emitter and P1's drain; top of R2a |
| VB   | P2's drain; top of R1 and R2b |
| VE2  | the eight-unit diode Q2; bottom of R1 |
| TA   | R2a's tap, the amplifier's input MA and the start-up comparator |
| TB   | R2b's tap, the amplifier's input MB |
| VREF | the output; top of R3 |
| ST   | R3's tap, the start-up device MS's source |
| MS   | the beta-multiplier's NM2 source; top of RM |
| VSS  | ground, the string's body and guard ring |

Each resistor is a series chain of equal segments. The values below are the sizing record's, written by
`tclsh blocks/bgr/size.tcl sky130` and committed at 9da7d05, with a segment's resistance taken as
246.45 ohm of heads plus 1417.02 ohm/um of body at 27 C.

| resistor | from | to | segments | segment length | resistance |
|----------|------|----|----------|----------------|------------|
| R1       | VB   | VE2 | 10 | 29.43 um  | 419.5 kohm  |
| R2a, top | VA   | TA  | 8  | 147.15 um | 1670.1 kohm |
| R2a, bottom | TA | VSS | 12 | 147.15 um | 2505.1 kohm |
| R2b, top | VB   | TB  | 8  | 147.15 um | 1670.1 kohm |
| R2b, bottom | TB | VSS | 12 | 147.15 um | 2505.1 kohm |
| R3, top  | VREF | ST  | 24 | 29.43 um  | 1006.8 kohm |
| R3, bottom | ST | VSS | 24 | 29.43 um  | 1006.8 kohm |
| RM       | MS   | VSS | 7  | 144.92 um | 1439.2 kohm |

The string has three rows of vertical strips in a psub guard ring. The middle row holds R2a and R2b, dealt so that
they alternate, with RM's seven segments among them: 47 strips and a dummy at each end. RM's strips are 2.23 um
shorter than the row's, and each is centred on it. R1 and R3 fill two unit rows, one below and one above, each
with five R1 segments and twelve of each half of R3, and a dummy at each end. In every row each resistor's strips
are placed so that its centroid is the row's middle, and the two unit rows mirror each other, so every
resistor's centroid is the string's centre. Series links run on li in channels above and below each row. The
ports leave on metal2 at the left, and the cell brings them to metal3 buses.

## 2 Resistor unit

R1 and R3 take the unit segment, 29.43 um, that gives R1 its value in 10 segments, so that the planted 30% short
of R1 is 3 whole segments. R3 matches R1 and takes the same unit. R2a and R2b match nothing but each other, so
they take a long segment of 5 units, 147.15 um, whose own two heads count in its resistance. RM matches nothing,
so its segment takes the length that gives its value exactly, in the odd count nearest (7). An odd count keeps
the middle row's 47 slots odd, which a row needs to centre any odd count in it.

The sizing's choice of 5 units follows from the taps and the start-up comparator. The candidates were tried on
uncommitted trees on 2026-12-21 with `size.tcl` and `signoff run signoff/bgr_sky130.toml`, and are listed below.

| long segment | R2 segments, tap | R2 against its target | what failed |
|--------------|------------------|-----------------------|-------------|
| 7 units      | 14, 9 of 14 = 0.643 | -0.9% | the loop margin at ss -40 C with four MiM units fell to 62.86 degrees, under the sizing's 63-degree aim, so the sizing took a fifth unit |
| 3 units      | 33, 20 of 33 = 0.606 | +0.2% | a +10% supply step at the -40 C corners tripped the start-up comparator (peak 262 mV at tt_m40) |
| 5 units      | 20, 12 of 20 = 0.600 | +1.2% | chosen |

The start-up comparator (PC1 on VREF, PC2 on TA) trips when TA rises to near VREF. A supply step of +10% in 1 us
lifts TA by about 0.115 V through the amplifier input's gate capacitance, against about 0.11 V between VREF and TA
at tt_m40. With 288 unit segments the step missed the trip point by 17 mV at tt_m40 (TA 0.6005 V against VREF
0.6173 V, in a scratch run of the line_step deck with its waveforms written out, 2026-12-21, commit 0b07637), and
the peak stayed at 16.9 mV at ss_m40 (SKY130 schematic report, section 5). With 3-unit segments it tripped at tt_m40, ss_m40 and
sf_m40. With 5 units it trips at ss_m40 and sf_m40, where the margin is least, and the project's line-step goal
is a pending row (section 6). RM rounded to whole
3-unit segments (11 against 11.5) raised the multiplier current by 4.4%, and the loop margin fell to 62.67
degrees. RM's own length removes that.

The sigma budget of the record is compared below with the one at commit 0b07637, where every resistor took 288
unit segments. The limits are those of `blocks/bgr/size_limits.tcl`.

| term | 288 unit segments (0b07637) | 5-unit R2, RM of its own length (9da7d05) | limit |
|------|-----------------------------|--------------------------------------------|-------|
| amplifier | 0.971% | 0.980% | 1.0% |
| mirror    | 0.573% | 0.573% | 0.8% |
| resistor ratios | 0.170% | 0.170% | 0.6% |
| taps      | 0.388% | 0.386% | 0.5% |
| diodes    | 0.452% | 0.454% | none |
| total     | 1.286% | 1.293% | 2.0% |

The resistor terms hold because the kit's models scale a segment's mismatch with the inverse square root of its
area, so a long segment adds as many units of matching as it has. The amplifier term rises by the tap, 0.600
against 0.602. The loop margin at ss -40 C with four MiM units is 63.69 degrees (63.43 before), so the
compensation stays at four 20 x 20 um units, 3.248 pF.

## 3 Run times

The 105 segments replace 288, and each segment is two behavioural resistors in the kit's model. The times below
are from `taskset -c 7 tclsh blocks/bgr/study/unit_times.tcl 0b07637 9da7d05` (2026-12-21, commit 54e8996),
which runs each bench with `tools/bench.tcl` on one core, one run at a time, on the committed netlist of bgr at
each commit. The machine ran a sign-off on four other cores at the same time, and the same study gave 14.2 s and
24.8 s for the first two runs at 0b07637 in a quieter hour, so the times carry about 40% of spread.

| run | 0b07637, s | 9da7d05, s | settle_us at 9da7d05 |
|-----|-----------|-----------|----------------------|
| 10 us ramp, ss_m40 | 19.7 | 4.6 | 114.2 |
| 10 us ramp, ff_125 | 36.3 | 6.7 | 61.61 |
| mismatch operating point, tt_m40 seed 1 | 0.7 | 0.4 | |
| 1 us ramp, ss_m40 | 16.1 | 5.0 | 115.6 |
| 1 us ramp, ff_125 | 21.8 | 8.1 | 64.67 |
| 1 ms ramp, ss_m40 | 26.1 | 7.6 | 0 |
| 1 ms ramp, ff_125 | 26.0 | 23.3 | 0 |

Every run is under the plan's 20 s but the 1 ms ramp at ff_125. ngspice's `rusage all` on that run's deck gives
2,011 accepted and 231 rejected time points, 23,144 Newton iterations and 20.4 s of its 23.0 s in device
evaluation. That is about ten iterations a point, against four on the same ramp at ss_m40 (6,356 iterations for
1,601 points). The pending row on transient run time stays with this figure.

In CI on two cores (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, 2026-12-21, commit
b1d17df) the band-gap's share took 11.5 minutes: `make datasheet` 206 s and `signoff run` 485 s, of which spec
took 323 s and faults 159 s. The same run at commit 0b07637, with 288 segments, took 34.3 minutes for the same
share (`make datasheet` 6.8 minutes, spec 1,125 s, faults 524 s). The plan allows the band-gap 25 minutes.

## 4 Layout and area

The figures below are from `signoff run signoff/bgr_sky130.toml --only drc,lvs,pex -v` (2026-12-21, on the tree
of commit 9da7d05).

| check | result |
|-------|--------|
| drc   | no violation |
| lvs   | 105 devices and 9 ports match, in the configuration's port order |
| pex   | 443 fF of wiring, no wiring resistors |
| area  | 25,781 um2, 106.9 x 241.1 um |

The plan's share for the string is about 26,000 um2. The middle row is 92.6 um wide and the unit rows 58.6 um,
so about 2,300 um2 beside the unit rows is empty. `make check-layout` passes the string: a closed ring with
contacts on four sides, and dummies at both ends of its three rows.

## 5 Extracted ratios

LVS does not compare resistor bodies. `tools/res_ratio.tcl` therefore walks the series chains between the ports
of the extracted netlist, sums each chain's segments as 246.45 ohm plus 1417.02 ohm/um, and holds the ratios to
the sizing record within 0.5%. The figures below are from `make check-res` (2026-12-21, commit 54e8996), which
runs `signoff extract signoff/bgr_sky130.toml bgr_res` and then the tool.

| figure | extracted | record | deviation |
|--------|-----------|--------|-----------|
| R2a:R2b | 1 | 1 | +0.000% |
| R2a/R1 | 9.953 | 9.953 | +0.000% |
| R2b/R1 | 9.953 | 9.953 | +0.000% |
| R3/R1 | 4.8 | 4.8 | +0.000% |
| R2a tap, R2AB/R2a | 0.6 | 0.6 | +0.000% |
| R2b tap, R2BB/R2b | 0.6 | 0.6 | +0.000% |
| R3 tap, R3B/R3 | 0.5 | 0.5 | +0.000% |

Every chain holds the record's count, and the six dummy strips (412.02 um on VSS) are left out. By hand, R2a/R1 is
20 x (246.45 + 1417.02 x 147.15) / (10 x (246.45 + 1417.02 x 29.43)) = 4,175.2 / 419.49 = 9.953, as the tool
prints. `tests/res_ratio.test` holds the same check on a fresh extraction, a hand sum of R3/R1, and cases just past
0.5% both ways, unequal segments in both orders, a missing chain, a branch, and missing or garbled inputs.

## 6 Rows, faults and open items

The rows below are from `signoff run signoff/bgr_sky130.toml -v` and `signoff run signoff/bgr_sky130.toml --only
faults -v` (2026-12-21, on the tree of commit 9da7d05), on the schematic. Every binding row is met, with its worst
corner below.

| row | worst corner | value | limit |
|-----|--------------|-------|-------|
| supply_current | ff_125 | 1.871 uA | 3 uA max |
| tempco | sf_27 | 42.43 ppm/C | 75 ppm/C max |
| vref_sigma | tt_m40 | 1.387% | 2% max |
| psrr_1k | ss_125 | 42.33 dB | 40 dB min |
| settle_10us | ss_m40 | 114.2 us | 200 us max |
| phase_margin | ff_m40 | 63.53 deg | 45 deg min |
| settle_fast_ramp | ss_m40 | 115.6 us | 200 us max |
| settle_1ms_ramp | every corner | 0 us | 200 us max |
| iptat_is_ptat | ff_27 | 1.674 | 1.4 min |
| vref_sigma_tt_27_125 | tt_27 | 1.335% | 2% max |
| settle_10us_seeds | tt_m40, sample 37 | 101.3 us | 200 us max |
| vref_window | sf_m40 | 0.5937 V | 0.582 to 0.618 V |

VREF's mean moved down by about 6 mV (0.5937 to 0.5988 V over the corners, against 0.5997 to 0.6053 V before),
because R2 is 1.2% over its target. vref_sigma reads 1.387% against 1.15% before. The 40 seeds draw on a netlist
with other devices, and the record's budget is 1.293%.

The planted faults were judged again. ptat_resistor_short now straps out three of R1's ten segments on VB in
bgr_res.sch, and the layout straps the same three on metal. Its copy passes LVS (105 devices match, the strapped
segments dropped on both sides), `tools/res_ratio.tcl` fails it at +42.9% on R2/R1 and R3/R1, and tempco catches
it at 554.8 to 565.3 ppm/C. startup_removed, emitters_shorted, guard_ring_missing, pair_dummy_missing,
mirror_dummy_missing and the new res_dummy_missing are caught. amplifier_pair_0p6 is a void run for vref_sigma:
sample 30 at tt_m40 stops on an overflow of the resistor model (in xr1[4] of xres) and signoff judges no sample
set. Its other samples and the start-up runs of the same dies are in the design review, section 2.14.

The items below stay open on the pending list, with their figures there.

- The project's line-step goal misses at ss_m40 (258.7 mV) and sf_m40, where a +10% supply step trips the
  start-up comparator (section 2).
- The 1 ms ramp at ff_125 takes 23.3 s on one core, over the plan's 20 s (section 3).
- The whole band-gap is not laid out yet, so every row above is judged on the schematic.
