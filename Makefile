#-----------------------------------------------------------------------------
# Makefile  Build, check, sign off and test every Waskel view
#-----------------------------------------------------------------------------

#--- Settings ----------------------------------------------------------------

KIT      ?= sky130
PYTHON   ?= $(or $(PYTHON_EXE),python3)
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD    := build/$(KIT)
SIGNOFF  := signoff/bgr_sky130.toml
VENV     := build/venv

# pinned Python packages: the project's checks and plots, and CACE
DOCUTILS   := docutils==0.23.2
MATPLOTLIB := matplotlib==3.11.2
CACE       := cace==2.13.0

# band-gap cells and benches built so far
BGR_CELLS   := bgr_qarray bgr_amp bgr_mirror bgr_bias bgr_res bgr bgr_loop
BGR_LAYOUTS := bgr_qarray bgr_amp bgr_mirror bgr_bias bgr_res
BGR_BENCHES := supply tempco mc loop op psrr line line_step startup startup_fast startup_slow
BGR_SYMBOLS := bgr bgr_loop

# CACE datasheet of the band-gap, and its short form
CACE_SHEET  := blocks/bgr/cace/bgr_$(KIT).yaml
LIMITS      := signoff/bgr_$(KIT).limits.toml

.PHONY: all build netlists decks models cace-templates layouts views venv cace check-layout check-res second-sim characterise characterise-amp datasheet signoff test clean
all: build

#--- Build -------------------------------------------------------------------

build: netlists decks models cace-templates layouts

netlists:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(BUILD)/netlist
	@for c in $(BGR_CELLS); do \
	  tclsh tools/netlist.tcl blocks/bgr/$$c.sch $(KIT) $(BUILD)/netlist/$$c.spice || exit 1; done

decks:
	@mkdir -p $(BUILD)/decks
	@for b in $(BGR_BENCHES); do \
	  tclsh tools/render_bench.tcl blocks/bgr/tb/$$b.sch $(KIT) $(BUILD)/decks/$$b.spice || exit 1; done

# The templates' corner library, written from the kit's files under PDK_ROOT
models:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@tclsh tools/corner_lib.tcl $(KIT) $(BUILD)/models/corners.lib.spice

# CACE's template folder: the bench templates, and the block symbols they place, as primitives
cace-templates:
	@rm -rf $(BUILD)/cace/templates && mkdir -p $(BUILD)/cace/templates
	@cp blocks/bgr/tb/*.sch $(BUILD)/cace/templates/
	@for s in $(BGR_SYMBOLS); do sed 's/type=subcircuit/type=primitive/' blocks/bgr/$$s.sym > $(BUILD)/cace/templates/$$s.sym; done

layouts:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@rm -rf $(BUILD)/mag $(BUILD)/gds
	@for c in $(BGR_LAYOUTS); do \
	  $(MAGIC) blocks/bgr/layout_$${c#bgr_}.tcl $(BUILD) > $(BUILD)/layout_$$c.log 2>&1 </dev/null; \
	  test -s $(BUILD)/gds/$$c.gds || { echo "make: no GDS for $$c (see $(BUILD)/layout_$$c.log)"; tail -5 $(BUILD)/layout_$$c.log; exit 1; }; \
	  if grep -q '^Error' $(BUILD)/layout_$$c.log; then grep '^Error' $(BUILD)/layout_$$c.log; exit 1; fi; done

#--- Views and tools ---------------------------------------------------------

# Copy freshly built netlists and decks over the committed views ([[rebuilt]] holds them equal).
views: netlists decks
	@for c in $(BGR_CELLS); do cp $(BUILD)/netlist/$$c.spice blocks/bgr/netlist/$$c.$(KIT).spice; done
	@for b in $(BGR_BENCHES); do cp $(BUILD)/decks/$$b.spice blocks/bgr/tb/decks/$$b.spice; done
	@tclsh tools/cace_yaml.tcl $(LIMITS) blocks/bgr/tb $(CACE_SHEET)

# Python packages of the project's own checks, in a venv under build/
venv:
	@test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	@$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(DOCUTILS) $(MATPLOTLIB)

# CACE, in the same venv. Where it does not install, make datasheet takes the tclsh path.
cace: venv
	@$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(CACE)

#--- Checks ------------------------------------------------------------------

check-layout:
	$(PYTHON) tools/check_layout.py blocks/bgr/layout.kinds $(BUILD)/gds

# Ratios and taps of the extracted resistor string against the sizing record. tests/res_ratio.test
# runs the same check.
check-res: build
	@signoff extract $(SIGNOFF) bgr_res > $(BUILD)/extract_bgr_res.txt 2>&1 || { cat $(BUILD)/extract_bgr_res.txt; exit 1; }
	@tclsh tools/res_ratio.tcl -netlist build/extracted/bgr_res.spice -sizing blocks/bgr/netlist/bgr.$(KIT).sizing

# Supply, tempco and IPTAT rows on the kit's resistor-TC models, which signoff does not load.
# tests/second_sim.test runs the same check, one case a figure.
second-sim: build
	@tclsh tools/second_sim.tcl -dut $(BUILD)/netlist/bgr.spice -decks $(BUILD)/decks -dir $(BUILD)/second_sim

#--- Characterisation --------------------------------------------------------

# Start-up at the cold typical corner, nominal and over the 40 fixed mismatch seeds. signoff sim
# prints only the spread of the samples, so sim_table.tcl reads each one from the run logs in --out.
STARTUP_SAMPLES := 40
STARTUP_SIM   = signoff sim $(SIGNOFF) $(1) --schematic --corner tt_m40 --samples $(STARTUP_SAMPLES) --out $(BUILD)/sim_$(1)

# limits of the two start-up rows, read from the locked table, and the worst line that sim_table.tcl prints against them
ROW_MAX = $(shell awk '/^name = "$(1)"/ {row = 1} row && /^max = / {print $$3; exit}' signoff/bgr_sky130.limits.toml)
SETTLE_MAX_US_startup_fast := $(call ROW_MAX,settle_fast_ramp)
SETTLE_MAX_US_startup_slow := $(call ROW_MAX,settle_1ms_ramp)
WORST_SETTLE  := s/^worst: \([^ ]*\) settle_us = \([^ ]*\), \([^ ]*\) \([a-z]*\) the maximum \([^ ]*\)$$

# Characterisation tables in doc/reports, from `signoff sim` on the extracted cells or the schematic (not a sign-off).
# The run's date and commit, expanded once before the recipe's first report changes the tree.
RUN_STAMP = $(shell date -u +%F), commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . || echo ', with local changes')
characterise: build
	@test -n "$(SETTLE_MAX_US_startup_fast)" || { echo "make: no max for settle_fast_ramp in signoff/bgr_sky130.limits.toml"; exit 1; }
	@test -n "$(SETTLE_MAX_US_startup_slow)" || { echo "make: no max for settle_1ms_ramp in signoff/bgr_sky130.limits.toml"; exit 1; }
	@signoff sim $(SIGNOFF) qarray > $(BUILD)/sim_qarray.txt 2>&1 || { cat $(BUILD)/sim_qarray.txt; exit 1; }
	@{ echo "<!-- generated by make characterise (signoff sim $(SIGNOFF) qarray, tools/sim_table.tcl); do not edit -->"; \
	  echo "# bgr_qarray: delta-VBE after extraction"; echo; \
	  echo "## 1 Bench"; echo; \
	  echo "Bench blocks/bgr/tb/qarray_dvbe.spice drives 1 uA into the unit emitter E1 and 1 uA into the eight-unit emitter E8."; \
	  echo "The figure dvbe_ratio is dvbe over k T / q ln 8, which is 1 for an ideal pair of diodes."; echo; \
	  echo "## 2 Results"; echo; \
	  echo "The figures below are from \`signoff sim $(SIGNOFF) qarray\` ($(RUN_STAMP)), after extraction."; echo; \
	  tclsh tools/sim_table.tcl qarray dvbe_mv vbe1_mv dvbe_ratio < $(BUILD)/sim_qarray.txt; } > $(BUILD)/bgr_qarray_dvbe.md
	@mv $(BUILD)/bgr_qarray_dvbe.md doc/reports/bgr_qarray_dvbe.md
	@echo "characterise: wrote doc/reports/bgr_qarray_dvbe.md"
	@signoff sim $(SIGNOFF) op --schematic > $(BUILD)/sim_op.txt 2>&1 || { cat $(BUILD)/sim_op.txt; exit 1; }
	@{ echo "<!-- generated by make characterise (signoff sim $(SIGNOFF) op --schematic, tools/sim_table.tcl); do not edit -->"; \
	  echo "# bgr: operating point of the amplifier tail and the start-up clamp"; echo; \
	  echo "## 1 Bench"; echo; \
	  echo "Bench blocks/bgr/tb/op.sch runs one operating point of bgr at each corner, with IPTAT delivered into a 0.9 V source."; \
	  echo "The tail XMT of the amplifier bgr_amp has its source on VDD and its drain on OTAS, the common source of the input pair."; \
	  echo "The figure tail_vsd_v is VDD - V(OTAS), tail_vdsat_v is the magnitude of the device's vdsat, and tail_margin_v is their difference."; \
	  echo "The tail is in saturation where tail_margin_v is positive."; \
	  echo "The figures pg_v and st_v are the mirror gates PG and the start-up clamp tap ST, the middle of R3, where the start-up device's source sits."; echo; \
	  echo "## 2 Results"; echo; \
	  echo "The figures below are from \`signoff sim $(SIGNOFF) op --schematic\` ($(RUN_STAMP)), on the schematic."; echo; \
	  tclsh tools/sim_table.tcl op tail_vsd_v tail_vdsat_v tail_margin_v vref pg_v st_v < $(BUILD)/sim_op.txt; } > $(BUILD)/bgr_sky130_op.md
	@mv $(BUILD)/bgr_sky130_op.md doc/reports/bgr_sky130_op.md
	@echo "characterise: wrote doc/reports/bgr_sky130_op.md"
	@$(call STARTUP_SIM,startup_fast) > $(BUILD)/sim_startup_fast.txt 2>&1 || { cat $(BUILD)/sim_startup_fast.txt; exit 1; }
	@$(call STARTUP_SIM,startup_slow) > $(BUILD)/sim_startup_slow.txt 2>&1 || { cat $(BUILD)/sim_startup_slow.txt; exit 1; }
	@$(foreach b,startup_fast startup_slow,tclsh tools/sim_table.tcl -runs $(BUILD)/sim_$(b) -samples $(STARTUP_SAMPLES) \
	  -worst settle_us -max $(SETTLE_MAX_US_$(b)) $(b) settle_us vref_final t_out_us < $(BUILD)/sim_$(b).txt > $(BUILD)/table_$(b).txt &&) true
	@{ echo "<!-- generated by make characterise ($(call STARTUP_SIM,startup_fast), $(call STARTUP_SIM,startup_slow), tools/sim_table.tcl); do not edit -->"; \
	  echo "# bgr: start-up over the mismatch seeds"; echo; \
	  echo "## 1 Bench"; echo; \
	  echo "Benches blocks/bgr/tb/startup_fast.sch and blocks/bgr/tb/startup_slow.sch ramp VDD of bgr from 0 V to 1.8 V in 1 us and in 1 ms, from the all-off state, and hold it for 400 us."; \
	  echo "The figure settle_us is the time from the end of the ramp until VREF stays within 1% of its final value vref_final, and t_out_us is the same instant counted from the start of the ramp."; \
	  echo "A reference that never starts prints 10000 for both times."; \
	  echo "Each bench runs once on the typical models at tt_m40, then on 40 fixed mismatch seeds at the same corner (tt_m40_sample_1 to tt_m40_sample_40)."; \
	  echo "The limit on settle_us is $(SETTLE_MAX_US_startup_fast) us on the 1 us ramp and $(SETTLE_MAX_US_startup_slow) us on the 1 ms ramp."; echo; \
	  echo "## 2 Results"; echo; \
	  echo "The figures below are from \`$(call STARTUP_SIM,startup_fast)\` and \`$(call STARTUP_SIM,startup_slow)\` ($(RUN_STAMP)), on the schematic."; echo; \
	  echo "The 1 us ramp (bench startup_fast) gives the following times."; echo; \
	  sed -n '/^|/p' $(BUILD)/table_startup_fast.txt; echo; \
	  sed -n '$(WORST_SETTLE)/The longest settling time on the 1 us ramp is \2 us, in run \1, which is \3 us \4 the \5 us limit./p' $(BUILD)/table_startup_fast.txt; echo; \
	  echo "The 1 ms ramp (bench startup_slow) gives the following times."; echo; \
	  sed -n '/^|/p' $(BUILD)/table_startup_slow.txt; echo; \
	  sed -n '$(WORST_SETTLE)/The longest settling time on the 1 ms ramp is \2 us, in run \1, which is \3 us \4 the \5 us limit./p' $(BUILD)/table_startup_slow.txt; } \
	  > $(BUILD)/bgr_sky130_startup_seeds.md
	@test "$$(grep -c '^The longest settling time on the 1 [um]s ramp' $(BUILD)/bgr_sky130_startup_seeds.md)" = 2 || \
	  { echo "make: a worst run is missing from $(BUILD)/bgr_sky130_startup_seeds.md"; exit 1; }
	@mv $(BUILD)/bgr_sky130_startup_seeds.md doc/reports/bgr_sky130_startup_seeds.md
	@echo "characterise: wrote doc/reports/bgr_sky130_startup_seeds.md"
	$(CHARACTERISE_AMP)
	$(CHARACTERISE_MIRROR)

#--- Amplifier ---------------------------------------------------------------

# bgr_amp alone: offset over the mismatch seeds, gain and output swing at four corners, gm / I
# on the schematic (its bench names devices), and the hand offset from the extracted gate areas.
# Both targets run the same recipe, so that `make characterise` stamps every report alike.
AMP_SAMPLES := 40
AMP_CORNERS := tt_27,ff_125,ss_m40,sf_m40
AMP_NETLIST := build/extracted/bgr_amp.spice
AMP_OFFSET_SIM = signoff sim $(SIGNOFF) amp_offset --corner tt_27 --samples $(AMP_SAMPLES) --out $(BUILD)/sim_amp_offset
AMP_GAIN_SIM   = signoff sim $(SIGNOFF) amp_gain --corner $(AMP_CORNERS) --out $(BUILD)/sim_amp_gain
AMP_OP_SIM     = signoff sim $(SIGNOFF) amp_op --schematic --corner tt_27 --out $(BUILD)/sim_amp_op
AMP_EXTRACT    = signoff extract $(SIGNOFF) bgr_amp --out $(BUILD)/extract_bgr_amp
AMP_HAND       = tclsh tools/amp_offset.tcl -netlist $(AMP_NETLIST) -op $(BUILD)/sim_amp_op.txt -measured $(BUILD)/sim_amp_offset.txt

define CHARACTERISE_AMP
@$(AMP_OFFSET_SIM) > $(BUILD)/sim_amp_offset.txt 2>&1 || { cat $(BUILD)/sim_amp_offset.txt; exit 1; }
@$(AMP_GAIN_SIM) > $(BUILD)/sim_amp_gain.txt 2>&1 || { cat $(BUILD)/sim_amp_gain.txt; exit 1; }
@$(AMP_OP_SIM) > $(BUILD)/sim_amp_op.txt 2>&1 || { cat $(BUILD)/sim_amp_op.txt; exit 1; }
@$(AMP_EXTRACT) > $(BUILD)/extract_bgr_amp.txt 2>&1 || { cat $(BUILD)/extract_bgr_amp.txt; exit 1; }
@tclsh tools/sim_table.tcl -runs $(BUILD)/sim_amp_offset -samples $(AMP_SAMPLES) amp_offset offset_mv idd_ua tail_vsd_v otaa_v otad_v \
  < $(BUILD)/sim_amp_offset.txt > $(BUILD)/table_amp_offset.txt
@tclsh tools/sim_table.tcl amp_gain dc_gain_db flatness_db peak_gain_db mid_input_v aout_low_v aout_high_v aout_headroom_v \
  < $(BUILD)/sim_amp_gain.txt > $(BUILD)/table_amp_gain.txt
@tclsh tools/sim_table.tcl amp_op pair_gm_per_a load_gm_per_a pullup_gm_per_a pair_ua load_ua pullup_ua \
  < $(BUILD)/sim_amp_op.txt > $(BUILD)/table_amp_op.txt
@$(AMP_HAND) > $(BUILD)/hand_amp_offset.txt 2>&1 || { cat $(BUILD)/hand_amp_offset.txt; exit 1; }
@{ echo "<!-- generated by make characterise-amp ($(AMP_OFFSET_SIM), $(AMP_GAIN_SIM), $(AMP_OP_SIM), $(AMP_EXTRACT), tools/sim_table.tcl, tools/amp_offset.tcl); do not edit -->"; \
  echo "# bgr_amp: offset, gain and output swing of the band-gap amplifier"; echo; \
  echo "## 1 Benches"; echo; \
  echo "Each bench biases the tail from a diode-connected 2/10 um pfet that carries the multiplier current, 0.05 uA at 27 C and proportional to absolute temperature, so the tail carries four times that current."; \
  echo "The inputs sit at the taps' working voltage, 0.4141 V at 27 C and falling by 1.069 mV/K."; \
  echo "Bench blocks/bgr/tb/amp_offset.spice connects AOUT to the inverting input TA and holds TB at the taps' voltage."; \
  echo "The figure offset_mv is V(AOUT) - V(TB), the offset referred to the input, idd_ua is the amplifier's own supply current and tail_vsd_v is VDD - V(OTAS)."; \
  echo "Bench blocks/bgr/tb/amp_gain.spice closes the loop at DC through a 1e18 H inductor and a level shift that sets AOUT at the working voltage of PG, and holds TA at AC ground with 1 F."; \
  echo "The figure dc_gain_db is the gain from TB to AOUT at 1 mHz, and flatness_db is its change from 1 mHz to 10 mHz."; \
  echo "The same bench then opens the loop and sweeps V(TB) - V(TA) in 1 uV steps around mid_input_v, the input that puts AOUT at half of VDD."; \
  echo "AOUT rises with that input, so TB is the non-inverting input."; \
  echo "The output's limits aout_low_v and aout_high_v are where the incremental gain falls to half of its peak (peak_gain_db), and aout_headroom_v is VDD - aout_high_v."; \
  echo "Bench blocks/bgr/tb/amp_op.spice sets the gain bench's working point and prints gm / I of the input device MA, and of the load stack NA and the pull-up stack PD as whole stacks, from the impedance of each diode node at 1 mHz."; echo; \
  echo "## 2 Offset"; echo; \
  echo "The figures below are from \`$(AMP_OFFSET_SIM)\` ($(RUN_STAMP)), after extraction, one row a mismatch seed."; echo; \
  cat $(BUILD)/table_amp_offset.txt; echo; \
  sed -n 's/^measured_offset_mv = \(.*\)$$/The sigma of offset_mv over the $(AMP_SAMPLES) seeds is \1 mV./p' $(BUILD)/hand_amp_offset.txt; echo; \
  echo "## 3 Gain and output swing"; echo; \
  echo "The figures below are from \`$(AMP_GAIN_SIM)\` ($(RUN_STAMP)), after extraction."; echo; \
  cat $(BUILD)/table_amp_gain.txt; echo; \
  echo "## 4 Hand offset"; echo; \
  echo "The hand value follows the sizing script: sqrt(pair^2 + load^2 (gm_load / gm_pair)^2 + pull-up^2 (gm_pullup / gm_pair)^2)."; \
  echo "Each term adds kit coefficient x width factor / sqrt(area) over its legs in quadrature, so two equal legs give sqrt(2) times one leg."; \
  echo "The gm / I figures below are from \`$(AMP_OP_SIM)\` ($(RUN_STAMP)), on the schematic."; echo; \
  cat $(BUILD)/table_amp_op.txt; echo; \
  echo "The gate areas of the table below are read from $(AMP_NETLIST), written by \`$(AMP_EXTRACT)\` ($(RUN_STAMP)), and the kit's coefficients from its own file under PDK_ROOT."; echo; \
  sed -n '/^|/p' $(BUILD)/hand_amp_offset.txt; echo; \
  sed -n '/^PASS: /p' $(BUILD)/hand_amp_offset.txt; } > $(BUILD)/bgr_amp.md
@test "$$(grep -c '^The sigma of offset_mv\|^PASS: ' $(BUILD)/bgr_amp.md)" = 2 || \
  { echo "make: the measured sigma or the hand comparison is missing from $(BUILD)/bgr_amp.md"; exit 1; }
@mv $(BUILD)/bgr_amp.md doc/reports/bgr_amp.md
@echo "characterise: wrote doc/reports/bgr_amp.md"
endef

characterise-amp: build
	$(CHARACTERISE_AMP)

#--- Mirror and bias ---------------------------------------------------------

# The core mirror bgr_mirror and the beta-multiplier's NMOS pair in bgr_bias: current ratios
# over the mismatch seeds and gm / I at the nominal die, after extraction and on the schematic,
# the hand sigmas from the extracted gate areas, and each cell's area from its LVS run.
.PHONY: characterise-mirror
MIRROR_SAMPLES    := 40
MIRROR_BENCHES    := mirror_ratio bias_ratio
CELL_mirror_ratio := bgr_mirror
CELL_bias_ratio   := bgr_bias
SAMPLE_FIGURES_mirror_ratio := p1_ua p2_ua p3_ua p2_p1_ratio p3_p1_ratio
SAMPLE_FIGURES_bias_ratio   := nm1_ua nm2_ua nm2_nm1_ratio
OP_FIGURES_mirror_ratio     := $(SAMPLE_FIGURES_mirror_ratio) p1_gm_per_a p2_gm_per_a p3_gm_per_a
OP_FIGURES_bias_ratio       := $(SAMPLE_FIGURES_bias_ratio) nm1_gm_per_a nm2_gm_per_a
MIRROR_SIM            = signoff sim $(SIGNOFF) $(1) --corner tt_27 --samples $(MIRROR_SAMPLES) --out $(BUILD)/sim_$(1)
MIRROR_OP_SIM         = signoff sim $(SIGNOFF) $(1) --corner tt_27 --out $(BUILD)/sim_$(1)_op
MIRROR_SCHEMATIC_SIM  = signoff sim $(SIGNOFF) $(1) --schematic --corner tt_27 --samples $(MIRROR_SAMPLES) --out $(BUILD)/sim_$(1)_schematic
MIRROR_SCHEMATIC_OP   = signoff sim $(SIGNOFF) $(1) --schematic --corner tt_27 --out $(BUILD)/sim_$(1)_schematic_op
MIRROR_EXTRACT        = signoff extract $(SIGNOFF) bgr_mirror bgr_bias --out $(BUILD)/extract_mirror_bias
MIRROR_LVS            = signoff run $(SIGNOFF) --only lvs --out $(BUILD)/lvs_mirror_bias
MIRROR_HAND           = tclsh tools/mirror_match.tcl -cell $(CELL_$(1)) -netlist build/extracted/$(CELL_$(1)).spice \
  -op $(BUILD)/sim_$(1)_op.txt -measured $(BUILD)/sim_$(1).txt -report $(BUILD)/lvs_mirror_bias/report.json
MIRROR_HAND_SCHEMATIC = tclsh tools/mirror_match.tcl -cell $(CELL_$(1)) -netlist $(BUILD)/netlist/$(CELL_$(1)).spice \
  -op $(BUILD)/sim_$(1)_schematic_op.txt -measured $(BUILD)/sim_$(1)_schematic.txt
MIRROR_REPORT        := doc/reports/bgr_mirror.md

# one command, its output in FILE.txt, printed where it fails
MIRROR_RUN = $(1) > $(2).txt 2>&1 || { cat $(2).txt; exit 1; }

# The LVS run judges the other laid-out cells too. Only the two cells' own items gate this
# report, and the hand tool reads those from the run's report.json.
# On the schematic the hand tool's verdict is printed, not required. The kit's models draw one
# threshold for an instance line, so NM2's line with m=8 varies there as a single unit.
define CHARACTERISE_MIRROR
@$(call MIRROR_RUN,$(MIRROR_EXTRACT),$(BUILD)/extract_mirror_bias)
@$(MIRROR_LVS) > $(BUILD)/lvs_mirror_bias.txt 2>&1; test -s $(BUILD)/lvs_mirror_bias/report.json || { cat $(BUILD)/lvs_mirror_bias.txt; exit 1; }
@$(foreach b,$(MIRROR_BENCHES),$(call MIRROR_RUN,$(call MIRROR_OP_SIM,$(b)),$(BUILD)/sim_$(b)_op) && \
  $(call MIRROR_RUN,$(call MIRROR_SIM,$(b)),$(BUILD)/sim_$(b)) && \
  $(call MIRROR_RUN,$(call MIRROR_SCHEMATIC_OP,$(b)),$(BUILD)/sim_$(b)_schematic_op) && \
  $(call MIRROR_RUN,$(call MIRROR_SCHEMATIC_SIM,$(b)),$(BUILD)/sim_$(b)_schematic) &&) true
@$(foreach b,$(MIRROR_BENCHES),tclsh tools/sim_table.tcl $(b) $(OP_FIGURES_$(b)) < $(BUILD)/sim_$(b)_op.txt > $(BUILD)/table_$(b)_op.txt && \
  tclsh tools/sim_table.tcl -runs $(BUILD)/sim_$(b) -samples $(MIRROR_SAMPLES) $(b) $(SAMPLE_FIGURES_$(b)) \
  < $(BUILD)/sim_$(b).txt > $(BUILD)/table_$(b).txt &&) true
@$(foreach b,$(MIRROR_BENCHES),$(call MIRROR_RUN,$(call MIRROR_HAND,$(b)),$(BUILD)/hand_$(b)) && \
  { $(call MIRROR_HAND_SCHEMATIC,$(b)) > $(BUILD)/hand_$(b)_schematic.txt 2>&1; \
  grep -q '^PASS: \|^FAIL: ' $(BUILD)/hand_$(b)_schematic.txt || { cat $(BUILD)/hand_$(b)_schematic.txt; exit 1; }; } &&) true
@{ echo "<!-- generated by make characterise-mirror ($(MIRROR_EXTRACT), $(MIRROR_LVS),\
 $(foreach b,$(MIRROR_BENCHES),$(call MIRROR_OP_SIM,$(b)), $(call MIRROR_SIM,$(b)), $(call MIRROR_SCHEMATIC_OP,$(b)), $(call MIRROR_SCHEMATIC_SIM,$(b)),)\
 tools/sim_table.tcl, tools/mirror_match.tcl); do not edit -->"; \
  echo "# bgr_mirror and bgr_bias: current ratios of the core mirror and the beta-multiplier"; echo; \
  echo "## 1 Cells"; echo; \
  echo "The cell bgr_mirror holds the core mirror of the band-gap."; \
  echo "Each of its legs P1, P2 and P3 is three 8/20 um pfets in series under one 32/4 um pfet, with every gate on PG and the sources on VDD, and the legs' drains are VA, VB and VREF."; \
  echo "The start-up sense copy PT (eight 0.42/20 um pfets in series, drain SUT) and the kick PK (0.42/20 um, drain SUK) share the gate line."; \
  echo "The cell bgr_bias holds the beta-multiplier: the pfets PM1 (diode on PB) and PM2 (PB to MG), the nfets NM1 (4/4 um, diode on MG, source on VSS) and NM2 (eight 4/4 um units, gate on MG, source on MS, drain on PB), the PTAT output PI and the start-up pull-up PR."; echo; \
  echo "The cell areas below are signoff's figures CELL.area_um2 from \`$(MIRROR_LVS)\` ($(RUN_STAMP)), and the gate areas are summed over every fet, dummies included, of the netlists written by \`$(MIRROR_EXTRACT)\` ($(RUN_STAMP))."; echo; \
  sed -n '/^| cell |/,/^$$/p' $(BUILD)/hand_mirror_ratio.txt | sed '$$d'; \
  sed -n '/^| bgr_bias |/p' $(BUILD)/hand_bias_ratio.txt; echo; \
  echo "## 2 Benches"; echo; \
  echo "Bench blocks/bgr/tb/mirror_ratio.spice holds VDD at 1.8 V, and PG, VA, VB, VREF and SUT at the working voltages of bgr's schematic operating point at tt 27 C, which the bench states."; \
  echo "Each of VA, VB and VREF holds one leg's drain alone, so the figures p1_ua, p2_ua and p3_ua are the legs' own currents, and p2_p1_ratio and p3_p1_ratio are p2_ua and p3_ua over p1_ua."; \
  echo "Bench blocks/bgr/tb/bias_ratio.spice holds PB and MG at their working voltages in the same way, and MS on ground, so NM1 and NM2 see the same gate-source voltage and their currents stand near 1:8."; \
  echo "The figure nm2_ua is read at MS, which holds NM2's source alone, and nm1_ua at VSS, which holds NM1's source and the NMOS bodies, so no pfet's current can enter either figure."; \
  echo "The figure nm2_nm1_ratio is nm2_ua over nm1_ua over 8."; \
  echo "Each bench steps the gate line (PG or MG) by 1 mV down and up from the working point and prints each leg's gm / I as the change of its current over 2 mV, over the current at the working point."; echo; \
  echo "## 3 Working point"; echo; \
  echo "The mirror's figures below are from \`$(call MIRROR_OP_SIM,mirror_ratio)\` ($(RUN_STAMP)), after extraction."; echo; \
  cat $(BUILD)/table_mirror_ratio_op.txt; echo; \
  echo "The bias cell's figures below are from \`$(call MIRROR_OP_SIM,bias_ratio)\` ($(RUN_STAMP)), after extraction."; echo; \
  cat $(BUILD)/table_bias_ratio_op.txt; echo; \
  echo "## 4 Ratios over the mismatch seeds"; echo; \
  echo "The figures below are from \`$(call MIRROR_SIM,mirror_ratio)\` ($(RUN_STAMP)), after extraction, one row a fixed mismatch seed."; echo; \
  cat $(BUILD)/table_mirror_ratio.txt; echo; \
  echo "The figures below are from \`$(call MIRROR_SIM,bias_ratio)\` ($(RUN_STAMP)), after extraction, one row a fixed mismatch seed."; echo; \
  cat $(BUILD)/table_bias_ratio.txt; echo; \
  echo "## 5 Hand sigmas"; echo; \
  echo "### 5.1 After extraction"; echo; \
  echo "Each leg is the chain of fets on one gate from its port to its rail, and fets in parallel between the same two nets form one step whose area is the sum of theirs."; \
  echo "A step's threshold moves the leg's current in proportion to the step's share of the chain's L / W, so equal steps in series add their areas, and a mirror leg's short 32/4 um top device adds little."; \
  echo "A leg's threshold sigma is the root of the sum of (share x kit coefficient x width factor)^2 / area over its steps, and a ratio's sigma adds each leg's gm / I x threshold sigma in quadrature."; \
  echo "The width factor is tools/kit_match.tcl's 0.972 + 0.196 / w on the pfet and 0.965 + 0.245 / w on the nfet, as in the sizing script, so that the hand value checks the sizing record's own equation."; \
  echo "The kit's pfet model applies no width factor to its mismatch term and its nfet model adds length and area factors, which at these sizes move the hand value by far less than the 30% allowed."; \
  echo "The measured sigma is the sigma of the ratio over the $(MIRROR_SAMPLES) seeds of section 4, over the nominal ratio of section 3."; echo; \
  echo "The legs below are read from build/extracted/bgr_mirror.spice and build/extracted/bgr_bias.spice, written by \`$(MIRROR_EXTRACT)\` ($(RUN_STAMP)), with gm / I from section 3 and the kit's coefficients from its own file under PDK_ROOT."; echo; \
  sed -n '/^| leg |/,/^$$/p' $(BUILD)/hand_mirror_ratio.txt | sed '$$d'; \
  sed -n '/^| NM[12] |/p' $(BUILD)/hand_bias_ratio.txt; echo; \
  echo "The ratios below set the hand sigmas against the measured ones of section 4."; echo; \
  sed -n '/^| ratio |/,/^$$/p' $(BUILD)/hand_mirror_ratio.txt | sed '$$d'; \
  sed -n '/^| nm2_nm1_ratio |/p' $(BUILD)/hand_bias_ratio.txt; echo; \
  sed -n 's/^PASS: /bgr_mirror after extraction: PASS, /p' $(BUILD)/hand_mirror_ratio.txt; echo; \
  sed -n 's/^PASS: /bgr_bias after extraction: PASS, /p' $(BUILD)/hand_bias_ratio.txt; echo; \
  echo "### 5.2 On the schematic"; echo; \
  echo "The measured sigmas below are from \`$(call MIRROR_SCHEMATIC_SIM,mirror_ratio)\` and \`$(call MIRROR_SCHEMATIC_SIM,bias_ratio)\`, with gm / I from \`$(call MIRROR_SCHEMATIC_OP,mirror_ratio)\` and \`$(call MIRROR_SCHEMATIC_OP,bias_ratio)\` ($(RUN_STAMP)), and the hand sigmas from the schematic's netlists $(BUILD)/netlist/bgr_mirror.spice and $(BUILD)/netlist/bgr_bias.spice."; echo; \
  sed -n '/^| ratio |/,/^$$/p' $(BUILD)/hand_mirror_ratio_schematic.txt | sed '$$d'; \
  sed -n '/^| nm2_nm1_ratio |/p' $(BUILD)/hand_bias_ratio_schematic.txt; echo; \
  sed -n 's/^\(PASS\|FAIL\): /bgr_mirror on the schematic: \1, /p' $(BUILD)/hand_mirror_ratio_schematic.txt; echo; \
  sed -n 's/^\(PASS\|FAIL\): /bgr_bias on the schematic: \1, /p' $(BUILD)/hand_bias_ratio_schematic.txt; echo; \
  echo "The schematic draws NM2 as one instance line with m=8, and the kit's nfet model draws one threshold for each instance line, scaled by the subcircuit's own mult, which m= does not set."; \
  echo "The eight units of that line therefore move together with the sigma of a single 4/4 um unit, and the schematic's NM2:NM1 sigma stands above the hand value, which counts the eight units' area."; \
  echo "The extracted netlist holds NM2 as eight devices, each with its own draw."; echo; \
  echo "## 6 The sizing record's mirror term"; echo; \
  echo "The sizing record blocks/bgr/netlist/bgr.sky130.sizing holds sigma_mirror_pct, the mirror's share of VREF at tt -40 C, as one ratio's sigma x sqrt(1 + p2_gain^2)."; \
  echo "One ratio's sigma there is sqrt(2) x the threshold sigma of one leg's 3 x 8 x 20 um2 x mirror_gm_per_a, the gm / I of a whole leg at tt -40 C."; \
  echo "P3:P1 enters VREF directly, and P2:P1 through the sizing script's factor p2_gain."; \
  sed -n 's/^record_p2_gain = \(.*\)$$/The record does not hold p2_gain, so the tool recovers it from sigma_mirror_pct and one ratio'"'"'s sigma, which gives \1./p' $(BUILD)/hand_mirror_ratio.txt; \
  echo "The hand and measured sigmas of section 5.1, at tt 27 C, reach -40 C through mirror_gm_per_a over P1's gm / I of section 3."; \
  echo "The record's quadrature treats the two ratios as independent, although both hold P1."; echo; \
  echo "The table below sets the terms beside the record's."; echo; \
  sed -n '/^| term at -40 C |/,/^$$/p' $(BUILD)/hand_mirror_ratio.txt | sed '$$d'; echo; \
  { sed -n 's/^measured_mirror_term_pct = \(.*\)$$/\1/p' $(BUILD)/hand_mirror_ratio.txt; sed -n 's/^record_mirror_term_pct = \(.*\)$$/\1/p' $(BUILD)/hand_mirror_ratio.txt; } | \
  { read measured; read record; echo "The measured sigmas give a mirror term of $$measured% of VREF, against the record's $$record%."; }; } > $(BUILD)/bgr_mirror.md
@test "$$(grep -c '^bgr_\(mirror\|bias\) after extraction: PASS, \|^The measured sigmas give a mirror term of [0-9]' $(BUILD)/bgr_mirror.md)" = 3 || \
  { echo "make: a hand comparison or the mirror term is missing from $(BUILD)/bgr_mirror.md"; exit 1; }
@mv $(BUILD)/bgr_mirror.md $(MIRROR_REPORT)
@echo "characterise: wrote $(MIRROR_REPORT)"
endef

characterise-mirror: build
	$(CHARACTERISE_MIRROR)

#--- Datasheet ---------------------------------------------------------------

# The band-gap datasheet: CACE where build/venv holds it, else the tclsh path, at tt_27, ss_m40
# and ff_125 and over 40 mismatch seeds at tt_27, with the second simulation and the plots.
DATASHEET        ?= doc/bgr_$(KIT)_datasheet.md
DATASHEET_README ?= README.md
DATASHEET_JOBS   ?= 2
datasheet: build venv
	@PATH=$(CURDIR)/$(VENV)/bin:$$PATH tclsh tools/datasheet.tcl -jobs $(DATASHEET_JOBS) -work $(BUILD)/datasheet
	@tclsh tools/second_sim.tcl -dut $(BUILD)/netlist/bgr.spice -decks $(BUILD)/decks -dir $(BUILD)/datasheet_second_sim > $(BUILD)/datasheet_second_sim.txt || \
	  { cat $(BUILD)/datasheet_second_sim.txt; exit 1; }
	@rm -rf $(DATASHEET:.md=) && $(VENV)/bin/python tools/datasheet_plots.py \
	  "$$(sed -n 's/^parameters //p' $(BUILD)/datasheet/path.txt)" $(DATASHEET:.md=) "make datasheet, $(RUN_STAMP)"
	@tclsh tools/datasheet_doc.tcl -work $(BUILD)/datasheet -second $(BUILD)/datasheet_second_sim/results.txt \
	  -plots $(DATASHEET:.md=) -stamp "$(RUN_STAMP)" -command "make datasheet" $(DATASHEET)
	@test -z "$(DATASHEET_README)" || { path="$$(sed -n 's/^path //p' $(BUILD)/datasheet/path.txt)"; \
	  reason="$$(sed -n 's/^reason //p' $(BUILD)/datasheet/path.txt)"; \
	  line="Datasheet path: $$path$${reason:+ ($$reason)}, in the last \`make datasheet\` ($(RUN_STAMP))."; \
	  sed -i "s|^Datasheet path: .*|$$line|" $(DATASHEET_README) && grep -qF "$$line" $(DATASHEET_README) || \
	  { echo "make: $(DATASHEET_README) has no 'Datasheet path:' line"; exit 1; }; }

#--- Sign-off and test -------------------------------------------------------

signoff: build
	signoff run $(SIGNOFF)

# The README's test command: every step runs, and any failure fails it.
test: build
	@fail=0; \
	tclsh tests/all.tcl || fail=1; \
	$(MAKE) --no-print-directory check-layout || fail=1; \
	$(MAKE) --no-print-directory datasheet DATASHEET=$(BUILD)/datasheet_doc/bgr_$(KIT)_datasheet.md DATASHEET_README= || fail=1; \
	signoff run $(SIGNOFF) || fail=1; \
	exit $$fail

clean:
	rm -rf build
