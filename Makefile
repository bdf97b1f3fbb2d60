PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff review clean

all: build/agref_tar.spice benches/testpad_frames.spice build/layout/agref_core.gds build/layout/agref_core_extracted.spice

build/layout/agref_core.gds: layout/core.py layout/npn_array.py layout/resistor_array.py layout/input_pair.py
	$(KLAYOUT_PYTHON) layout/core.py build/layout

build/layout/agref_core_extracted.spice: build/layout/agref_core.gds layout/no_self_heating.py circuits/agref_core.spice signoff/core.toml
	signoff extract signoff/core.toml agref_core
	$(PYTHON) layout/no_self_heating.py build/extracted/agref_core.spice $@

build/agref_tar.v: rtl/agref_tar.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -c rtl/synth.tcl

build/agref_tar.spice: build/agref_tar.v agref/tar_spice.py
	$(PYTHON) agref/tar_spice.py build/agref_tar.v build/agref_tar.spice

benches/testpad_frames.spice: benches/register_frames.py
	$(PYTHON) benches/register_frames.py > $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

# review runs, which no row judges
review: all
	signoff sim signoff/agref.toml vbe --corner tt
	signoff sim signoff/agref.toml npn_mismatch --corner tt --samples 3

clean:
	rm -rf build
