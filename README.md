# Waskel

Waskel is a Tcl library of analog layout primitives for Magic, and a microwatt reference laid out from them.
Primitives (package `waskel`, each takes a kit's rule table): guard ring, 3x3 bipolar array 8:1, common-centroid
pair with dummies, ratioed current mirror, interdigitated resistor string, and later the unit MiM array.
Blocks: a sub-1 V Banba band-gap on SKY130 at 1.8 V (the same schematic on SG13G2 at 1.2 V), a code-scaled
bias distributor and a split unit-capacitor array. Built so far: the band-gap's bipolar array cell `bgr_qarray`,
its amplifier cell `bgr_amp`, its core mirror cell `bgr_mirror`, its beta-multiplier cell `bgr_bias` and its
resistor string `bgr_res` (laid out, clean in DRC and LVS), and the band-gap's schematic on SKY130 with its sizing
script and benches.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view that exists: netlists from the xschem schematics, layouts from Magic batch into `build/` |
| `make test` | the test command: tcltest suites (`tests/all.tcl`), `make check-layout`, the datasheet run into `build/`, then `signoff run` for each block |
| `make datasheet` | runs the band-gap benches through CACE, or through the tclsh path where CACE is missing or fails, and writes `doc/bgr_sky130_datasheet.md` with its plots; 3 min 50 s on 2 cores (`taskset -c 4,5 make datasheet`, 2026-12-21, commit 8f9b37a) |

Other targets: `make check-layout` (the project's own KLayout check of guard rings and of the end dummies of pair, mirror and resistor-string rows), `make check-res` (the extracted `bgr_res`'s resistor ratios and taps against the sizing record, through `signoff extract` and `tools/res_ratio.tcl`), `make signoff`, `make views`
(copies freshly built netlists over the committed ones), `make venv` (the pinned Python packages of the project's
own checks and plots, in `build/venv`), `make cace` (CACE 2.13.0 in the same venv), `make characterise` (tables in `doc/reports` from `signoff sim` on the extracted cells
or the schematic, not a sign-off), `make characterise-amp` (its amplifier part alone: `doc/reports/bgr_amp.md`, offset over
the 40 mismatch seeds, gain and output swing of the extracted `bgr_amp`, and the hand offset, 57 s with `taskset -c 4-7 make characterise-amp`, 2026-12-21, commit 3d2245a),
`make characterise-mirror` (its mirror part alone: `doc/reports/bgr_mirror.md`, the P2:P1, P3:P1 and NM2:NM1 current ratios
over the 40 mismatch seeds of the extracted `bgr_mirror` and `bgr_bias` and of the schematic, their hand sigmas, the
sizing record's mirror term and the two cells' areas, 34 s with `taskset -c 4-7 make characterise-mirror`, 2026-12-21,
commit bb0caec).

## Tools

Each tool below can also be run alone from the project's root.

| command | what it does |
|---|---|
| `tclsh blocks/bgr/size.tcl KIT ?-out FILE? ?-work DIR?` | sizes the band-gap from the kit's diode and resistor (ngspice on the kit's `libs.tech/ngspice` models), then netlists the schematic against a draft record and runs it (core gain, tail operating point at -40 C, compensation from the loop bench), and writes the sizing record `blocks/bgr/netlist/bgr.KIT.sizing` (or FILE) only if it meets the limits in `blocks/bgr/size_limits.tcl`; SKY130 only so far; about 2 minutes |
| `tclsh tools/netlist.tcl SCH KIT OUT` | netlists an xschem schematic for one kit with the project's xschemrc, generator named on line 1 |
| `tclsh tools/kitnet.tcl FILE KIT` | checks a netlisted file: only the kit's own devices with their terminal counts, sizes that are numbers in the kit's unit; refuses a generic device, an unbound size name, an ideal element, an unknown kit, a missing or empty file |
| `tclsh tools/render_bench.tcl ?-values {NAME VALUE ...}? TEMPLATE.sch KIT OUT.spice` | renders a CACE bench template into a plain signoff deck: `CACE{vdd}` becomes `{vdd}`, the model, temperature, supply, seed and cell lines are dropped; any CACE variable left fails; with `-values`, every variable takes its value and every line stays, as CACE renders it |
| `tclsh tools/bench.tcl ?options? DECK.spice` | runs one deck in plain ngspice at one condition and prints its `name = value` figures: `-models combined\|ngspice\|none`, `-corner tt\|ss\|ff\|sf`, `-passives typical\|high\|low`, `-temp C`, `-vdd V`, `-seed N`, `-dut FILE` (repeatable), `-dir RUN_FOLDER`, `-deck_only 1`, `-spiceinit FILE`; with `-cace {NAME VALUE ...} -variables {NAME ...}` it renders a template as CACE does (models, temperature and DUT from the template) and reads the figures from the template's result file |
| `tclsh tools/corner_lib.tcl KIT OUT` | writes the templates' corner library (`make build` puts it in `build/KIT/models/corners.lib.spice`): sections `tt`, `ss_high`, `ff_low` and the rest, and `tt_mm` and the rest for mismatch, from the kit's combined models |
| `tclsh tools/cace_yaml.tcl ?-points {CORNER ...}? ?-benches {BENCH ...}? ?-work FOLDER? LIMITS TEMPLATES OUT.yaml` | writes the band-gap's CACE datasheet from the locked limits table: every bench at the table's corners (`make views` writes `blocks/bgr/cace/bgr_sky130.yaml`), or the short form at the points given |
| `tclsh tools/datasheet.tcl ?-path auto\|cace\|tclsh? ?-points {...}? ?-benches {...}? ?-sheet YAML? ?-jobs N? ?-work FOLDER?` | runs the short form by CACE (`cace` on PATH) or by the tclsh path, one `tools/bench.tcl` a run and one folder a run, and writes `results.tsv` and `path.txt` (the path and its reason) in FOLDER; a yaml that tcllib cannot read, a run that fails and a bench that writes no figure all fail it |
| `tclsh tools/datasheet_doc.tcl -work FOLDER -second FILE -plots FOLDER -stamp TEXT -command TEXT OUT.md` | writes the datasheet from a datasheet run, the second simulation's results and the plots |
| `build/venv/bin/python tools/datasheet_plots.py PARAMETERS OUT STAMP` | the datasheet's plots (VREF against temperature, loop gain and phase, PSRR, the three start-ups, the mismatch spread), each under 100 kB and naming its run |
| `tclsh tools/second_sim.tcl ?options?` | supply, tempco and IPTAT rows on the kit's resistor-TC models at tt, ss, ff and sf, limits read from the locked table: `-limits TABLE`, `-dut FILE`, `-decks FOLDER`, `-models SET`, `-dir FOLDER`, `-results FILE` (judge a results file, run nothing) |
| `$PYTHON_EXE tools/check_layout.py KINDS_FILE GDS_FOLDER` | each primitive cell of a block's GDS must sit in a closed tap ring with contacts, each row of a pair or mirror cell must end on both sides in a dummy whose gate, source and drain are tied to the ring, and each row of a resistor string (`waskel_res_*`) in a dummy strip whose two heads are on the ring's net; exit 0 only on PASS |
| `tclsh tools/sim_table.tcl ?-runs DIR ?-samples N?? ?-worst FIGURE ?-max LIMIT?? BENCH FIGURE... < SIM_OUTPUT` | turns `signoff sim` output into a Markdown table, one row a corner, with each mismatch sample read from the run logs under DIR (`signoff sim --out DIR`), exactly samples 1 to N when N is given, and the greatest value of FIGURE named against LIMIT; any unread line, missing figure or sample fails |
| `tclsh tools/amp_offset.tcl -netlist FILE -op FILE ?-measured FILE? ?-corner C? ?-kit KIT? ?-sizing FILE? ?-pdk_root DIR?` | the Pelgrom offset sigma of `bgr_amp` by hand, from the kit's mismatch coefficients, the gate areas of an extracted netlist and the gm / I figures of the `amp_op` run, and the measured sigma of an `amp_offset` run against it, PASS within 30% |
| `tclsh tools/mirror_match.tcl -cell bgr_mirror\|bgr_bias -netlist FILE -op FILE ?-measured FILE? ?-report FILE? ?-corner C? ?-kit KIT? ?-sizing FILE? ?-pdk_root DIR?` | the Pelgrom sigmas of the current ratios P2:P1 and P3:P1 of `bgr_mirror`, or NM2:NM1 of `bgr_bias`, by hand, from the kit's mismatch coefficients, each leg's series steps and gate areas in an extracted netlist and the gm / I figures of the nominal `mirror_ratio` or `bias_ratio` run, and the measured sigmas of a run over samples against them, PASS within 30%; for `bgr_mirror` the sizing record's mirror term beside the hand and measured ones, and with `-report` the cell's area and LVS item from a signoff report.json |
| `tclsh tools/res_ratio.tcl -netlist FILE ?-sizing FILE? ?-cell CELL?` | merges each resistor of `bgr_res` (R1, R2AT, R2AB, R2BT, R2BB, R3T, R3B, RM) from its segments by walking the series chains between the cell's ports in an extracted or schematic netlist, and prints R2a:R2b, R2a/R1, R2b/R1, R3/R1 and the tap fractions of R2a, R2b and R3 against the sizing record (segment resistance = end + slope x l), with each chain's segment count; FAIL beyond 0.5% or on a count that differs; dummies are reported and left out; a branch, a missing chain, an unparsed line or a missing record key fails |
| `tools/kit_match.tcl` (sourced) | the kit's mismatch coefficients from its own model file, and the width factor its models apply, for `size.tcl`, `tools/amp_offset.tcl` and `tools/mirror_match.tcl` |
| `tools/hand_read.tcl` (sourced) | the readers of `tools/amp_offset.tcl` and `tools/mirror_match.tcl`: a subcircuit's fets, a nominal line and a sample sigma of `signoff sim` output, and a sizing record's values |
| `bash tools/ci_tally.sh LOG STATUS` | CI's count of a `make test` log, ending in `N passed, N failed` |
| `tclsh tests/all.tcl ?DIR?` | runs every `*.test` (those named `*.magic.test` in Magic batch); failed cases listed in `tests/misses` are printed, not counted |
| `tclsh blocks/bgr/study/survivors.tcl ?-jobs N? ?-only ID?` | reruns the four survivors of the review's fault draw on copies of the bgr netlists (supply and psrr at the 12 corners, tempco at the 27 C corners, start-up and loop at tt_27, ss_m40 and ff_125) and prints their figures against the locked rows and the project row vref_window; a study, not a gate, that fails only when a run or an edit fails; about 8 minutes on 4 jobs (work folder `build/study/survivors`) |
| `taskset -c N tclsh blocks/bgr/study/unit_times.tcl COMMIT ...` | times the 10 us, 1 us and 1 ms start-up ramps at ss_m40 and ff_125 and one mismatch operating point at tt_m40 (seed 1) on the committed netlist of `bgr` at each commit, one run at a time with `tools/bench.tcl`, and prints the seconds and figures of each; a study, not a gate (work folder `build/study/unit_times`) |
| `tclsh blocks/bgr/study/vsg_sg13g2.tcl` | PMOS VSG on SG13G2 at 125 C for the second review's case 2 (work folder `build/study/vsg_sg13g2`) |

A Magic batch suite runs alone as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
tests/run_magic.tcl tests/NAME.magic.test`. Test inputs that the project writes are in `tests/cases/`. Files taken
from elsewhere would go in `tests/fixtures/`, and there are none yet.

## Primitives

Each primitive draws its own Magic cell and takes the kit's rule table (`kits/KIT/rules.tcl`, read by `waskel::rules
load`, which refuses a missing key, a garbled value or an unknown kit) as its first argument.

| procedure | cell | what it draws |
|---|---|---|
| `waskel::ring RULES -kind psub\|nwell -box {x0 y0 x1 y1}` | the edit cell | a closed ring of tap diffusion, contacts, li and metal1 whose outer edge is the box, um |
| `waskel::bjt_array RULES -name N ...` | `waskel_bjt_array_N` | a 3x3 array of the kit's bipolar unit, 8:1 with the unit in the centre, in a guard ring; li and metal1 inside, pins E1 (centre emitter) and E8 (the eight others) on metal2 just outside the ring, VSS (base, collector, ring) on the ring's metal1 |
| `waskel::diff_pair RULES -name N -type pmos\|nmos -w {WA WB} -l L -fingers F -dummies D -guard nwell\|psub` | `waskel_pair_N` | the two devices of a pair as F fingers a side from Magic's own kit generator, ABBA in one row (F = 2, 6, 10 ...) or ABBA over BAAB in two rows (F a multiple of 4), so both sides share one centroid; D dummies at each row end, gate, source and drain on the body; taps between rows and a guard ring; pins A_G A_D B_G B_D S and B (body) on metal2 left of the ring. It refuses an odd or zero finger count, a finger or length under the kit's minimum or off the grid, zero dummies, no ring, a ring of the wrong well and a type the table cannot draw |
| `waskel::mirror RULES -name N -type pmos\|nmos -legs {LEG ...} ?-beside {LEG ...}? ?-fingers F? ?-rows R? -dummies D -guard nwell\|psub -body NET` | `waskel_mirror_N` | a current mirror of legs `{NAME GATE SOURCE W L STACK ?drain NET? ?units U? ?top {W L ?F?}?}`: STACK series units of W/L from SOURCE, under an optional top device drawn as fingers as wide as the unit, to the drain (the leg's name where none is given), U parallel copies sharing the stack's nets. Each unit is F fingers. One row a stack position (R rows where `-rows` folds it), a row of top fingers, every row centred on the widest. Each row reads the same both ways where the counts allow, else the rows turn the order by one slot a row or reverse it every other row, so every leg's gate-area centroid sits at the group's centre. Legs of `-beside` sit in rows of their own above the group, packed to its length. D dummies at each row end, as large as the device beside them, tied to the body; a guard ring; every drain, gate, source and the body as pins on metal2 left of the ring. It refuses legs that cannot be centred, legs of unequal unit, stack or top, a width, finger or length under the kit's minimum or off the grid, zero dummies, no ring, a leg with no gate or source net, and an empty list |
| `waskel::res_string RULES -name N -width W -resistors {RES ...} ?-rows {LENGTH ROWS ...}? -dummies D -guard psub -body NET` | `waskel_res_N` | a string of the kit's high-ohmic poly segments of width W from Magic's own kit generator, each resistor `{NAME FROM TO COUNT LENGTH ?row ROW?}` a series chain of COUNT segments of LENGTH um from FROM to TO (a tap is a net that two chains share). Segments of one length share that length's rows (ROW puts a resistor's segments in the rows of another length, each strip centred on the row's tallest). The longest length's rows sit in the middle and each other length's rows half below and half above, mirrored; every row is centred on the widest. In every row each resistor's slots sum to its centroid at the row's middle: a row that reads the same both ways where at most one count is odd, else the odd counts in zero-sum triples around the middle, found by a bounded search. D dummies of the row's length at each row end, tied to the body; a psub guard ring; series links on li in channels above and below each row; every FROM and TO net and the body as pins on metal2 left of the ring. It refuses a set it cannot centre (an odd count in a row of even slots), a width outside the device's range, a length under its minimum or off twice the grid, a zero count, zero dummies, no ring or an nwell ring, a resistor with no FROM or TO net or running to itself, counts that the rows do not divide, and an odd row count for a length other than the longest |
| `waskel::device_rows RULES -cell C -type pmos\|nmos -rows {{{NAME W L GATE SOURCE DRAIN} ...} ...} -body NET -guard nwell\|psub -pins {NET ...}` | C | the engine under the pair: rows of generated devices placed as given, sources and drains routed down and gates up on metal1 to metal2 tracks, nets of several rows joined by metal1 columns at the left, the body on the ring; a net with one device that is not a pin is refused |

## Sign-off

The project needs the machine's `signoff` command. It judges the specification in `signoff/*.limits.toml`, locked
and never edited. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints.

## Benches

The band-gap benches are xschem templates in `blocks/bgr/tb/` (supply, tempco, mc, loop, op, psrr, line,
line_step, startup, startup_fast, startup_slow), rendered by `make build` into plain decks in `build/sky130/decks/` and committed in
`blocks/bgr/tb/decks/`. Paths that ran: signoff, for the locked rows on the schematic and for `bgr_qarray`'s characterisation bench (through `make characterise`); the tclsh
path (`tools/bench.tcl`), for the second simulation on the kit's resistor-TC models (`tests/second_sim.test`), the
loop's L/C break (`blocks/bgr/tb/loop_lc.spice`, `tests/loop_lc.test`), the transient PSRR check
(`blocks/bgr/tb/psrr_tran.spice`, `tests/psrr_tran.test`), the start-up runs with the amplifier input skewed by
+-3 sigma (`tests/startup_skew.test`) and the schematic runs of `size.tcl`. `make characterise` runs the 1 us and
1 ms start-up ramps over the 40 mismatch seeds at tt_m40 through `signoff sim`, and the amplifier's own benches
(`blocks/bgr/tb/amp_offset.spice`, `amp_gain.spice`, `amp_op.spice`) on the extracted `bgr_amp`, and the ratio benches
(`blocks/bgr/tb/mirror_ratio.spice`, `bias_ratio.spice`) on the extracted `bgr_mirror` and `bgr_bias` and on the schematic (figures in `doc/reports/bgr_mirror.md`). The figures are in `doc/reports/bgr_sky130_schematic.md`.

The CACE datasheet `blocks/bgr/cace/bgr_sky130.yaml` drives the same templates (staged by `make build` in
`build/sky130/cace/templates` with the block symbols as primitives). CACE netlists `bgr.sch` itself through the
project's xschemrc (`blocks/bgr/xschemrc` sources `xschem/xschemrc`), and `tests/datasheet_agree.test` holds that
netlist to the committed one. The loop bench includes the loop view `bgr_loop` from `make build`, because CACE
netlists only the datasheet's own cell. `make datasheet` runs the short form (tt_27, ss_m40, ff_125, and the 40
mismatch seeds at tt_27). Where `cace` is not in `build/venv` or fails, it takes the tclsh path, which renders the
same templates at the same conditions (`tools/render_bench.tcl -values`) and runs ngspice directly. The datasheet's
first section and the line below name the path that ran.

Datasheet path: cace (cace is on PATH and ran every parameter), in the last `make datasheet` (2026-12-21, commit dcd2129).

## Documents

The review table of the plan's findings is `doc/design_review.rst`. The band-gap datasheet is `doc/bgr_sky130_datasheet.md`,
and reports are in `doc/reports/`.

## Needs

Magic, xschem, netgen, ngspice, KLayout with `$PYTHON_EXE` holding its Python module, tclsh, `signoff`, and
`$PDK_ROOT` with sky130A. `.ci/run` installs the Debian packages it calls and the pinned Python packages (docutils
and matplotlib, into `build/venv`), and fails if a tool is missing. It also installs CACE 2.13.0, the version that
the registry serves, into the same venv. A CACE that does not install fails nothing there, and `make datasheet`
then takes the tclsh path and says so. Only `tests/datasheet_agree.test`, whose three-way comparison cannot run
without CACE, then fails.

## Sizes and kits

Schematics are drawn with the generic symbols nmos4, pmos4, qdiode, rhigh and cmim, and each instance names its
sizes (`W=mirror_w_um L=mirror_l_um m=1`). The project's `xschem/xschemrc` picks the symbol folder of the kit named
by `$PDK`, and block symbols are found by folder (`bgr/bgr_core.sym`). Each symbol's format line calls
`xschem/sizing.tcl`, which looks the names up in the block's sizing record `blocks/BLOCK/netlist/BLOCK.KIT.sizing`,
read as data (`set NAME NUMBER` lines only). Where the environment names a draft record in `WASKEL_SIZING`, that
file is read instead, which is how `size.tcl` netlists the schematic before it writes the record. The kit device lines are therefore written by xschem itself, with sizes
in um on SKY130 and in metres on SG13G2. A missing record or name, a number in place of a name, or a SKY130 resistor
width with no model stops xschem with no netlist, and `tools/netlist.tcl` keeps no netlist that `tools/kitnet.tcl`
refuses.
