# odcondwidth: per-cell libraries -> one library per corner, verification, sign-off.
#   make all        the full build: every cell at every corner, lint, verify, SDF, timed paths, sign-off
#   make ci         CI's fixed sample: the same flow on SAMPLE_CORNERS, signed off by signoff/sample.toml
#   make char       odcw char, one target a cell-corner (cached: a warm run simulates nothing)
#   make lib        merge build/lib/<corner>/*.lib into build/lib/odcw__<corner>.lib
#   make lint       odcw lint-lib on each merged library and on tests/cases/strobe_incident.lib
#   make verify     the unseen-point gate, one target a cell-corner, reports/verify-<corner>-<cell>.md
#   make sdf        odcw sdf on tests/cases/strobe_top.v at SDF_CORNER, then odcw audit-sdf on both SDF files
#   make timed-path OpenSTA's arrivals through odcw_dfsr_1, odcw_plat_1 and odcw_strbcap_1 against ngspice, within 10% (a CI gate)
#   make signoff    signoff run $(SIGNOFF) (only a last line SIGNOFF PASS is signed off)
#   make bench      counts, CPU and wall seconds of the last char and verify runs
#   make corners    odcw corners on the kit, written to reports/corners-sky130A.txt
#   make samples    after make all: copy the merged libraries to lib/ and write lib/SOURCES
#   make plat-chain after make samples: two odcw_plat_1 back to back in OpenSTA, reports/plat-chain.md
#   make netlists   junction geometry and wiring on cells/schematic/*.spice, written to cells/ (committed)

# cells and corners, each list longest first (make bench's CPU-s)
CELLS ?= odcw_dfsr_1 odcw_strbcap_1 odcw_plat_1
FULL_CORNERS = hot_low_supply tt_025C_1v80 cold_high_supply
CORNERS ?= $(FULL_CORNERS)
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff/odcw.toml
# configurations of the full build, whose verdicts lib/SOURCES holds; CI checks it against the tree
FULL_SIGNOFF = signoff/odcw.toml

# CI's fixed sample, stated once: RUN=sample sets it for every step and every [[fault]] of sample.toml.
# The setup and hold tables of the strobe cell and the pulse latch cost thousands of CPU-s at
# hot_low_supply, over CI's time on two cores, so the sample leaves them out (CELL:CLASS); the full
# build's PASS in lib/SOURCES stands in.
SAMPLE_CORNERS = hot_low_supply
SAMPLE_LEAVE_OUT = odcw_strbcap_1:setup odcw_strbcap_1:hold odcw_plat_1:setup odcw_plat_1:hold
SAMPLE_LIB_GENERATOR = make lib RUN=sample
LEAVE_OUT ?=
LIB_GENERATOR = make lib
ifeq ($(RUN),sample)
override CORNERS := $(SAMPLE_CORNERS)
override SIGNOFF := signoff/sample.toml
override LEAVE_OUT := $(SAMPLE_LEAVE_OUT)
override LIB_GENERATOR := $(SAMPLE_LIB_GENERATOR)
endif
# --leave-out flags of one cell
leave_flags = $(foreach x,$(filter $(1):%,$(2)),--leave-out $(lastword $(subst :, ,$(x))))
SDF_CORNER = hot_low_supply

# the tree's own source, also in a copy of the project (signoff plants faults in one)
ODCW ?= PYTHONPATH=$(CURDIR)/src python3 -m odcw.cli
PYTHON ?= PYTHONPATH=$(CURDIR)/src python3

# Each cell-corner is one char target (its per-cell library, remade when a source changes) and one
# verify target, run side by side by make -j JOBS, the longest first. A target runs its first ngspice
# worker on its own job slot and takes free slots of make's jobserver for more, up to JOBS, so the
# cores go to whichever targets are still running and never more than JOBS jobs run at once.
MAKEFLAGS += -j$(JOBS) --no-print-directory
CELL_CORNERS := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(cell)/$(corner)))
DEPENDS := $(shell find src/odcw -name '*.py' -o -name '*.sp' -o -name '*.lark') cellset.yaml corners.yaml
CHAR_FILES := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),build/lib/$(corner)/$(cell).lib))
VERIFY_TARGETS := $(addprefix verify/,$(CELL_CORNERS))
MERGED := $(foreach corner,$(CORNERS),build/lib/odcw__$(corner).lib)
TIMED_TARGETS := $(addprefix timed-path/,$(CORNERS))

.PHONY: all ci flow char lib lint verify sdf signoff sources bench corners samples netlists test clean incident timed-path \
        plat-chain FORCE \
        $(VERIFY_TARGETS) $(TIMED_TARGETS)

all: flow

ci:
	@$(MAKE) flow RUN=sample

flow: $(VERIFY_TARGETS) lint sdf $(TIMED_TARGETS)
	signoff run $(SIGNOFF)

char: $(CHAR_FILES)
verify: $(VERIFY_TARGETS)
timed-path: $(TIMED_TARGETS)

# characterise and verify one cell-corner: cell, corner. The .leave file holds the classes left
# out and changes only when they do, so a switch between the two runs characterises again.
define cell_corner
build/lib/$(2)/$(1).leave: FORCE
	@mkdir -p $$(@D); echo '$(call leave_flags,$(1),$(LEAVE_OUT))' > $$@.new; \
	  cmp -s $$@.new $$@ && rm $$@.new || mv $$@.new $$@

build/lib/$(2)/$(1).lib: $(DEPENDS) cells/$(1).spice build/lib/$(2)/$(1).leave
	$$(ODCW) char --corner $(2) --cell $(1) -j $(JOBS) $(call leave_flags,$(1),$(LEAVE_OUT))

verify/$(1)/$(2): build/lib/$(2)/$(1).lib
	$$(ODCW) verify --corner $(2) --cell $(1) -j $(JOBS) --report reports/verify-$(2)-$(1).md \
	  $(call leave_flags,$(1),$(LEAVE_OUT))
endef
$(foreach cc,$(CELL_CORNERS),$(eval $(call cell_corner,$(firstword $(subst /, ,$(cc))),$(lastword $(subst /, ,$(cc))))))

# merge each corner's per-cell libraries; build/lib/corners names the corners built, for the tests
$(MERGED): build/lib/odcw__%.lib: $(foreach cell,$(CELLS),build/lib/%/$(cell).lib)
	$(ODCW) merge $@ $^ --library odcw__$* --generator "$(LIB_GENERATOR)"

lib: $(MERGED)
	@echo $(CORNERS) | tr ' ' '\n' > build/lib/corners
	@echo "make lib: $(MERGED)"

# `when`, sdf_cond against the Verilog wires, deck levels, pin-level widths and step_ns
lint: lib
	@for c in $(CORNERS); do $(ODCW) lint-lib build/lib/odcw__$$c.lib --verilog cells --records build/lib/$$c \
	  --signoff $(SIGNOFF) || exit 1; done
	$(ODCW) lint-lib tests/cases/strobe_incident.lib --verilog tests/cases/strobe_incident.v

# the writer's SDF must audit clean; OpenSTA's own is audited into a report (findings exit 1, errors 2)
SDF_LIBS = tests/cases/strobe_incident.lib build/lib/$(SDF_CORNER)
sdf: $(foreach cell,$(CELLS),build/lib/$(SDF_CORNER)/$(cell).lib)
	$(ODCW) sdf --lib $(SDF_LIBS) --verilog tests/cases/strobe_top.v --out build/sdf/strobe_top.sdf
	$(ODCW) audit-sdf build/sdf/strobe_top.sdf --lib $(SDF_LIBS) --verilog tests/cases/strobe_top.v \
	  --slews build/sdf/strobe_top.slews.json
	@$(ODCW) audit-sdf build/sdf/strobe_top.opensta.sdf --lib $(SDF_LIBS) --verilog tests/cases/strobe_top.v \
	  --slews build/sdf/strobe_top.slews.json > build/sdf/strobe_top.opensta.audit.txt; \
	  status=$$?; cat build/sdf/strobe_top.opensta.audit.txt; \
	  if [ $$status -gt 1 ]; then echo "make sdf: the audit of OpenSTA's SDF did not run"; exit 1; fi

# OpenSTA's arrivals through odcw_dfsr_1, odcw_plat_1 and odcw_strbcap_1 against one ngspice run, reports/timed-path-<corner>.md;
# its ngspice run waits for the gate's
$(TIMED_TARGETS): timed-path/%: build/lib/odcw__%.lib | $(VERIFY_TARGETS)
	$(PYTHON) -m odcw.timedpath --corner $* --lib $< --report reports/timed-path-$*.md

signoff:
	signoff run $(SIGNOFF)

# lib/SOURCES against the tree: the files that differ, and each full configuration's verdict
sources:
	$(PYTHON) -m odcw.sources check lib/SOURCES $(foreach f,$(FULL_SIGNOFF),--signoff $(f))

bench:
	$(ODCW) bench $(foreach c,$(CORNERS),--corner $(c))

corners:
	@{ echo "# Generated by \`make corners\` (odcw corners --kit sky130A --corners corners.yaml) on $$(date -u +%F)"; \
	  $(ODCW) corners --kit sky130A --corners corners.yaml; } > reports/corners-sky130A.txt && echo reports/corners-sky130A.txt

# run by you after make all, never by CI: refused unless each full configuration signed off; CI checks
# lib/SOURCES against the tree, and signoff's rebuilt check compares lib/ with a fresh build
samples:
	@test "$(RUN)" != sample || { echo "make samples: the samples come from the full build (make all), not RUN=sample"; exit 1; }
	$(foreach c,$(SAMPLE_CORNERS),$(foreach cell,$(CELLS),$(ODCW) lib-subset --corner $(c) --cell $(cell) \
	  --out build/lib/sample/$(c)/$(cell).lib $(call leave_flags,$(cell),$(SAMPLE_LEAVE_OUT)) && ) \
	  $(ODCW) merge build/lib/sample/odcw__$(c).lib $(foreach cell,$(CELLS),build/lib/sample/$(c)/$(cell).lib) \
	  --library odcw__$(c) --generator "$(SAMPLE_LIB_GENERATOR)" && ) true
	$(PYTHON) -m odcw.sources write lib/SOURCES $(foreach f,$(FULL_SIGNOFF),--signoff $(f)) \
	  $(foreach c,$(FULL_CORNERS),--lib build/lib/odcw__$(c).lib) \
	  $(foreach c,$(SAMPLE_CORNERS),--sample build/lib/sample/odcw__$(c).lib)

# run by you after a change of a schematic, never by CI: a test compares cells/ with the generator's output
netlists:
	@for f in cells/schematic/*.spice; do \
	  $(PYTHON) -m odcw.geometry apply $$f --out cells/$$(basename $$f) || exit 1; done

test:
	python3 -m pytest -q

# the STROBE incident case in OpenSTA: case analysis, its own SDF read back, the groups in the other order
incident:
	$(PYTHON) -m odcw.incident --lib build/lib/odcw__tt_025C_1v80.lib --report reports/incident-opensta.md

# two odcw_plat_1 back to back in OpenSTA at every corner of the committed libraries, after make samples
plat-chain:
	$(PYTHON) -m odcw.platchain $(foreach c,$(FULL_CORNERS),--lib lib/odcw__$(c).lib) --report reports/plat-chain.md

clean:
	rm -rf build/lib build/run build/signoff
