# Boule SAR ADC
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR := /tmp
SYSTEM_PYTHON := $(shell command -v python3)
# The project's Python packages live in build/venv, which 'make setup' makes; benches run by
# the sign-off command find them on PATH.
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: setup all netlists layout plots datasheet-plots cdac-table test pytest signoff convert memory weights-estimate sizing crossings mismatch profile comparator-memory comparator-load port-cells clean

all: netlists layout cosim synth delays flow

# PYTHON PACKAGES
setup: build/venv/.installed

build/venv/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# GENERATED NETLISTS
netlists: design/boule_cdac.spice design/boule_cdac_estimate.spice design/boule_adc.spice build/models/well_junctions.spice

design/boule_cdac.spice design/boule_cdac_estimate.spice &: design/gen_cdac.py design/cdac_geometry.py
	$(PYTHON) design/gen_cdac.py

design/boule_adc.spice: design/gen_top.py
	$(PYTHON) design/gen_top.py

build/models/well_junctions.spice: design/gen_junctions.py
	$(PYTHON) design/gen_junctions.py

# CDAC LAYOUT
layout: build/layout/boule_cdac.gds

build/layout/boule_cdac.gds: layout/boule_cdac.py design/cdac_geometry.py
	$(PYTHON) layout/boule_cdac.py

# LAYOUT PLOT AND EXTRACTION TABLE
# The plot needs the klayout module, which the machine's PYTHON_EXE has.
plots: layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/plot_layout.py

# DATASHEET PLOTS
# Drawn from the run folders of the last 'signoff run signoff/boule.toml'.
RUNS := build/signoff/boule/spec
datasheet-plots:
	$(PYTHON) doc/plots/datasheet_plots.py $(RUNS)

cdac-table: netlists layout
	signoff run signoff/boule_cdac.toml
	signoff extract signoff/boule_cdac.toml boule_cdac
	$(PYTHON) layout/extraction_table.py

include rtl/rtl.mk
include flow/flow.mk

# CHECKS
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# MAIN JOB
convert: all
	signoff sim signoff/boule.toml adc_dc --corner tt
	@cat build/signoff/boule.sim.adc_dc/spec/adc_dc/tt/command.log

# TEST-CONVERSION MEMORY
# Takes the header and netlist of the last 'signoff sim signoff/boule.toml weights --corner tt'.
MEMORY_FROM := $(CURDIR)/build/signoff/boule.sim.weights
memory:
	@test -f $(MEMORY_FROM)/spec/weights/tt/header.spice || { echo "run 'signoff sim signoff/boule.toml weights --corner tt' first"; exit 1; }
	mkdir -p build/memory
	set -o pipefail; SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_VREF=1.5 SIGNOFF_DIR=$(CURDIR)/build/memory \
	SIGNOFF_HEADER=$(MEMORY_FROM)/spec/weights/tt/header.spice SIGNOFF_NETLIST=$(MEMORY_FROM)/spec/weights/tt/cells.spice \
	SPICE_USERINIT_DIR=$(MEMORY_FROM)/spice $(PYTHON) benches/conversion_memory.py | tee build/memory/result.txt

# KNOWN-ANSWER WEIGHT SEARCH
# The estimate stands in for the drawn array, so the expected weights are known exactly.
weights-estimate: all
	WEIGHTS_CDAC=boule_cdac_estimate signoff sim signoff/boule.toml weights --corner tt

# SIZING TABLES
sizing:
	$(PYTHON) design/sizing/sweep.py

# RUNS OUTSIDE CI
CROSSINGS := sf_cold sf_hot fs_cold fs_hot ss_hot ff_cold ss_cold_high ss_cold_vdda_high ss_cold_vddd_high tt_rc_high tt_rc_low

crossings: all
	$(MAKE) delays CTRL_CORNERS="$(CROSSINGS)"
	signoff extract signoff/boule_cdac.toml boule_cdac
	$(PYTHON) sweeps/extract_metal.py
	$(PYTHON) sweeps/crossings.py

mismatch: all
	$(PYTHON) sweeps/mismatch.py

# COMPARATOR MEMORY
# Trip points after a large decision of each sign; the memory is their difference.
COMPARATOR_MEMORY_CORNERS ?= ff_hot,tt
comparator-memory: netlists
	signoff sim sweeps/boule_memory.toml comparator_memory --corner $(COMPARATOR_MEMORY_CORNERS)

# COMPARATOR LOAD
# The comparator's mismatch samples with the held array and with the lumped load, seed by seed.
comparator-load: all
	$(PYTHON) sweeps/comparator_load.py

# TIME POINTS OF A CONVERSION
# Reruns the deck of the last 'signoff sim signoff/boule.toml adc_dc --corner tt' in build/time_points.
profile:
	mkdir -p build/time_points
	set -o pipefail; $(PYTHON) sweeps/time_points.py | tee build/time_points/table.txt

# MERGED PORT CELLS
# One kit cell against its merged copy at tt, ss_cold and ff_hot: delays, edges and supply charge.
port-cells: rtl/boule_port_cells.spice
	mkdir -p build/port_cells
	set -o pipefail; $(PYTHON) sweeps/port_cells.py | tee build/port_cells/table.txt

clean:
	rm -rf build
