# odcondwidth: per-cell libraries -> one library per corner, verification, sign-off.
#   make all        characterise, merge, verify every built corner, then sign off (the main job)
#   make char       odcw char for each corner of CORNERS (cached: a warm run simulates nothing)
#   make lib        merge build/lib/<corner>/*.lib into build/lib/odcw__<corner>.lib
#   make verify     the unseen-point gate: odcw verify for each corner, reports/verify-<corner>.md
#   make signoff    signoff run signoff/odcw.toml (only a last line SIGNOFF PASS is signed off)
#   make bench      counts and CPU seconds of the last char and verify runs
#   make samples    copy the merged libraries to lib/, the committed samples that signoff compares
CORNERS ?= tt_025C_1v80 hot_low_supply
JOBS ?= $(shell nproc)
# the tree's own source, also in a copy of the project (signoff plants faults in one)
ODCW ?= PYTHONPATH=$(CURDIR)/src python3 -m odcw.cli

.PHONY: all char lib verify signoff bench samples test clean
all: char lib verify signoff

char:
	@for c in $(CORNERS); do $(ODCW) char --corner $$c -j $(JOBS) || exit 1; done

lib:
	@for c in $(CORNERS); do \
	  ls build/lib/$$c/*.lib >/dev/null 2>&1 || { echo "make lib: no per-cell library in build/lib/$$c (run make char)"; exit 1; }; \
	  $(ODCW) merge build/lib/odcw__$$c.lib build/lib/$$c/*.lib --library odcw__$$c --generator "make lib" || exit 1; \
	  echo "build/lib/odcw__$$c.lib"; done

verify:
	@for c in $(CORNERS); do $(ODCW) verify --corner $$c -j $(JOBS) --report reports/verify-$$c.md || exit 1; done

signoff:
	signoff run signoff/odcw.toml

bench:
	$(ODCW) bench $(foreach c,$(CORNERS),--corner $(c))

# run by you after a change of the libraries, never by CI: signoff's rebuilt check compares lib/ with a fresh build
samples:
	@mkdir -p lib
	@for c in $(CORNERS); do \
	  test -f build/lib/odcw__$$c.lib || { echo "make samples: build/lib/odcw__$$c.lib missing (run make lib)"; exit 1; }; \
	  cp build/lib/odcw__$$c.lib lib/odcw__$$c.lib && echo "lib/odcw__$$c.lib"; done

test:
	python3 -m pytest -q

clean:
	rm -rf build/lib build/run build/signoff
