SHELL := /bin/bash
CONFIG := signoff/mixer.toml
CROSSINGS := crossings/crossings.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# one script a drawn block, each writing build/gds/BLOCK.gds; primitives.py and plot.py draw no block
BLOCKS := $(patsubst layout/%.py,%,$(filter-out layout/primitives.py layout/plot.py,$(wildcard layout/*.py)))
GDS := $(patsubst %,build/gds/%.gds,$(BLOCKS))

CROSSING_CORNERS := ss_cold_low_rc ss_hot_low_vdd ff_hot_low_vdd ff_hot_low_vdd_high_rc ff_cold_low_rc tt_high_rc tt_low_rc
CROSSING_BENCHES := bias lo_phase top gain supply supply_tone cmfb
WORST_CROSSING := ss_hot_low_vdd
MISMATCH_SAMPLES := 30
MISMATCH_CORNER := ss_cold
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: test unit gds plot pn-table datasheet-plots signoff offset-trim top trim trim-resolution crossings mismatch clean

# the unit tests, every configuration and the offset trim test's trim runs start together and share the cores
test: gds
	$(MAKE) -j$(words unit $(SIGNOFF_RUNS) offset-trim) unit $(SIGNOFF_RUNS) offset-trim

unit:
	$(PYTHON) -m pytest -q tests

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/primitives.py
	$(LAYOUT_PYTHON) layout/$*.py $@

plot: gds
	GDS=build/gds/mixer_core.gds $(LAYOUT_PYTHON) layout/plot.py

# p/n tables of the drawn blocks' extractions from the last signoff run of each block's configuration;
# every table is printed, and the target fails if any entry is over its limit
pn-table:
	status=0; \
	$(PYTHON) scripts/pn_table.py build/signoff/mixer_core/netlists/mixer_core.spice || status=1; \
	$(PYTHON) scripts/pn_table.py build/signoff/lo_network/netlists/lo_network.spice \
		--pairs i_lp,i_hp,q_lp,q_hp,p0,p45,p90,p135 --lo '^(p0|p90|i_)' \
		--equal p0_p,p0_n,p45_p,p45_n,p90_p,p90_n,p135_p,p135_n --equal-limit 1 || status=1; \
	$(PYTHON) scripts/pn_table.py build/signoff/lo_buffer/netlists/lo_buffer.spice \
		--pairs gate1,stage1,source1,gate2,stage2,stage3,drive,out,in --lo '' || status=1; \
	exit $$status

signoff: $(SIGNOFF_RUNS)

signoff-%: gds
	signoff run signoff/$*.toml

# deliberate offsets on one lower-level buffer, from tests/cases, must move the transistor search's
# code and the model's optimum by the same step; a case that fails is listed in signoff/pending
offset-trim: gds
	$(PYTHON) scripts/offset_trim.py

# tt and its three mismatch samples, side by side; results in build/signoff/mixer.sim.top
top: gds
	signoff sim $(CONFIG) top --corner tt

# the datasheet's curves, from the model bench's own runs at the three corners
datasheet-plots: gds
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out build/datasheet
	$(PYTHON) scripts/datasheet_plots.py build/datasheet/spec/model doc

trim: gds
	mkdir -p build/trim
	# the report is written even while a trim row stands open, and the run's exit status is kept
	set -o pipefail; signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --samples 3 --out build/trim | tee build/trim.log; \
	status=$$?; $(PYTHON) scripts/trim_report.py build/trim $$(git rev-parse --short HEAD) doc/trim.rst doc/trim_lor.png || exit 1; \
	exit $$status

# mismatch off at tt: the bench's own floor for lo rejection, and the drawn core's residual
trim-resolution: gds
	mkdir -p build/resolution
	# the bench's own floor: the schematic core, whose p and n sides are alike by construction
	set -o pipefail; signoff sim $(CONFIG) trim --corner tt --samples 0 --schematic --out build/resolution/schematic | tee build/resolution/schematic.log
	# the drawn core's own systematic residual: the same bench on the extracted core
	set -o pipefail; signoff sim $(CONFIG) trim --corner tt --samples 0 --out build/resolution/extracted | tee build/resolution/extracted.log

# each bench once at every crossing, from a configuration a corner so that runs can go side by side;
# a run is made again when a source changes
SOURCES := $(filter-out scripts/crossing_table.py scripts/distribution.py,$(wildcard cells/*.spice benches/* scripts/*.py layout/*.py))
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_RUNS) build/crossings/trim.$(WORST_CROSSING).log
	$(PYTHON) scripts/crossing_table.py build/crossings $(CROSSING_CORNERS) > build/crossings/table.rst

build/crossings/%.toml: $(CROSSINGS) scripts/crossing_config.py
	$(PYTHON) scripts/crossing_config.py $(CROSSINGS) $* $@

build/crossings/trim.$(WORST_CROSSING).log: build/crossings/$(WORST_CROSSING).toml $(SOURCES) | gds
	signoff sim $< trim --corner $(WORST_CROSSING) --samples 2 > $@ 2>&1

.SECONDEXPANSION:
build/crossings/%.log: build/crossings/$$(word 2,$$(subst ., ,$$*)).toml $(SOURCES) | gds
	signoff sim $< $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 > $@ 2>&1

mismatch: gds
	mkdir -p build/mismatch
	# the distribution is written even while a trim row stands open, and the run's exit status is kept
	set -o pipefail; signoff sim $(CONFIG) trim --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) | tee build/mismatch/trim.log; \
	status=$$?; $(PYTHON) scripts/distribution.py build/signoff/mixer.sim.trim/spec/values.csv | tee build/mismatch/distribution.txt || exit 1; \
	exit $$status


clean:
	rm -rf build
