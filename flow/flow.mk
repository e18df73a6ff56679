# CONTROL THROUGH ORFS
# flow/run.sh measures the loop times (flow/allowance.py), then runs the stock flow into
# build/flow from scratch; the flow bench reads what it leaves.
FLOW_SOURCES := rtl/boule_sar_ctrl.sv design/boule_comparator.spice flow/run.sh flow/config.mk \
  flow/pins.tcl flow/boule_sar_ctrl.sdc flow/allowance.py
FLOW_ODB := build/flow/results/sky130hd/boule_sar_ctrl/base/6_final.odb

.PHONY: flow

flow: $(FLOW_ODB)

$(FLOW_ODB): $(FLOW_SOURCES)
	PYTHON=$(PYTHON) flow/run.sh
