# Boule SAR ADC
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all netlists test pytest signoff convert sizing clean

all: netlists cosim synth delays

# GENERATED NETLISTS
netlists: design/boule_cdac.spice design/boule_cdac_estimate.spice design/boule_adc.spice build/models/well_junctions.spice

design/boule_cdac.spice design/boule_cdac_estimate.spice &: design/gen_cdac.py design/cdac_geometry.py
	$(PYTHON) design/gen_cdac.py

design/boule_adc.spice: design/gen_top.py
	$(PYTHON) design/gen_top.py

build/models/well_junctions.spice: design/gen_junctions.py
	$(PYTHON) design/gen_junctions.py

include rtl/rtl.mk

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

# SIZING TABLES
sizing:
	$(PYTHON) design/sizing/sweep.py

clean:
	rm -rf build
