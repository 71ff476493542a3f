CONFIG := signoff/mixer.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/gds/mixer_core.gds

.PHONY: test unit signoff top trim-resolution gds clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

top:
	signoff sim $(CONFIG) top --corner tt

# mismatch off at tt: the bench's own floor for lo rejection
trim-resolution:
	signoff sim $(CONFIG) trim --corner tt --samples 0 | tee build/trim_resolution.log

gds:
	$(LAYOUT_PYTHON) layout/mixer_core.py $(GDS)

clean:
	rm -rf build
