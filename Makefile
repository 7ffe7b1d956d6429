# Waskel: build every view that exists, check layouts, sign off, test.
# `make` builds; `make test` is the test command (tcltest, check-layout, signoff run).

KIT      ?= sky130
PYTHON   ?= $(or $(PYTHON_EXE),python3)
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD    := build/$(KIT)
SIGNOFF  := signoff/bgr_sky130.toml

# Cells of the band-gap built so far; each has a schematic and a layout script in blocks/bgr.
BGR_CELLS := bgr_qarray

.PHONY: all build netlists layouts views check-layout signoff test clean
all: build

build: netlists layouts

netlists:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(BUILD)/netlist
	@for c in $(BGR_CELLS); do \
	  tclsh tools/netlist.tcl blocks/bgr/$$c.sch $(KIT) $(BUILD)/netlist/$$c.spice || exit 1; done

layouts:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@rm -rf $(BUILD)/mag $(BUILD)/gds
	@for c in $(BGR_CELLS); do \
	  $(MAGIC) blocks/bgr/layout_$${c#bgr_}.tcl $(BUILD) > $(BUILD)/layout_$$c.log 2>&1 </dev/null; \
	  test -s $(BUILD)/gds/$$c.gds || { echo "make: no GDS for $$c (see $(BUILD)/layout_$$c.log)"; tail -5 $(BUILD)/layout_$$c.log; exit 1; }; \
	  if grep -q '^Error' $(BUILD)/layout_$$c.log; then grep '^Error' $(BUILD)/layout_$$c.log; exit 1; fi; done

# Copy freshly built netlists over the committed views ([[rebuilt]] holds them equal).
views: netlists
	@for c in $(BGR_CELLS); do cp $(BUILD)/netlist/$$c.spice blocks/bgr/netlist/$$c.$(KIT).spice; done

check-layout:
	$(PYTHON) tools/check_layout.py blocks/bgr/layout.kinds $(BUILD)/gds

signoff: build
	signoff run $(SIGNOFF)

# The README's test command: every step runs, and any failure fails it.
test: build
	@fail=0; \
	tclsh tests/all.tcl || fail=1; \
	$(MAKE) --no-print-directory check-layout || fail=1; \
	signoff run $(SIGNOFF) || fail=1; \
	exit $$fail

clean:
	rm -rf build
