PYTHON ?= python3
CTRL_SOURCE := rtl/boule_sar_ctrl.sv
CTRL_CORNERS := tt ss_cold ff_hot

.PHONY: cosim synth delays logic-test

# CO-SIMULATION
cosim: build/cosim/boule_sar_ctrl.vvp rtl/boule_port_cells.spice

build/cosim/boule_sar_ctrl.vvp: $(CTRL_SOURCE)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The control's port cells with their parallel fingers merged, committed with the script
rtl/boule_port_cells.spice: rtl/gen_port_cells.py
	$(PYTHON) rtl/gen_port_cells.py

delays: $(CTRL_CORNERS:%=build/cosim/delays_%.spice)

# The sign-off corners take theirs from the routed control (flow/flow.mk); the crossings outside
# CI, which have no Liberty file of their own, take the estimate of rtl/cosim_delays.py.
build/cosim/delays_%.spice: rtl/cosim_delays.py boule/pin_cells.py
	$(PYTHON) rtl/cosim_delays.py $*

# GATE NETLIST
# abc hangs under a long TMPDIR when TERM is unset or dumb.
synth: build/synth/boule_sar_ctrl_gates.spice

build/synth/boule_sar_ctrl_gates.spice: $(CTRL_SOURCE) rtl/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c rtl/synth.tcl > /dev/null

build/synth/boule_sar_ctrl.v: build/synth/boule_sar_ctrl_gates.spice

# LOGIC TESTS
logic-test:
	$(PYTHON) -m pytest -q tests/test_control.py
