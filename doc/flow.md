# Control flow

`make flow` (part of `make all`) runs `flow/run.sh`: `flow/allowance.py` measures the comparator's loop times with the kit cells as transistors, then the kit's stock ORFS flow (platform sky130hd, `flow/config.mk`) takes `rtl/boule_sar_ctrl.sv` through Yosys with read_slang, floorplan, placement, clock tree, global and detailed routing into `build/flow`, from scratch each time. The flow bench (`benches/flow.py`, bench `flow` in the control section of `signoff/boule.toml`) reads what it leaves and times the final database with the flow's parasitics (`6_final.odb`, `6_final.spef`), one Liberty file at a time, in openroad (`flow/timing.tcl`). A missing or stale file, an unparsed line, a loop or unconstrained path, a crash or a time-out makes the bench exit non-zero. The flow's own `make lvs` is not used.

## Floorplan

The die is 66.8 um square, with a 2 um core margin and 30% utilization at floorplan (22 rows). Synthesis gave 1,185 um2 of cells; after the resizer the design covers 1,998 um2, 54% of the core. There are 22 registers (21 dfrtp_1 and one dfstp_1), 3 clkbuf_16 in a two-level tree on step, 19 buf_12 and one bufbuf_16 on the dac and dac_n ports, and 26 clkdlybuf4s15_1 that the flow's port buffering put on the other inputs and outputs. The dac and dac_n pins sit on the bottom edge, facing the CDAC's driver column; ready, comp and clkreq on the left, facing the comparator; the rest on the top edge (`flow/pins.tcl`). Routing ends with no violation, and check_antennas finds no antenna violation.

The flow chooses its own port buffers for the 120 fF of each dac line (buf_12 and one bufbuf_16), where the co-simulated view and the gate netlist use buf_4. The co-simulated view's bridge delays are taken from this routed timing (below), so its dac edges come no sooner than the routed ones.

## Corners

The specification's range is 1.62 to 1.98 V and -20 to 85 C. The flow loads CORNERS = slow fast:

| Role | Liberty file | Why |
|---|---|---|
| slow | ss_n40C_1v60 | The two ss files at 1.60 V differ little for these cells (the replica's allowance is 3.77 ns at -40 C and 3.83 ns at 100 C), and the cold one has the shortest lead of the decision; the bench times both |
| fast | ff_n40C_1v95 | At 1.95 V the cold ff file is the faster one (allowance 1.30 ns against 1.36 ns at 100 C); it stops 30 mV short of 1.98 V, which HOLD_SLACK_MARGIN = 0.05 ns covers |

The constraints carry the 5% derate (set_timing_derate -early 0.95, -late 1.05). In the flow, with both corners loaded, the constraints take the slow corner's loop times; the bench loads each file alone with its own. The bench times ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, tt_025C_1v80 and ff_100C_1v95; tt_025C_1v80 and ff_100C_1v95 are the files nearest the co-simulation corners tt and ff_hot, and ss_n40C_1v60 stands for ss_cold.

## Loop times

`flow/allowance.py` times the comparator's loop clock stage, read cell by cell from the comparator file, in sta with each Liberty file and the early derate, from arm rising to the port cell's output falling: that is the allowance. It also runs the whole comparator free-running in ngspice, with the kit cells as transistors at that file's process, supply and temperature, on a 0.4 V input that flips sign every 7 ns. The figures are from the flow's build in the final CI run (commit 41132b8):

| Liberty file | Allowance (arm rise to drive, sta) | Shortest ready period | Shortest ready pulse | Decision lead over ready | Start (clkreq rise to first ready rise) |
|---|---|---|---|---|---|
| ss_n40C_1v60 | 3,773 ps | 7,840 ps | 1,547 ps | 486 ps | 6,194 ps |
| ss_100C_1v60 | 3,831 ps | 7,305 ps | 1,492 ps | 513 ps | 5,740 ps |
| ff_n40C_1v95 | 1,295 ps | 4,265 ps | 794 ps | 337 ps | 3,442 ps |
| tt_025C_1v80 | 1,949 ps | 5,718 ps | 1,080 ps | 488 ps | 4,567 ps |
| ff_100C_1v95 | 1,356 ps | 4,376 ps | 832 ps | 367 ps | 3,517 ps |

The replica copies the routed path: and2_1 for the conv gate, two dlygate4sd3_1 of margin, two clkbuf_4 into a quarter of the routed leaf's load, dfrtp_1, mux2i_1 into the routed port cell's input load, and buf_4 into a third of a dac line's load. The tree and the port cell are a quarter and a third of the routed clkbuf_16 and buf_12, so they keep the routed delays at a fraction of the switched charge. The MIM loads and the transistor gates on the replica's nets become net loads in sta. The decision's lead comes from the comparator's two delay cells on ready (dlygate4sd3_1 and dlygate4sd1_1).

## Constraints

`flow/boule_sar_ctrl.sdc` reads the loop times of the corner that is loaded. Every path from a port or register has a bound; in the bench, check_setup is clean and no loop is left for the timer to cut.

- Clock: create_clock on ready, with the shortest ready period and pulse. The conv gate's output (net step) carries a -combinational generated clock, the master of every register.
- Conv gate loop: eoc closes the gate at the last step, so gate, eoc register and conv form a loop. The timer cut it at conv's arc from eoc, which left ready to clkreq untimed. The constraints disable the gate's enable arc, and the bench disconnects the enable in its session, so the timer keeps eoc's path to conv and clkreq. The release of hold reaches the enable no later than it reaches clkreq, which is bounded.
- Ready to the trial ports: set_max_delay of the allowance from the registers to dac, dac_n and clkreq. The launch counts the clock's latency from the ready port, so this is the ready-rise-to-port delay. A step never raises clkreq (it only sets eoc), which is a stated false path.
- Ready to the results (data, eoc, decision): one ready period.
- Decision: input delay of the period less the lead, so comp must reach the registers within the lead plus the clock's latency.
- Set and reset: hold falls only while ready is low, since clkreq is low from eoc or reset until then. set_max_delay of the start time from sample and rst_n to the registers' set and reset pins, with their recovery time and the capture clock's latency (recovery timed). Removal is not timed, with the reason in the file: hold rises only after eoc and stays high through sampling. In test mode the dac follows force_code as hold falls, so sample and rst_n to dac, dac_n and clkreq are bounded by the allowance, leaving out the control's own path to clkreq.
- test and force_code: one ready period, no hold check.
- Drivers and loads: dlygate4sd1_1 for ready, inv_1 for the decision's output stage, buf_2 for the chip's logic, 120 fF on each dac line, 5 fF on clkreq, 10 fF on the results.

## Routed delay against the allowance

Worst ready-to-port delays of the routed control, with the derate, from the flow bench in the final CI run (commit 41132b8; schematic-level netlist, routed parasitics):

| Liberty file | dac | dac_n | clkreq | Allowance | Left |
|---|---|---|---|---|---|
| ss_n40C_1v60 | 3.375 ns | 3.386 ns | 2.434 ns | 3.773 ns | 0.387 ns |
| ss_100C_1v60 | 3.172 ns | 3.128 ns | 2.275 ns | 3.831 ns | 0.659 ns |
| ff_n40C_1v95 | 1.087 ns | 1.093 ns | 0.798 ns | 1.295 ns | 0.202 ns |
| tt_025C_1v80 | 1.639 ns | 1.663 ns | 1.211 ns | 1.949 ns | 0.286 ns |
| ff_100C_1v95 | 1.113 ns | 1.132 ns | 0.835 ns | 1.356 ns | 0.224 ns |

The other checks, from openroad on the same database and constraints, one file at a time:

| Check | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | tt_025C_1v80 | ff_100C_1v95 |
|---|---|---|---|---|---|
| worst setup (the decision to the code register at ss_n40C_1v60) | 0.061 ns | 0.171 ns | 0.203 ns | 0.286 ns | 0.224 ns |
| worst hold | 0.983 ns | 0.952 ns | 0.297 ns | 0.476 ns | 0.316 ns |
| latest clock arrival at a register | 1.023 ns | 0.936 ns | 0.354 ns | 0.523 ns | 0.365 ns |
| register pulse-width slack | 0.58 ns | 0.68 ns | 0.66 ns | 0.71 ns | 0.67 ns |
| last step's pulse against the register's need | 1.347 / 1.020 ns | 1.284 / 0.860 ns | 0.442 / 0.140 ns | 0.676 / 0.370 ns | 0.469 / 0.150 ns |

The stock flow's own repair, with both files loaded and the slow corner's constraints, still ends with "Unable to repair all setup violations" on global-route parasitics; the bench, with each file and its own loop times on the routed parasitics, finds none. The Liberty files are slower than the kit's transistor models at the same process, supply and temperature: a dfrtp_1 alone, with a 0.1 ns clock edge and 5 fF on Q, falls 0.739 ns after its clock in ss_n40C_1v60 against 0.399 ns in ngspice at ss, 1.60 V, -40 C (one-off runs of sta and ngspice). The allowance and the routed delay are both sta figures, so that gap does not enter their comparison; the decision's lead is an ngspice figure and the control's decision path an sta one, so there the gap is margin.

## Bridge delays from the routed timing

`flow/bridge_delays.py` (part of `make all`, after the flow) times the routed database at the Liberty file nearest each co-simulation corner and writes `build/cosim/delays_CORNER.spice`. ctrl_gate_delay is the latest clock arrival at a register less ready's buf_1 and the 10 ps input bridge, and ctrl_out_rise or ctrl_out_fall is the largest routed arrival at a dac, dac_n or clkreq port on that edge, less the clock arrival and the co-simulated port cell's delay on that edge (ngspice, at the co-simulation corner), rounded up to the picosecond. So the co-simulated control reaches every trial port no sooner than the routed one. The flow bench checks it: bridge_cover_ns, the least of bridge minus routed over every trial port and edge, is 0.0002 ns in the final CI run. For ss_cold the file is ss_n40C_1v60, 20 C colder and 20 mV lower than the corner, so the bridge there is slower than the control would be. `rtl/cosim_delays.py`, the earlier estimate from a transistor run of one register path, still serves the crossing corners outside CI, which have no Liberty file of their own.

| Corner | Liberty file | Clock arrival | ctrl_gate_delay | ctrl_out_rise | ctrl_out_fall |
|---|---|---|---|---|---|
| tt | tt_025C_1v80 | 523 ps | 478 ps | 849 ps | 902 ps |
| ss_cold | ss_n40C_1v60 | 1,023 ps | 962 ps | 1,875 ps | 2,039 ps |
| ff_hot | ff_100C_1v95 | 365 ps | 329 ps | 520 ps | 562 ps |

The co-simulated view has no kit cells on the pins that only the bench drives or loads (sample, rst_n, test, force0 to force9 in, data0 to data9, eoc and decision out). Each of those bridges carries the delay of the cell that it stands for instead: buf_1 driven through the bench's 50 ohm source with its 100 ps edge, and buf_2 from the output bridge's 50 ps ramp into the bench's 20 fF, rise and fall. `flow/allowance.py` runs both cells in ngspice at each co-simulation corner beside the port cells, and `rtl/cosim_delays.py` in the same deck as its register path at the crossing corners (`boule/pin_cells.py`).

| Corner | buf_1 in, rise | buf_1 in, fall | buf_2 out, rise | buf_2 out, fall |
|---|---|---|---|---|
| tt | 44.4 ps | 61.8 ps | 135.7 ps | 137.1 ps |
| ss_cold | 64.2 ps | 93.1 ps | 217.4 ps | 216.0 ps |
| ff_hot | 31.9 ps | 45.4 ps | 112.0 ps | 103.5 ps |

These are from `make all` on commit cdaf94b (ngspice, kit cells as transistors).

## Last run

The flow bench in the final CI run (`signoff run signoff/boule.toml` in `.ci/run` on a clean clone of commit 41132b8):

| Figure | Value | Row |
|---|---|---|
| violations | 0 | flow_violations met (at most 0) |
| setup_slack_ns | 0.0615 | flow_setup_slack met (at least 0) |
| hold_slack_ns | 0.2975 | flow_hold_slack met (at least 0) |
| allowance_slow_ns | 3.7731 | |
| allowance_fast_ns | 1.2952 | |
| bridge_cover_ns | 0.0002 | |

violations counts the detailed router's violations (the last iteration's count and the entries of its report, whichever is larger), check_antennas' net violations on the final database, and OpenSTA's max slew and max capacitance violations at every file timed. Setup and hold violations are not counted there; they are the slack figures, the worst over the five files, each loaded alone. The register pulse-width checks and the last step's pulse are printed per file, with the count of files where one is short (0).

`make flow` took 4.2 minutes of wall time in the last run outside CI, on one core for ORFS and up to five for ngspice; the loop times took 1.2 minutes of that. The bench took 5.5 s.

## Tool notes

- openroad's read_sdc has no all_fanin, and a query of clock properties in the constraints levelizes the graph, so the conv gate's enable is found by walking back through buffers to the ready port.
- set_disable_timing does not change where the timer cuts a loop; the loop is recomputed only after a netlist change.
- With an exception that starts from a clock (set_max_delay -from [get_clocks step]), OpenSTA's pulse-width report is empty. The bounds start from the registers' clock pins.
- set_max_delay to an inner pin is not an endpoint (STA-1551), and set_max_delay on a port path counts the port's input and output delays.
- sta's find_timing_paths with get_property on its points crashed (exit 139) on the replica's small netlist, so `flow/allowance.py` reads the replica's arrival from the text of report_checks.
- Under `make -j`, ORFS's Makefile inherits the jobs and stops with "No rule to make target ... 2_1_floorplan.sdc". `flow/run.sh` clears MAKEFLAGS and runs it with -j1.
