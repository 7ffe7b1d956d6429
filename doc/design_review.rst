=====================================
Waskel design review: findings table
=====================================

1 Findings
==========

The table below holds one row for each finding on the plan: DR1 to DR12 from the
first review, SR1 and SR2 from the second, RR1 to RR3 from the review of the
amplifier and start-up change, and LR1 to LR3 from the review of the layout plan.
Severity is high where a binding row, a sign-off
check or a planted fault would give a wrong verdict, and medium where a part could
not be built as planned. A row stays open until the test or run in its last column
exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 25 20 15

   * - #
     - severity
     - failing case
     - fix, or the reason for none
     - test or run that covers it
     - state, with the run that made it
   * - DR1
     - high
     - The loop deck instantiates ``bgr``. signoff swaps in the extracted cell and
       drops the deck's copy, so a Tian probe on the inner amplifier output is never
       inserted and phase_margin fails at every corner.
     - A second cell ``bgr_loop``, drawn by the same script without the strap from
       the amplifier output to the mirror gates, with ports AOUT and PG.
     - ``signoff run`` prints loop.pm_deg at every corner on ``bgr_loop``. The
       two-pole known-answer test of the Tian formula.
     - Shown on the schematic (section 2.8). The layout of ``bgr_loop`` is not
       drawn, so its DRC and LVS are open.
   * - DR2
     - high
     - On the 1 ms ramp the core is up before the ramp ends, so a settling time
       counted from the ramp end is negative. With the start-up removed, VREF sits
       flat at its own final value and counts as settled.
     - settle_us = max(0, last time outside 1% minus ramp end). A final VREF outside
       0.45 to 0.75 V prints 1e4.
     - RC known-answer cases (settles during the ramp gives 0, never starts gives
       1e4, a known time constant). startup_removed gives 1e4.
     - Shown on the schematic (section 2.10). settle_us meets its known answers,
       the 1 ms ramp gives 0 at every corner, and startup_removed gives 1e4.
   * - DR3
     - high
     - CACE netlists the schematic again with xschem on every run, so a mapper run
       after xschem is never seen and ngspice stops on the generic devices.
     - The mapping happens inside xschem: one generic symbol set per kit, chosen by
       the project's xschemrc from $PDK, sizes bound by tcleval from the sizing
       record. ``tools/kitnet.tcl`` only checks.
     - ``make build`` and a CACE run give the same netlist. kitnet.tcl refuses a
       generic device, a symbolic size and nokit.
     - Shown on SKY130 (section 2.1). CACE netlists bgr.sch through the project's
       xschemrc, and its netlist equals the committed view line for line.
   * - DR4
     - high
     - SKY130 at ff, 125 C and low resistance. The core scales as 1/R and the PTAT
       legs as T/R, giving 2.92 uA before the start-up sense leg and leakage.
     - A per-kit budget set from the worst corner (SKY130 about 1.5 uA at tt 27 C).
       ``size.tcl`` predicts the worst-corner sum with every leg and holds it at or
       under 2.7 uA.
     - The sizing record's worst-corner sum against a hand sum. supply_current at
       ff_125.
     - Shown on the schematic (section 2.6). Not laid out yet.
   * - DR5
     - high
     - SG13G2 rhigh at bcs and 125 C is 0.60 of typical, so the shared budget gives
       3.31 uA at ff_125 before start-up and leakage.
     - An SG13G2 budget of about 1.35 uA at tt 27 C, leg by leg.
     - bgr_sg13g2 supply_current at ff_125. The sizing record's worst-corner sum.
     - Open: SG13G2 is not built.
   * - DR6
     - high
     - signoff's combined SKY130 models give res_xhigh_po no temperature
       coefficient, so up to about 50 ppm/C on VREF through I_Q = VT ln 8 / R1(T) is
       never seen by sign-off.
     - tempco, supply and IPTAT also run on the kit's ``libs.tech/ngspice`` models
       as a project check that gates ``make test``. Sizing uses the models with the
       coefficient. Both figures go in the datasheet.
     - The second simulation at tt, ss, ff and sf, tc_ppm at or under 75.
     - Shown on the schematic (section 2.7).
   * - DR7
     - high
     - VA is 0.80 V at -40 C and the VSG of pfet_01v8 at 0.1 uA is about 1.0 V, so
       a PMOS input pair on VA and VB leaves no room for its tail.
     - The pair senses matched taps at about 0.6 of R2a and R2b, inside the same
       interdigitated string.
     - The sizing record's headroom line. The tail device in saturation at every
       -40 C corner.
     - Shown in the SKY130 sizing record (section 2.6).
   * - DR8
     - high
     - P3:P1 mismatch alone is 1.28% at 20/8 um, and R1:R3 is 1.0%. With a 2 mV
       amplifier offset the total is 2.2% against the 2% row.
     - A sigma budget in the sizing record (amplifier, P3:P1, resistor ratios), with
       the device areas that give it.
     - vref_sigma at the tt corners. The sizing record's budget lines.
     - Shown on the schematic (section 2.6).
   * - DR9
     - medium
     - diff_pair took one width, so the 0.6 patch either stops the build or leaves
       the layout unchanged. A shrunk VA-side device moves the mean as much as sigma.
     - diff_pair takes a width per side. The patch edits the one size that netlist
       and layout both read, on the VB side. The prediction is recorded before the
       run.
     - signoff's faults item amplifier_pair_0p6, with predicted and measured
       sigma/mean.
     - signoff prints it caught on the schematic, through two samples that no
       power-up reaches, so it is a listed miss for vref_sigma (section 2.11).
       The project row vref_window catches it. The patch now edits the sizing
       record's pair_b_w_um, which both the netlist and the bgr_amp layout read
       (section 2.12).
   * - DR10
     - high
     - The primitives drew flat into the edit cell, so the layout check could find
       no pair or mirror cell. The example mirror call had no guard ring.
     - Each primitive draws its own cell ``waskel_KIND_NAME``. Every array, pair,
       mirror and resistor string has a ring. The check fails when a block lacks a
       kind that its ``layout.kinds`` names.
     - Planted ring-removed and dummy-removed patches fail ``make check-layout``.
       An empty block fails it.
     - Shown for the bipolar array, the pair, the mirror and the resistor string
       (sections 2.2, 2.12, 2.13 and 2.14).
   * - DR11
     - high
     - A 5.477 um MiM square is 63.3 fF under the kit's model C = 2 fF/um2 x (w +
       0.15)(l + 0.15), so the array reads 498.7 fF, over the 496.1 fF limit.
     - The rule table carries the MiM constants. The unit is a 5.327 um square.
       Netlists use ``m=``.
     - pca total capacitance on the extracted array. ``cap_total.tcl`` against the
       hand value.
     - Open: the capacitor array is not built.
   * - DR12
     - medium
     - The metal plan named li to metal3 only. The SKY130 MiM top plate is reached
       through via3 on metal4.
     - metal4 for MiM top plates.
     - DRC and LVS clean on the compensation MiM and the capacitor array.
     - Partly shown (section 2.3).
   * - SR1
     - high
     - SKY130, -40 C, 2 mV adverse amplifier offset. The start-up lifts VA with the
       diodes still off, lets go, and the taps match at any current, so VREF sits
       near 0.25 V.
     - The start-up is released by comparing a copy of the core current with
       VA/R2a, not by a fixed VA threshold.
     - Start-up benches over the 40 seeds at the -40 C corners. startup_removed
       still caught.
     - Shown on the schematic (section 2.10). The 40 seeds at tt_m40 and the
       +-3 sigma skew at ss_m40 and sf_m40 settle within 114 us.
   * - SR2
     - high
     - SG13G2 at 125 C. An OTA whose output is an input device's drain needs VSG_in
       plus VSG_mirror of at least 0.98 V and gets 0.55 to 0.75 V.
     - A current-mirror OTA with a PMOS pull-up output stage. The output headroom
       at ff 125 C goes in both sizing records.
     - The sizing records' output headroom line. bgr_sg13g2 rows at the 125 C
       corners.
     - Held for the plan (section 2.5). The SKY130 record holds the output
       headroom (section 2.6). SG13G2 is not sized yet.
   * - RR1
     - high
     - SG13G2 tt_m40 with 0.5 um rhigh. A tap-ratio sigma of 0.20% moves VB - VA by
       1.6 mV, which through the solved gain of 5.70 is 1.54% of VREF. The total is
       2.12% while the budget passed it.
     - A tap-ratio term of at most 0.5% at -40 C in the budget. Every offset term
       goes through the solved gain and the kits' resistor mismatch coefficients.
       Wider R2a and R2b on SG13G2.
     - The sizing records' budget lines for both kits. vref_sigma at tt_m40.
     - Shown for SKY130 with the gain solved on the schematic and held to a second
       figure (section 2.6). SG13G2 is not sized yet.
   * - RR2
     - high
     - 40-seed start-up runs on three ramps and two kits are 240 transients, 40 to
       120 minutes on 2 cores, and ss_m40 and sf_m40 are never sampled.
     - The 10 us ramp over 40 seeds at tt_m40 as a project row. A test skews the
       input pair by 3 sigma each way at ss_m40 and sf_m40. The 1 us and 1 ms ramps
       over the seeds run in ``make characterise``.
     - CI's time at each landing. The skewed start-up test. The mismatch start-up
       row.
     - Partly shown (section 2.10). The row, the skew test and the seed runs in
       ``make characterise`` exist. In CI the runs take 24 to 46 s on average,
       over their 20 s budget, which stays open.
   * - RR3
     - medium
     - The tail headroom check sat at sf -40 C, where the PMOS is fast. The PMOS
       VSG, and so the headroom loss, is largest at ss -40 C.
     - Headroom at ss -40 C, and the tail in saturation at every -40 C corner.
     - The sizing record's headroom line at ss_m40. The tail's operating point at
       the -40 C corners.
     - Shown for SKY130 from the schematic's operating point at every -40 C
       corner (section 2.6). SG13G2 is not sized yet.
   * - LR1
     - high
     - The three circuit faults edit the schematic alone, and the layout takes its
       sizes and counts from elsewhere. Each fault's extracted copy is then the
       healthy band-gap, its row passes and the faults check fails.
     - One source for every size and count, read by the schematic and the layout
       alike, so that each patch changes both views. A test that each fault's copy
       passes LVS.
     - The faults group on the extracted netlists. The LVS of each fault's copy.
     - Part shown (section 2.14): ``bgr_res`` reads its segments from the netlist
       of its own schematic, and ptat_resistor_short's copy passes LVS with three
       R1 segments strapped out in both views. Open: the band-gap is not laid out
       yet, and the faults are judged on the schematic.
   * - LR2
     - high
     - amplifier_pair_0p6 is caught through two of 40 samples (seeds 2 and 32 at
       0.19 V and 0.06 V). The other 38 give 1.19%, which is a miss.
     - A catch counts only where each outlying sample is confirmed by a start-up
       transient of the same die that ends at the same VREF. Otherwise the fault
       is a listed miss with the analysis.
     - The start-up runs of seeds 2 and 32 with the fault at tt_m40. The fault's
       verdict after extraction.
     - Shown on the schematic (sections 2.11 and 2.14). After the resistor unit's
       change one sample is void and three lie far out, and no power-up of those
       dies reaches its low operating point. The fault stays a listed miss for
       vref_sigma. The verdict after extraction waits for the layout.
   * - LR3
     - medium
     - The mirror primitive took one size, gate and source for the whole group.
       The band-gap's loads have two gate nets, NM2's source is MS, PR is
       0.42/20 um beside a 2/10 um row, and the core legs are stacks.
     - The primitive takes its legs one by one, each with its gate, source, size
       and stack. PR sits beside the row.
     - The LVS of bgr_amp and bgr_bias. The mirror's cases for two gate lines and
       for a leg with its own source.
     - Shown (section 2.13). ``waskel::mirror`` takes its legs one by one.
       bgr_amp's loads and pull-ups, bgr_mirror and bgr_bias are drawn with it
       and pass LVS (``signoff run``, 2026-12-21, commit 7276749), and its Magic
       cases hold two gate lines and a leg whose source is its own net.
       ``doc/reports/bgr_mirror.md`` (``make characterise-mirror``, 2026-12-21,
       commit bb0caec) gives both cells' areas and the P2:P1, P3:P1 and NM2:NM1
       sigmas against their hand values.

2 Evidence
==========

2.1 Kit mapping inside xschem (DR3)
-----------------------------------

Both kits now have the five generic symbols (nmos4, pmos4, qdiode, rhigh, cmim)
with the same pins, each with its kit's device line. The project's xschemrc picks
the folder from $PDK and refuses any other kit. Every size is bound inside xschem
by name from the block's sizing record, and a missing record, a missing name or a
number in place of a name stops xschem with no netlist. ``tools/kitnet.tcl``
refuses a generic device, an unbound size, a wrong-kit model and nokit.
``tclsh tests/kitnet.test`` (30 cases, 2026-12-20, commit 5da554a) netlists a
schematic with one instance of each symbol for both kits and holds both results
to the expected kit lines.

CACE runs xschem in ``blocks/bgr``, where ``blocks/bgr/xschemrc`` sources the
project's xschemrc, so the kit devices and sizes come from the same binding.
``tclsh tests/datasheet_agree.test`` (17 cases, 2026-12-20, commit 31cbfcd) runs
CACE 2.13.0 on the supply, tempco and loop benches at tt_27 and holds the netlist
that CACE wrote and included to ``blocks/bgr/netlist/bgr.sky130.spice``, device
line for device line. In the same run the CACE path, the tclsh path and
``signoff sim`` agree on supply.idd_ua (1.43262 uA), supply.vref (0.604981 V),
tempco.tc_ppm (45.8383 ppm/C) and loop.pm_deg (65.9944 degrees) to the six digits
that the benches write. The SG13G2 datasheet is not built.

2.2 Layout check (DR10)
-----------------------

``waskel::bjt_array`` draws its own cell ``waskel_bjt_array_q`` inside a guard
ring. ``make check-layout`` finds it by name in the GDS and checks the ring from
geometry. The planted patch guard_ring_missing (one ring side removed) fails the
check. signoff's faults item guard_ring_missing passed in ``signoff run
signoff/bgr_sky130.toml`` (2026-12-19, commit 8bcf643), and so does the case
check_layout-fault-ring-missing in ``tests/check_layout.test``. A block whose kinds
list names bjt_array but holds no such cell fails the check (case
check_layout-no-kind). The dummy-removed fault pair_dummy_missing is shown in
section 2.12.

2.3 Metal plan (DR12)
---------------------

bgr_qarray keeps to the metal plan. It uses li and metal1 inside the primitive,
its pins E1 and E8 are on metal2 outside the ring, and metal3 and up are left
free. It is DRC-clean in Magic and the kit's KLayout deck (``signoff run
signoff/bgr_sky130.toml``, 2026-12-19, commit 8bcf643). No MiM is drawn yet, and
the rule table has no via3 or metal4, so the row stays open until the compensation
MiM and the capacitor array are clean.

2.4 Start-up release (SR1)
--------------------------

On a power-up from the all-off state, the start-up circuit stays on until diode
current flows, which it finds by comparing a copy of the core current with VA/R2a,
not by a fixed VA threshold.
The runs that show it are in section 2.10.

2.5 OTA output headroom on SG13G2 (SR2)
---------------------------------------

The table below is from ``tclsh blocks/bgr/study/vsg_sg13g2.tcl`` (SG13G2 models,
125 C, run again on 2026-12-19 at commit 372131e). It gives the VSG of a diode-connected
sg13_lv_pmos input device (4/4 um at 0.1 uA) and mirror device (4/8 um at
0.25 uA).

.. list-table::
   :header-rows: 1

   * - corner
     - VSG input (V)
     - VSG mirror (V)
     - sum (V)
   * - tt
     - 0.272
     - 0.377
     - 0.648
   * - ff
     - 0.222
     - 0.325
     - 0.547
   * - ss
     - 0.320
     - 0.426
     - 0.746

The sum needed is about 0.98 V (VDD 1.2 V, taps at 0.32 V, 0.1 V across the input
device), so the case holds. A PMOS-input OTA whose output is an input device's
drain cannot drive the mirror gates hot. The amplifier therefore gets an output
stage pulled up from VDD, its legs are counted in the supply budget, and the output
headroom at ff 125 C is recorded in both kits' sizing records before layout.

2.6 Sizing and the schematic rows (DR4, DR7, DR8, RR1, RR3, SR2)
-----------------------------------------------------------------

The sizing record ``blocks/bgr/netlist/bgr.sky130.sizing`` is from ``tclsh
blocks/bgr/size.tcl sky130`` (2026-12-20, commit 453642e, equal to the committed
record). It predicts 2.283 uA at ff, low resistance and 125 C with every leg
counted, and an output headroom of 0.871 V at ff 125 C. ``size.tcl`` now netlists
the drawn schematic against a draft record and runs it. The tail headroom
VDD - V(OTAS) is 0.218 V at ss -40 C, and the tail sits 0.151 V (tt), 0.151 V
(ss), 0.149 V (ff) and 0.123 V (sf) over its VDSAT at the -40 C corners. These
come from the schematic's operating point, which carries the pair's body effect.
The earlier device-level estimate, 0.273 V, was 55 mV high. The op bench prints
the same tail figures at all 12 corners in ``doc/reports/bgr_sky130_op.md``
(``make characterise``).

The core gain dVREF / d(VB - VA) is 5.789, from an AC run of the schematic at
tt -40 C with a source in series with the VA-side input, times the tap fraction.
``tests/size.test`` holds it against a second figure from two operating points
with 0 and 1 mV on that source, 5.774 (0.27% apart, limit 2%). The linearised
core gave 5.797 and R3 / R1 is 4.8. Through the solved gain the sigma budget is
0.971% for the amplifier, 0.573% for the mirror, 0.170% for the resistor ratios,
0.388% for the tap ratios and 1.286% in total, and ``size.tcl`` refuses a record
with any term past its limit. ``tests/size.test`` holds each limit with a case
just past it, R1 to the hand value and the worst-corner sum to a hand sum.

``signoff run signoff/bgr_sky130.toml -v`` (2026-12-20, commit 453642e) judged
the rows on the schematic with signoff's combined models. The supply current is
1.891 uA at ff_125, its worst corner, against 3 uA. The tempco is 47.5 ppm/C at
ss_27, the IPTAT ratio at least 1.674, and vref_sigma 1.48% over 40 samples at
tt_m40 (1.41% at tt_27 and 1.35% at tt_125 in the project's row). VREF lies
within 0.5999 to 0.6053 V at all 12 corners. The rows stay pending until the
layout is drawn.

2.7 Second simulation on the resistor-TC models (DR6)
-----------------------------------------------------

``tclsh tests/second_sim.test`` (2026-12-20, commit 453642e) runs the supply
and tempco benches on the kit's ``libs.tech/ngspice`` models at tt, ss, ff and
sf, with the passives of the locked corners. All 12 figures pass. The worst
tempco is 53.5 ppm/C at ss_27, the supply current is 1.45 to 1.52 uA and the
IPTAT ratio is 2.12 to 2.13. The same benches on signoff's combined models give
the figures of section 2.6. The resistor coefficient raises the IPTAT ratio from
about 1.68 to 2.12 and moves the tempco by up to 10 ppm/C.

2.8 Loop, probe and compensation (DR1)
--------------------------------------

The loop bench ``blocks/bgr/tb/loop.sch`` runs on ``bgr_loop``, listed as a cell
with no layout yet, with a Tian probe between AOUT and PG. ``signoff run
signoff/bgr_sky130.toml -v`` (2026-12-20, commit 453642e) printed loop.pm_deg,
loop.ugf_hz and loop.dc_gain_db at all 12 corners. phase_margin/schematic
passed, with the least margin 63.7 degrees at tt_m40 against 45 degrees. The
unity-gain frequency lies between 8.3 and 11.3 kHz.

``tclsh tests/loop_probe.test`` (2026-12-20, commit 474033e) runs the committed
deck's control block on ideal loops. The two-pole loop gives 67.323 degrees and
8383.8 Hz against the hand values 67.325 degrees and 8384.0 Hz. The same loop
inverted gives -112.7 degrees, a loop whose gain stays under 1 prints -1e3, and
two loops with two crossings each pick the crossing with the least margin in
either order. ``tclsh tests/loop_lc.test`` (2026-12-20, commit 453642e) breaks
the real loop at tt_27 with an inductor and capacitor and a replica of PG's load
on AOUT. Its margin, 65.90 degrees, is 0.46 degrees under the Tian figure.

The MiM is sized by ``size.tcl`` from the same bench, as the fewest units of
20 x 20 um whose margin at ss -40 C reaches 63 degrees. It chose 4 units
(3.25 pF, 63.81 degrees). The DRC and LVS of ``bgr_loop`` wait for its layout.

2.9 Supply benches
------------------

No finding names them, but they complete the plan's bench list. ``signoff run
signoff/bgr_sky130.toml -v`` (2026-12-20, commit 5f9eb3e) judged psrr_1k on the
schematic at all 12 corners. The least rejection at 1 kHz is 42.3 dB at ss_125
against 40 dB. Line regulation is at most 0.77 mV/V (sf_m40) against the stretch
limit of 10 mV/V. The project's line-step goals hold with a peak of 16.9 mV
(20 mV goal) and a recovery of 29.4 us (50 us goal), both at ss_m40. Known
answers and the transient PSRR cross-check are in ``tests/line.test``,
``tests/line_step.test`` and ``tests/psrr_tran.test`` (same commit), with the
figures in the SKY130 schematic report, section 5.

2.10 Start-up and the circuit faults (DR2, DR9, SR1, RR2)
----------------------------------------------------------

``tclsh tests/startup.test`` (2026-12-20, commit 1e98686) holds the settle_us
measure to its known answers: 0 for a start during the ramp, 1e4 for a core
that never starts, 91.80 us against the hand value 92.10 us for a lag after the
ramp, and the last exit, not the first entry, for a ringing start.
``signoff run signoff/bgr_sky130.toml -v`` (2026-12-20, commit 1e98686) judges the
three start-up rows on the schematic at all 12 corners. The 10 us ramp settles
within 113.0 us (ss_m40), the 1 us ramp within 114.6 us (ss_m40), and the 1 ms
ramp before its end at every corner. The project's row settle_10us_seeds gives
94.7 to 101.1 us over the 40 seeds at tt_m40. ``tclsh tests/startup_skew.test``
(2026-12-20, commit 54f69ab) skews the amplifier input by +3 and -3 sigma of its
offset (1.835 mV) at ss_m40 and sf_m40, and the four runs settle in 98.6 to
113.4 us. ``make characterise`` (commit 59b1d78) runs the 1 us and 1 ms ramps over the
same seeds: the worst of 41 runs settles in 103.0 us on the 1 us ramp, and every
run on the 1 ms ramp settles before the ramp ends.

These runs needed a new start-up circuit. The first one pulled PG to VSS, so
VREF ran to the rail, settling took up to 185.5 us, its comparator fired a
second time at -40 C, and five of 41 runs at tt_m40 ended on the resistor
model's spurious solution. MS now pulls PG toward the middle of R3, so the
pull stops near PG's working point (SKY130 schematic report, section 6).

The same run caught all three circuit faults. ptat_resistor_short gave 527.4
to 538.1 ppm/C on tempco, against about 460 predicted. startup_removed gave 1e4
at every corner, as predicted. amplifier_pair_0p6 was predicted at 2.1 to 2.3%
and measured at 17.7%. Its mean VREF falls to about 0.51 V, next to the start-up
comparator's trip point, so the start-up stays partly on, and two of the 40
samples sit at 0.19 V and 0.06 V. The catch rests on those two samples and
not on the offset that the budget predicted. Section 2.11 shows that no power-up
of the same dies reaches them.

2.11 The pair fault's outlying samples (LR1, LR2, LR3)
------------------------------------------------------

signoff's catch of amplifier_pair_0p6 rests on two of its 40 samples at tt_m40,
seeds 2 and 32, whose operating points lie at 0.188 V and 0.057 V. The start-up
bench was run on the same dies with the patch (``signoff sim
signoff/bgr_sky130.toml startup --schematic --corner tt_m40 --samples 40`` on a
copy with the patch, 2026-12-20, commit 47a4300), after the prediction was
committed. The 10 us ramp ends at 0.531 V on seed 2 and at 0.783 V with the
start-up on for seed 32. Held to 3 ms (scratch runs of the same run decks, the
same day), both dies cycle with VREF between 0.49 and 0.68 V as the start-up comparator switches at its trip point, and
neither comes near 0.19 V or 0.06 V. The low operating points are DC solutions
that gmin stepping finds and no power-up reaches, so the catch is not confirmed.
The fault stays a listed miss for vref_sigma on the pending list, and signoff's
verdict stays what it prints. The project row vref_window catches the same patch
at every corner, and the fault amplifier_pair_0p6_window holds that catch. The
runs are in the SKY130 schematic report, sections 7.1 and 7.2.

LR1 and LR3 wait for the layout issues. The planted faults are still judged on
the schematic, and the mirror primitive is not built.

2.12 Pair primitive and the amplifier cell (DR9, DR10)
------------------------------------------------------

``waskel::diff_pair`` draws the pair as fingers from Magic's own generator, placed
by reference. Each side's fingers go ABBA in one row, or ABBA over BAAB in two rows
when the count divides by four, so both sides share one centroid. Every row ends in
a dummy at each side, with gate, source and drain on the body, and the pair sits in
a guard ring with a tap strap between its rows. ``tests/diff_pair.magic.test``
(49 cases in Magic batch) holds the pattern, the centroid, the dummies, the pins,
Magic's flat netlist of each side and each refusal one grid step past its limit.

``bgr_amp`` is the amplifier as its own subcircuit of ``bgr_core``, laid out by
``blocks/bgr/layout_amp.tcl`` from the sizing record. The input pair is
``waskel_pair_amp``, eight 12 um fingers a side in two rows. The tail, the NMOS
loads and the PMOS pull-up are rows of the same engine, each with end dummies and a
ring. The first draw used four 24 um fingers a side, and Magic's latch-up rule LU.3
found 14 places of P-diffusion more than 15 um from an N-tap. Shorter fingers and
the tap straps between rows cleared it. ``signoff run signoff/bgr_sky130.toml``
(2026-12-20, commit 56514fe) passes drc, lvs and pex on ``bgr_amp``, whose area is
21,196 um2. That is six times the plan's figure for the amplifier, because each row
of 2/20 um load and pull-up devices carries its own routing channels. The pending
row for the area says so.

The same run caught every planted fault. pair_dummy_missing, which drops the right
dummies of the pair's top row, made ``make check-layout`` print "row 2 has no dummy
at its right end". amplifier_pair_0p6 now edits ``pair_b_w_um`` in the sizing
record, which both the netlist and ``layout_amp.tcl`` read. On a copy with the patch
(2026-12-20, commit 56514fe, a configuration naming ``bgr_amp`` alone), LVS passed
with MB at 57.6 um in both views, and the healthy layout against the patched netlist
failed LVS. signoff still judges the rows on the schematic, where the fault gave
17.7% on vref_sigma as before, so it stays a listed miss (section 2.11).

``make characterise-amp`` (2026-12-21, commit 9929c9b) runs the amplifier's own
benches on the extracted ``bgr_amp`` (``doc/reports/bgr_amp.md``). Over the 40
mismatch seeds at tt_27 the input offset has a sigma of 0.561 mV, 3.8% under the
Pelgrom hand value of 0.583 mV from the kit's coefficients, the extracted gate
areas and gm / I from the schematic. The open-loop DC gain is 78.3 to 78.9 dB at
tt_27, ff_125, ss_m40 and sf_m40, and the slope of the open-loop sweep gives 79.3 to
80.3 dB at its peak, a second method within 1.5 dB. At ff_125 the output reaches
1.278 V, 0.522 V under VDD, where the incremental gain has fallen to half.

2.13 Mirror primitive and the mirror and bias cells (LR3, DR10)
---------------------------------------------------------------

``waskel::mirror`` takes its legs one by one, each with its gate, source, unit size,
series stack, parallel units, drain and an optional top device over the stack. It
draws one row a stack position and one row of top fingers as wide as the unit, each
centred on the widest. A row reads the same both ways where the counts allow. Where
they do not, the rows turn the dealt order by one slot a row or reverse it every
other row, so that every leg's gate-area centroid sits at the group's centre. Legs
that need no match, such as the start-up sense copy PT, sit in short rows of their
own above the group. Every row ends in a dummy tied to the body at each side, and
the group sits in a guard ring. ``tests/mirror.magic.test`` (65 cases in Magic
batch) holds the pattern and the centroid of 1:1:1 stacks, 1:8, two gate lines and
1:1:2 in two fingers over two rows. The centroids there are read from Magic's own
instance boxes. The suite also holds Magic's flat netlist of each leg, the pins, the
end dummies for unequal sizes in both orders, and each refusal one grid step past
its limit. A search over every count set of up to four legs in up to four rows
checks that every pattern returned is centred.

The amplifier's tail, NMOS loads (NA and NC on OTAA, NB and NO on OTAB) and PMOS
pull-ups are now drawn with the primitive. ``bgr_mirror`` (P1, P2 and P3 as three
8/20 um units under a 32/4 um cascode in four 8/4 um fingers, with PT and PK
beside) and ``bgr_bias`` (NM1 in the middle of NM2's eight units, and PM1, PM2 and
PI in two fingers a unit over two rows, with PR beside) are subcircuits of
``bgr_core`` and read every size from the sizing record. The flattened band-gap
has the same 356 device lines, and ``signoff sim signoff/bgr_sky130.toml supply
--schematic --corner tt_27`` prints the same idd (1.432618 uA) and VREF (0.604981 V)
on commit 825b810 and on the split schematic (2026-12-21, the tree of commit
7276749).
``signoff run signoff/bgr_sky130.toml`` (2026-12-21, commit 7276749) passes drc, lvs
and pex on bgr_qarray, bgr_amp, bgr_mirror and bgr_bias. The areas are 19,428,
9,657 and 2,580 um2 for bgr_amp, bgr_mirror and bgr_bias, all over the plan's
shares, and the pending row for the area says so. In the same run the planted
patch mirror_dummy_missing, which drops the right dummies of the last matched row of
every mirror, made ``make check-layout`` print "no dummy at its right end" for six
of the eight cells, and guard_ring_missing and pair_dummy_missing were caught as
before.

``make characterise-amp`` (2026-12-21, commit 3d2245a) ran the amplifier's benches
again on the redrawn ``bgr_amp``. The offset sigma over the 40 seeds is 0.68 mV, 16.6%
over the hand value of 0.583 mV. The schematic gave 0.677 mV, so the earlier 0.561 mV
lay at the low end of the spread over 40 seeds. The DC gain fell from 78.3 to 78.9 dB
to 76.3 to 77.2 dB, because the cascodes are now drawn as four 2/4 um fingers, and the
kit's models are binned by width. The pending row on finger models holds this until
the schematic names the fingers it is drawn with.

``make characterise-mirror`` (2026-12-21, commit bb0caec) gives the ratio sigmas of
the extracted cells over 40 seeds at tt_27 (``doc/reports/bgr_mirror.md``). P2:P1 and
P3:P1 read 0.321%, 19.5% over the Pelgrom hand value of 0.269% from the kit's
coefficients and the extracted gate areas, and NM2:NM1 reads 2.18% against 2.17%. At
-40 C the measured ratios give a mirror term of 0.674% of VREF, against 0.573% in the
sizing record and 0.8% in the budget. On the schematic NM2:NM1 reads 3.12%, because
the kit's models give the eight units of NM2's one line (m=8) a single draw. The
pending list holds that.

The sign-off run at commit 7276749 showed two effects of the split on the schematic's simulations. The
new order of the netlist's lines sent the 10 us start-up ramp at sf_m40, and seed 13
at tt_m40, to the resistor model's spurious solutions (VREF 2.66 V and -13.6 kV).
The short ramps now take reltol 1e-4, as the 1 ms ramp did. Both runs then settle
in 99 us, in ngspice on the same run decks with signoff's settings (2026-12-21). The fault amplifier_pair_0p6 lost a sample to an overflow inside
the resistor model during gmin stepping, so signoff voids its sample set. It was a
listed miss already (section 2.11), and the pending list names the void run.

2.14 Resistor string and the resistor unit (LR1, LR2, DR10)
-----------------------------------------------------------

``waskel::res_string`` draws each resistor as a series chain of strips of the kit's
high-ohmic poly, in rows of one length each. The longest length sits in the middle
row and each other length in mirrored rows below and above it. In every row each
resistor's slots sum to its centroid at the row's middle, by a palindrome where at
most one count is odd, and otherwise by zero-sum triples of slots around the middle.
A row of even slots cannot centre an odd count, and the primitive refuses it.
``tests/res_string.magic.test`` (66 cases in Magic batch) checks this against a
search over every set of three or four resistors of up to seven segments, and holds
the band-gap's string drawn clean in DRC, Magic's netlist of each chain, the
dummies, the pins, the centroids from Magic's own instance boxes and each refusal.

The band-gap's resistors are the cell ``bgr_res``, a subcircuit of ``bgr_core``. R1
and R3 keep the 29.43 um unit, and R2a and R2b take 5-unit segments, so that the
string has 105 segments against 288. The sizing counts each long segment's own two
heads, and RM takes a length of its own (144.92 um) that gives its value exactly.
The choice against 3-unit and 7-unit segments is in the bgr_res report, section 2.
``signoff run signoff/bgr_sky130.toml`` (2026-12-21, tree of commit 9da7d05) meets
every binding row on the schematic and passes drc, lvs and pex on ``bgr_res``
(25,781 um2). ``make check-res`` (2026-12-21, commit 54e8996) reads the extracted
string and gives every ratio and tap within 0.000% of the record. The 10 us ramp at
ff_125 now takes 6.7 s against 36.3 s on one core, and the 1 ms ramp at ff_125 still
takes 23.3 s (``blocks/bgr/study/unit_times.tcl``, commit 54e8996).

LR1 for the string: the layout reads each segment's count, length and nets from
the cell's netlist, which xschem writes from ``bgr_res.sch``. The patch
ptat_resistor_short now gives three of R1's segments both ends on VB in the
schematic, and the layout straps the same three out on metal. On a copy with the
patch, signoff's LVS matches 105 devices (the strapped segments dropped on both
sides), ``tools/res_ratio.tcl`` fails the extracted string at +42.9% on R2/R1 and
R3/R1, and tempco catches the fault at 554.8 to 565.3 ppm/C (``signoff run
signoff/bgr_sky130.toml --only faults``, 2026-12-21, tree of commit 9da7d05). The
new planted patch res_dummy_missing drops the right-hand dummy of the string's top
row, and ``make check-layout`` prints "row 3 has no dummy at its right end".

LR2 after the change: in the same faults run, amplifier_pair_0p6's sample 30 at
tt_m40 stops on an overflow of the resistor model, so signoff voids the run. Samples
16, 19 and 37 give 0.031 V, -14.2 kV and 15 uV. The 10 us start-up ramp of the same
dies ends at 0.505, 0.522 and 0.522 V (``signoff sim signoff/bgr_sky130.toml startup
--schematic --corner tt_m40 --samples 40`` on a copy with the patch, 2026-12-21,
tree of commit 9da7d05), so none of the three is confirmed. The other 36 samples lie
from 0.497 to 0.517 V with sigma/mean 0.99%, under the row's 2%, so the fault stays
a listed miss for vref_sigma. Its mean of about 0.51 V fails vref_window at every
corner. At tt_27 the operating point (0.435 V) and the end of the start-up ramp
(0.437 V) agree.

