PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= checkerboard
CORNER ?= tt
# parallel runs: the cores this process may use (its affinity, not the machine's count), and at most one
# whole-macro run for each 3.5 GB of free memory, since one holds about 3 GB
JOBS ?= $(shell $(PYTHON) -c "import os; memory = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_AVPHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int(memory // 3.5))))")

CROSSINGS := ss_cold_high ss_hot_low ff_hot_low ff_cold_high ss_rc_low ff_rc_high
CROSSING_BENCHES := snm_half snm_read wtp access
# mismatch record: each bench at tt and at its row's worst corner in the last whole run
MISMATCH_SAMPLES ?= 300
MISMATCH_CORNERS := snm_half:tt,sf snm_read:tt,sf wtp:tt,fs trim:tt,ff

.PHONY: all build layout tables benches check-generated checkerboard bench crossings mismatch plots pytest signoff test

all: build

build: check-generated layout

# the drawn slice; GDS stays under build/ and is never committed
layout:
	$(PYTHON) layout/slice.py build/layout/lovage_slice.gds

# generated files are committed; the build remakes them and fails if the committed copies are stale
tables:
	$(PYTHON) -m lovage.tables tables

benches:
	$(PYTHON) -m lovage.benchgen benches

check-generated:
	rm -rf build/generated && mkdir -p build/generated/benches build/generated/tables
	$(PYTHON) -m lovage.benchgen build/generated/benches
	$(PYTHON) -m lovage.tables build/generated/tables
	for file in build/generated/benches/*.sp build/generated/benches/*.inc; do cmp $$file benches/$$(basename $$file) || exit 1; done
	for file in build/generated/tables/*.csv; do cmp $$file tables/$$(basename $$file) || exit 1; done

# the main job: every word of the checkerboard at typical, then the access time
# the typical corner's own supplies are given again so that the 1.5 V stretch row folds into the same run
checkerboard: layout
	signoff sim signoff/lovage.toml checkerboard access -j 2 --corner tt --at vdd=1.8 --at vddc=1.5

bench:
	signoff sim signoff/lovage.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench once at the corners that cross the specification's ranges, outside CI;
# doc/crossings.rst records the figures
crossings:
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$corner.$$bench.txt 2>&1 || status=1; \
	  done; \
	  signoff sim sweeps/crossings.toml trim --corner $$corner --samples 2 > build/crossings/$$corner.trim.txt 2>&1 || status=1; \
	done; \
	tail -n 4 build/crossings/*.txt; exit $$status

# the mismatch record of the datasheet, outside CI; a sample whose bench fails is counted, not dropped
mismatch: layout
	mkdir -p build/mismatch
	status=0; for entry in $(MISMATCH_CORNERS); do \
	  bench=$${entry%%:*}; corners=$${entry#*:}; \
	  signoff sim signoff/lovage.toml $$bench --corner $$corners --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
	    --out build/mismatch/$$bench > build/mismatch/$$bench.txt 2>&1 || status=1; \
	done; \
	$(PYTHON) -m lovage.mismatch $(foreach entry,$(MISMATCH_CORNERS),build/mismatch/$(firstword $(subst :, ,$(entry)))) \
	  > build/mismatch/record.txt || status=1; \
	cat build/mismatch/record.txt; exit $$status

# the datasheet's curves, from the run folders of the last whole signoff run
# and the waveforms of the timing bench after `make bench BENCH=timing`
plots:
	$(PYTHON) -m lovage.plots build/signoff/lovage/spec doc
	$(PYTHON) -m lovage.plots timing build/signoff/lovage.sim.timing/spec/timing/tt/timing.txt doc

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

test: build pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending
