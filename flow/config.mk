# ORFS design configuration of the SAR control, read by flow/run.sh.
# BOULE_ROOT is the project's root and BOULE_TIMES the loop times that flow/allowance.py writes.
export DESIGN_NAME = boule_sar_ctrl
export DESIGN_NICKNAME = boule_sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BOULE_ROOT)/rtl/boule_sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BOULE_ROOT)/flow/boule_sar_ctrl.sdc

# CORNERS
# Slow and fast Liberty at the ends of the specification's range (1.62 to 1.98 V, -20 to 85 C).
# The slow files at -40 C and 100 C differ little for these cells (the replica's allowance is
# 3.92 ns against 3.96 ns); the flow repairs against the cold one and the flow bench times
# both. At 1.95 V the cold fast corner is the faster one (1.37 ns against 1.43 ns).
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The fast Liberty stops at 1.95 V, 30 mV short of the range's top.
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(BOULE_ROOT)/flow/pins.tcl

# The design is small: one thread, fixed seeds.
export NUM_CORES = 1
export OR_SEED = 1
