# CONTROL THROUGH ORFS
# flow/run.sh measures the loop times (flow/allowance.py), then runs the stock flow into
# build/flow from scratch; the flow bench reads what it leaves.
FLOW_SOURCES := rtl/boule_sar_ctrl.sv design/boule_comparator.spice flow/run.sh flow/config.mk \
  flow/pins.tcl flow/boule_sar_ctrl.sdc flow/allowance.py boule/pin_cells.py
FLOW_ODB := build/flow/results/sky130hd/boule_sar_ctrl/base/6_final.odb

.PHONY: flow

flow: $(FLOW_ODB)

$(FLOW_ODB): $(FLOW_SOURCES)
	PYTHON=$(PYTHON) flow/run.sh

# BRIDGE DELAYS of the co-simulated control at the sign-off corners, from the routed timing
# Only the sign-off corners have Liberty files of the routed control, so a crossing corner named in
# CTRL_CORNERS falls to the estimate of rtl/rtl.mk.
BRIDGE_DELAYS := $(foreach corner,tt ss_cold ff_hot,build/cosim/delays_$(corner).spice)

$(BRIDGE_DELAYS) &: $(FLOW_ODB) flow/bridge_delays.py flow/timing.tcl
	$(PYTHON) flow/bridge_delays.py
