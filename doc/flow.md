# Control flow

`make flow` (part of `make all`) runs `flow/run.sh`: `flow/allowance.py` measures the comparator's loop times with the kit cells as transistors, then the kit's stock ORFS flow (platform sky130hd, `flow/config.mk`) takes `rtl/boule_sar_ctrl.sv` through Yosys with read_slang, floorplan, placement, clock tree, global and detailed routing into `build/flow`, from scratch each time. The flow bench (`benches/flow.py`, bench `flow` in the control section of `signoff/boule.toml`) reads what it leaves and times the final database with the flow's parasitics (`6_final.odb`, `6_final.spef`), one Liberty file at a time, in openroad (`flow/timing.tcl`). A missing or stale file, an unparsed line, a loop or unconstrained path, a crash or a time-out makes the bench exit non-zero. The flow's own `make lvs` is not used.

## Floorplan

The die is 66.8 um square, with a 2 um core margin and 30% utilization at floorplan (3,716 um2 of core, 22 rows). Synthesis gave 1,242 um2 of cells; after the resizer's repair the cells cover 2,409 um2 (65% of the core), of which 1,049 um2 are 80 timing repair buffers added while chasing the ready-to-dac bound below. There are 22 registers, 3 clock buffers in a two-level tree on step, 48 taps and 259 fill cells. The dac and dac_n pins sit on the bottom edge, facing the CDAC's driver column; ready, comp and clkreq on the left, facing the comparator; the rest on the top edge (`flow/pins.tcl`). Routing ends with no violation, and check_antennas finds no antenna violation.

The flow chooses its own port buffers for the 120 fF of each dac line (buf_12, buf_16 and bufbuf_16 here), where the co-simulated view and the gate netlist use buf_4.

## Corners

The specification's range is 1.62 to 1.98 V and -20 to 85 C. The flow loads CORNERS = slow fast:

| Role | Liberty file | Why |
|---|---|---|
| slow | ss_n40C_1v60 | At 1.60 V the cold ss file is the slower one for these cells: the replica's allowance is 685 ps at ss, 1.60 V, -40 C against 637 ps at ss, 1.60 V, 100 C (a run of the same script with ss_100C_1v60 added) |
| fast | ff_n40C_1v95 | At 1.95 V the cold ff file is the faster one (allowance 277 ps against 300 ps at 100 C); it stops 30 mV short of 1.98 V, which HOLD_SLACK_MARGIN = 0.05 ns covers |

Both sit 20 C below the range's cold end. The constraints carry the 5% derate (set_timing_derate -early 0.95, -late 1.05). In the flow, with both corners loaded, the constraints take the slow corner's loop times; the bench loads each file alone with its own. The bench also times tt_025C_1v80 and ff_100C_1v95, the files nearest the co-simulation corners tt and ff_hot (ss_n40C_1v60 stands for ss_cold).

## Loop times

`flow/allowance.py` runs, at the process, supply and temperature of each Liberty file, the loop clock stage's replica path (and2b_1, buf_1, dfrtp_1, mux2i_1, buf_2, with the finger driver, level check and clock-gate devices of the comparator file as load), and the whole comparator free-running on a 0.4 V input that flips sign every 7 ns:

| Liberty file | Allowance (arm rise to drive) | Shortest ready period | Shortest ready pulse | Decision lead over ready | Start (clkreq rise to first ready rise) |
|---|---|---|---|---|---|
| ss_n40C_1v60 | 685 ps | 5,485 ps | 917 ps | 12 ps | 4,499 ps |
| ff_n40C_1v95 | 277 ps | 2,686 ps | 379 ps | 2 ps | 2,280 ps |
| tt_025C_1v80 | 393 ps | 3,485 ps | 564 ps | 2 ps | 2,883 ps |
| ff_100C_1v95 | 300 ps | 2,650 ps | 417 ps | -1 ps | 2,207 ps |

At ss_n40C_1v60 the allowance splits into 109 ps for buf_1, 344 ps for dfrtp_1, 62 ps for mux2i_1 and 170 ps for buf_2. It starts at arm, so it leaves out the replica's own and2b_1.

## Constraints

`flow/boule_sar_ctrl.sdc` reads the loop times of the corner that is loaded. Every path from a port or register has a bound; in the bench, check_setup is clean and no loop is left for the timer to cut.

- Clock: create_clock on ready, with the shortest ready period and pulse. The conv gate's output (net step) carries a -combinational generated clock, the master of every register.
- Conv gate loop: eoc closes the gate at the last step, so gate, eoc register and conv form a loop. The timer cut it at conv's arc from eoc, which left ready to clkreq untimed. The constraints disable the gate's enable arc, and the bench disconnects the enable in its session, so the timer keeps eoc's path to conv and clkreq. The release of hold reaches the enable no later than it reaches clkreq, which is bounded.
- Ready to the trial ports: set_max_delay of the allowance from the registers to dac, dac_n and clkreq. The launch counts the clock's latency from the ready port, so this is the ready-rise-to-port delay. A step never raises clkreq (it only sets eoc), which is a stated false path.
- Ready to the results (data, eoc, decision): one ready period.
- Decision: input delay of the period less the lead, so comp must reach the registers within the lead plus the clock's latency.
- Set and reset: hold falls only while ready is low, since clkreq is low from eoc or reset until then. set_max_delay of the start time from sample and rst_n to the registers' set and reset pins, with their recovery time and the capture clock's latency (recovery timed). Removal is not timed, with the reason in the file: hold rises only after eoc and stays high through sampling. In test mode the dac follows force_code as hold falls, so sample and rst_n to dac, dac_n and clkreq are bounded by the allowance, leaving out the control's own path to clkreq.
- test and force_code: one ready period, no hold check.
- Drivers and loads: inv_1 for the comparator's ready and decision stages, buf_2 for the chip's logic, 120 fF on each dac line, 5 fF on clkreq, 10 fF on the results.

## Routed delay against the allowance

Worst ready-to-port delays of the routed control, with the derate, from the last bench run:

| Liberty file | dac | dac_n | clkreq | Allowance | Over by |
|---|---|---|---|---|---|
| ss_n40C_1v60 | 3.118 ns | 3.137 ns | 2.310 ns | 0.685 ns | 2.452 ns |
| ff_n40C_1v95 | 0.938 ns | 0.958 ns | 0.743 ns | 0.277 ns | 0.681 ns |
| tt_025C_1v80 | 1.436 ns | 1.479 ns | 1.134 ns | 0.393 ns | 1.086 ns |
| ff_100C_1v95 | 0.954 ns | 0.979 ns | 0.770 ns | 0.300 ns | 0.679 ns |

The routed delay exceeds the allowance at every corner, by 3.3 to 4.6 times, and the bound stays as it is. The worst path at ss_n40C_1v60 runs ready (0.07 ns), the conv gate and2_1 (0.32 ns), two clkbuf_16 (0.55 ns), so 0.94 ns to the register's clock pin, then dfstp_1 (0.76 ns), mux2i_1 (0.79 ns) and the buf_16 port buffer into 120 fF (0.64 ns). The clock tree and one clock-to-output delay alone take 1.7 ns, so no sizing brings this path within 0.685 ns: the replica has no conv gate of its own in its measured part, no clock tree, one flop on its clock and one gate on its output, where the control has a two-level tree on 22 registers and a 120 fF line. The stock flow's repair ended with "Unable to repair all setup violations".

The other checks, from openroad on the same database and constraints, one file at a time:

| Check | ss_n40C_1v60 | ff_n40C_1v95 | tt_025C_1v80 | ff_100C_1v95 |
|---|---|---|---|---|
| comp to the code register (setup) | -0.46 ns | -0.08 ns | -0.13 ns | -0.07 ns |
| sample to dac_n in test mode, against the allowance | -1.92 ns | -0.49 ns | -0.76 ns | -0.46 ns |
| sample to clkreq, against the allowance | -0.77 ns | -0.17 ns | -0.29 ns | -0.16 ns |
| recovery of the set and reset pins | 4.32 ns | 2.26 ns | 2.85 ns | 2.20 ns |
| worst hold | 0.97 ns | 0.29 ns | 0.47 ns | 0.31 ns |

The decision crosses within 12 ps of ready at the comparator, while inside the control comp passes an input buffer and a mux before the registers, and ready only the conv gate and the tree. The registers' pulse-width checks against the shortest ready pulse miss by 40 ps at ss_n40C_1v60 (the one dfstp_1, code[9], asks 1.01 ns of high pulse and gets 0.98 ns) and pass by 0.24 ns at ff_n40C_1v95. The last step's pulse, which eoc shortens, lasts 1.458 ns against 1.010 ns at ss_n40C_1v60 and 0.463 ns against 0.130 ns at ff_n40C_1v95. The bench prints both, and neither enters a figure.

The Liberty files are slower than the kit's transistor models at the same process, supply and temperature, which the allowance uses. A dfrtp_1 alone, with a 0.1 ns clock edge and 5 fF on Q, falls 0.739 ns after its clock in ss_n40C_1v60 against 0.399 ns in ngspice at ss, 1.60 V, -40 C; 0.349 ns against 0.235 ns at tt; 0.221 ns against 0.165 ns at ff_n40C_1v95 (one-off runs of sta and ngspice). Even divided by these ratios, the routed delays stay about 2.5 times over the allowance.

## Bridge delays against the routed timing

The co-simulated control puts `ctrl_in_delay + ctrl_gate_delay + ctrl_out_rise` (or fall) of `build/cosim/delays_CORNER.spice` between its buf_1 on ready and its buf_4 on each dac line (buf_2 on clkreq). The bench adds those port cells, measured in ngspice at the co-simulation corner (buf_1 unloaded, buf_4 into 120 fF, buf_2 into the comparator's and2b_1), and compares the sum with the routed delay from the ready port at the nearest Liberty file, for each trial port and edge. bridge_cover_ns is the least of bridge minus routed.

| Corner | Liberty file | Least cover | Port and edge | Bridge | Routed |
|---|---|---|---|---|---|
| tt | tt_025C_1v80 | -0.270 ns | dac_n[9] rise | 1.210 ns | 1.479 ns |
| ss_cold | ss_n40C_1v60 | -1.075 ns | dac_n[9] rise | 2.062 ns | 3.137 ns |
| ff_hot | ff_100C_1v95 | -0.025 ns | dac_n[9] fall | 0.936 ns | 0.961 ns |

The bridge delays do not cover the routed timing at any corner. Part of the gap is the Liberty files' margin over the transistor models above, and at ss_cold the nearest file is also 20 C colder and 20 mV lower. `rtl/cosim_delays.py` is unchanged.

## Last run

`signoff sim signoff/boule.toml flow`, with the control built by `make all` from commit c6220cd, run folder `build/signoff/boule.sim.flow`:

| Figure | Value | Row |
|---|---|---|
| violations | 0 | flow_violations met (at most 0) |
| setup_slack_ns | -2.4522 | flow_setup_slack missed (at least 0) |
| hold_slack_ns | 0.2926 | flow_hold_slack met (at least 0) |
| allowance_slow_ns | 0.6847 | |
| allowance_fast_ns | 0.2772 | |
| bridge_cover_ns | -1.0746 | |

violations counts the detailed router's violations (the last iteration's count and the entries of its report, whichever is larger), check_antennas' net violations on the final database, and OpenSTA's max slew and max capacitance violations at the slow and fast files. Setup and hold violations are not counted there; they are the slack figures, which are the worst over the slow and fast files, each loaded alone.

`make flow` took 2 min 11 s of wall time and 2 min 47 s of CPU time (user and system) on one core for ORFS and two for ngspice; the loop times take 46 s of that. The bench takes under 2 s.

## Tool notes

- openroad's read_sdc has no all_fanin, and a query of clock properties in the constraints levelizes the graph, so the conv gate's enable is found by walking back through buffers to the ready port.
- set_disable_timing does not change where the timer cuts a loop; the loop is recomputed only after a netlist change.
- With an exception that starts from a clock (set_max_delay -from [get_clocks step]), OpenSTA's pulse-width report is empty. The bounds start from the registers' clock pins.
- set_max_delay to an inner pin is not an endpoint (STA-1551), and set_max_delay on a port path counts the port's input and output delays.
- Under `make -j`, ORFS's Makefile inherits the jobs and stops with "No rule to make target ... 2_1_floorplan.sdc". `flow/run.sh` clears MAKEFLAGS and runs it with -j1.
