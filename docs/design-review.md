# Design review: the project's table

One row for each finding of the plan's design review (DR1 to DR12), and one for each case of the second review
(issue 5: SR1, SR2). Each row names the test or run that shows its fix, and its state with the run that made it.
A row is open until that run exists and passes.

| # | finding, in short | test or run that must show the fix | state |
|---|---|---|---|
| DR1 | the Tian probe cannot sit inside the signed-off `bgr` | `signoff run` prints loop.pm_deg at every corner on `bgr_loop`; the two-pole known-answer test of the Tian formula | open: `bgr_loop` not built |
| DR2 | settle_us fails a working reference and passes a dead one | RC known-answer cases (settles during the ramp: 0; never starts: 1e4; known time constant); startup_removed gives 1e4 | open: start-up benches not built |
| DR3 | CACE netlists the generic schematic, not the kit netlist | `make build` and a CACE run give the same netlist; kitnet.tcl refuses a generic device, a symbolic size and nokit | open: first step only, see below |
| DR4 | SKY130 supply budget leaves about 90 nA at ff 125 C, low R | sizing record's worst-corner sum against a hand sum; supply_current at ff_125 | open: sizing not built |
| DR5 | SG13G2 supply current over 3 uA at ff 125 C | bgr_sg13g2 supply_current at ff_125; sizing record's worst-corner sum | open: SG13G2 not built |
| DR6 | signoff's SKY130 models give xhigh_po no temperature coefficient | second simulation on the libs.tech/ngspice models at tt ss ff sf: tc_ppm <= 75 | open: benches not built |
| DR7 | no tail headroom for a PMOS pair at -40 C on SKY130 | sizing record's headroom line at sf -40 C; tail device in saturation at every -40 C corner | open: sizing not built |
| DR8 | the 2% sigma is spent on the amplifier alone | vref_sigma at the tt corners; the sizing record's budget lines | open: sizing not built |
| DR9 | amplifier_pair_0p6 can be neither drawn nor sure to fail | signoff faults item amplifier_pair_0p6, with predicted and measured sigma/mean | open: pair primitive not built |
| DR10 | the layout check cannot find the primitives; the mirror had no ring | planted ring-removed and dummy-removed patches fail `make check-layout`; an empty block fails it | partly shown: see DR10 below |
| DR11 | a 60 fF MiM unit sized from 2 fF/um2 alone breaks the 472.5 fF row | pca total_capacitance on the extracted array; cap_total.tcl against the hand value | open: capacitor array not built |
| DR12 | the metal plan could not reach a MiM top plate | DRC and LVS clean on the compensation MiM and the capacitor array | partly shown: see DR12 below |
| SR1 | start-up can let go before the diodes conduct, VREF stuck low with amplifier offset | the three start-up benches repeated over the 40 mismatch seeds, -40 C first | not built yet: pending row bgr:startup:mismatch_seeds |
| SR2 | with tapped inputs the OTA output cannot rise to the PMOS mirror's gate at 1.2 V, 125 C | output headroom at ff 125 C in both kits' sizing records; bgr_sg13g2 rows at the 125 C corners | held for the plan (run SR2 below); not built yet: pending row bgr:sizing:output_headroom |

## Evidence so far

DR3. The band-gap's first cell is netlisted by xschem inside the project's own xschemrc, which picks the kit's
symbol folder from $PDK and refuses any other kit; its one generic symbol (qdiode) carries the SKY130 device
line. `signoff run signoff/bgr_sky130.toml` holds the committed netlist equal to a fresh build (rebuilt) and
LVS-clean against the layout (run of 2026-12-19, commit 8bcf643). CACE and kitnet.tcl are not built, so DR3
stays open.

DR10. `waskel::bjt_array` draws its own cell `waskel_bjt_array_q` inside a guard ring; `make check-layout` finds
it by name in the GDS and checks the ring from geometry. The planted patch guard_ring_missing (one ring side
removed) fails the check: signoff's faults item guard_ring_missing passed in `signoff run signoff/bgr_sky130.toml`
(2026-12-19, commit 8bcf643), and so does the case check_layout-fault-ring-missing in tests/check_layout.test. A block whose
kinds list names bjt_array but holds no such cell fails the check (case check_layout-no-kind). Dummy-removed
needs the pair primitive: open.

DR12. bgr_qarray keeps to the metal plan: li and metal1 inside the primitive, its pins E1 and E8 on metal2
outside the ring, metal3 and up untouched; DRC-clean in Magic and the kit's KLayout deck (`signoff run
signoff/bgr_sky130.toml`, 2026-12-19, commit 8bcf643).
No MiM is drawn yet, and the rule table has no via3 or metal4: open until the compensation MiM and the
capacitor array are clean.

SR1. Not simulated: the start-up circuit, amplifier and mismatch benches are not built. The rule for the start-up
circuit: it stays on until diode current flows (compare the core-current copy with VA/R2, not a fixed VA
threshold), and the start-up benches run over the 40 mismatch seeds as well as at the nominal die.

SR2. Run `tclsh blocks/bgr/study/vsg_sg13g2.tcl` (SG13G2 models, 125 C, 2026-12-19): diode-connected
sg13_lv_pmos, input device 4/4 um at 0.1 uA and mirror device 4/8 um at 0.25 uA.

| corner | VSG input (V) | VSG mirror (V) | sum (V) |
|---|---|---|---|
| tt | 0.272 | 0.377 | 0.648 |
| ff | 0.222 | 0.325 | 0.547 |
| ss | 0.320 | 0.426 | 0.746 |

The sum needed is about 0.98 V (VDD 1.2 V, taps at 0.32 V, 0.1 V across the input device), so the case holds:
a PMOS-input OTA whose output is an input device's drain cannot drive the mirror gates hot. The rule for the
amplifier: an output stage pulled up from VDD (a current-mirror OTA), its legs counted in the supply budget,
and the output headroom at ff 125 C recorded in both kits' sizing records before layout.
