SHELL := /bin/bash
CONFIG := signoff/mixer.toml
CROSSINGS := crossings/crossings.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/gds/mixer_core.gds

CROSSING_CORNERS := ss_cold_low_rc ss_hot_low_vdd ff_hot_low_vdd ff_hot_low_vdd_high_rc ff_cold_low_rc tt_high_rc tt_low_rc
CROSSING_BENCHES := bias lo_phase top gain supply supply_tone cmfb
WORST_CROSSING := ss_hot_low_vdd
MISMATCH_SAMPLES := 30
MISMATCH_CORNER := ss_cold

.PHONY: test unit gds plot signoff top trim-resolution crossings mismatch clean

test: unit gds signoff

unit:
	$(PYTHON) -m pytest -q tests

gds:
	$(LAYOUT_PYTHON) layout/mixer_core.py $(GDS)

plot: gds
	GDS=$(GDS) $(LAYOUT_PYTHON) layout/plot.py

signoff: gds
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

top:
	signoff sim $(CONFIG) top --corner tt

# mismatch off at tt: the bench's own floor for lo rejection
trim-resolution:
	mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) trim --corner tt --samples 0 | tee build/trim_resolution.log

# each bench once at every crossing; benches run side by side, corners one after another
# because a bench's run folder is shared by its corners
crossings: $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_BENCHES) trim))

build/crossings/%.log: FORCE
	mkdir -p build/crossings
	rm -f $@
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) $* --corner $$corner >> $@ 2>&1 || { echo "$* failed at $$corner" >> $@; exit 1; }; \
	done

build/crossings/trim.log: FORCE
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) trim --corner $(WORST_CROSSING) --samples 2 > $@ 2>&1

mismatch:
	mkdir -p build/mismatch
	set -o pipefail; signoff sim $(CONFIG) trim --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) | tee build/mismatch/trim.log
	$(PYTHON) scripts/distribution.py build/signoff/mixer.sim.trim/spec/values.csv | tee build/mismatch/distribution.txt

FORCE:

clean:
	rm -rf build
