# Boule

Boule is a 10-bit, 2 MS/s fully differential SAR ADC in SKY130 at 1.8 V, meant for the column or channel readout of a sensor chip that sits beside busy logic. It samples on the top plates of two capacitor DACs through CMOS transmission gates whose wells follow the input, searches with a StrongARM comparator in an asynchronous loop that the comparator's ready signal clocks, and switches the bottom plates between ground and a 1.5 V VREF. Each DAC unit is a pair of collinear metal fingers driven in opposite phase, so its weight is the difference of the finger lengths and the end fringe cancels. The CDAC core with its 304 finger drivers is drawn by a script and simulated from its extraction. The SAR control is SystemVerilog, co-simulated in ngspice through d_cosim and routed by the kit's stock OpenROAD flow, and a real-number model of the converter carries the long records. The datasheet is `doc/datasheet.md`.

```
 vinp -[sample switch P]--+-- topp --+                       +-- data[9:0], eoc, decision
 vinn -[sample switch N]--+-- topn --+                       |
                          |          +--[comparator]--ready, comp--+
  sample -----------------+          |   ^ clkreq                  |
                       [CDAC P | drivers | CDAC N]                 |
                           ^ dac[9:0], dacn[9:0]                   |
                           +---------[SAR control]-----------------+
  vref - bond wire -[VREF decap]- driver rail       (vdda/vssa analog, vddd/vssd logic)
                               +- 2 kohm -[10 pF]- vrep, loop clock stage's replica finger and margin
```

## Results

Every figure in this table comes from `signoff run signoff/boule.toml` in the final run of `.ci/run` on a clean clone with an empty HOME, pinned to two cores of the eight-core development machine (commit 117ce09, 27 December 2026), read from the bench logs and the table that it leaves. The CDAC is the drawn core, extracted by Magic with nominal metal. The switch, comparator and VREF decap are schematics with junction areas. The control is co-simulated in Icarus through its kit port cells, with the delays of the routed control and of the pin cells that only the bench sees, except in the power bench, which simulates its synthesized kit-cell netlist. The comparator's loop clock stage in every transistor bench, and the control in the power bench, are the kit's standard cells simulated from their schematic netlists, without the cells' layout parasitics or any routing; the conversion times and the power hold for that view. The model is `model/boule_adc_model.sv` in Icarus with the extracted weights, each top plate's charge curve and the other block runs of the same corner. "tt" is tt, 1.8 V, 27 C; "ss_cold" is ss, 1.62 V, -20 C with high resistance and capacitance; "ff_hot" is ff, 1.98 V, 85 C with low resistance and capacitance.

| Row | Bench | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| Code error of sixteen DC inputs after endpoint fit | adc_dc | at most 2 LSB | 0.55 LSB | 0.53 LSB | 0.50 LSB | transistors, extracted CDAC |
| Conversion time from the sampling edge | adc_dc | at most 300 ns (stretch 200 ns) | 73.9 ns | 105.2 ns | 54.7 ns | transistors, extracted CDAC |
| VREF droop just before the comparator clock edges, against the sampling edge | adc_dc | at most 0.25 LSB | 0.094 LSB | 0.071 LSB | 0.067 LSB | transistors, extracted CDAC |
| Model against transistor codes, sixteen DC inputs | adc_dc | at most 1 LSB | 1 LSB | 0 LSB | 1 LSB | model and transistors |
| Converter offset, untrimmed | adc_dc | reported | 0 LSB | 0 LSB | 0 LSB | transistors, extracted CDAC |
| Mid-scale code under 50 mV, 1.37 MHz supply ripple, at 1.68 V and 1.92 V | adc_ripple | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | transistors, extracted CDAC |
| Differential full scale | cdac | at least 1.8 V | 1.913 V | 1.915 V | 1.910 V | transistors, extracted CDAC |
| Sampled capacitance per side, metered between switch and top plate | cdac | at least 200 fF | 241.7 fF | 242.2 fF | 241.4 fF | transistors, extracted CDAC |
| Test-pin weights against the extracted weights | weights | at most 0.25 LSB | 0.046 LSB | | | transistors, extracted CDAC |
| Power with VREF at 2 MS/s | adc_power | at most 100 uW | 50.7 uW | | | transistors, control and loop clock stage as kit-cell schematics without layout or routing parasitics |
| SNDR, -0.5 dBFS at 31/64 of fs, with the top plate's curve | model | at least 56 dB (stretch 59 dB) | 61.3 dB | 56.5 dB | 60.2 dB | model |
| Largest DNL | model | at most 0.5 LSB | 0.10 LSB | 0.10 LSB | 0.13 LSB | model |
| Missing codes | model | none | 0 | 0 | 0 | model |
| Sampling network SNDR, held samples | model | at least 62 dB (project row) | 65.0 dB | 54.4 dB, missed | 69.1 dB | transistors, extracted CDAC |
| Sampling network static transfer after endpoint fit | model | at most 0.5 LSB (project row) | 0.57 LSB, missed | 1.23 LSB, missed | 0.26 LSB | transistors, extracted CDAC |
| Full scale from the model bench's code-step run on a held mid-scale sample, and the held sine's level against it | model | level within 0.1 dB of -0.5 dBFS (the bench stops otherwise) | 1.913 V, -0.50 dBFS | 1.915 V, -0.50 dBFS | 1.910 V, -0.50 dBFS | transistors, extracted CDAC |
| Top plate's curve alone, largest harmonic of 4096 ideal samples | model | at most -65 dBc, stretch -70 dBc (plan figures) | -68.7 dBc | -59.0 dBc, missed | -71.0 dBc | model, curve from transistors |
| Largest DNL of the code-density test on the extracted weights, straight sampled transfer | weight_dnl | at most 0.5 LSB (project row) | 0.023 LSB | | | model |
| Comparator input noise (.noise estimate) | comparator | at most 300 uV (project row) | 201 uV | 160 uV | 246 uV | transistors |
| Comparator decision on a 0.05 LSB residue, one ready | comparator | right (project row) | right | right | right | transistors |
| Comparator offset sigma, 30 fixed-seed samples | comparator | reported | 4.61 mV | | | transistors |
| Outputs unknown after reset | logic | none | 0 | | | Icarus |
| Failures of the control's bench around the model | logic | none | 0, one listed miss | | | Icarus, model |
| Routing, antenna, slew and capacitance violations | flow | none | 0 | | | routed control, five Liberty files |
| Worst setup slack, 5% derate | flow | at least 0 ns | 0.062 ns | | | routed control, five Liberty files |
| Worst hold slack, 5% derate | flow | at least 0 ns | 0.298 ns | | | routed control, five Liberty files |

`signoff run signoff/boule.toml` ended SIGNOFF OPEN in that run, with every failing row on the pending list and the three planted faults of this configuration caught: the CDAC halves alike, a unary length typed wrong in the geometry table (caught by the weight_dnl row), and the control's hold without reset. `signoff run signoff/boule_cdac.toml` ended SIGNOFF PASS: zero DRC errors in KLayout and Magic, LVS matched with 304 devices and every finger as a net, the full scale of the drawn core alone at 1.913, 1.915 and 1.910 V, and the planted layout fault caught by LVS. The open rows are the two sampling rows, after three recorded attempts. `signoff/pending` lists them with their best figures, together with the plan figures not met yet and the parts of the plan not built yet. SNDR at ss_cold is met with 0.5 dB to spare, in part because the top plate's curve and the held samples' charge error cancel there (below).

The control's bench around the model ran 491 conversions, 56 test conversions and 4 special cases with no failure. Its one listed miss is a ready that arrives across the next sampling edge: the gated register clock then stores the stale decision as the next MSB. In the circuit a rising sample resets the comparator, so its ready cannot come that late, and the case stays in the bench as a printed miss (`doc/logic_bench.md`, Known miss).

The power splits into 12.1 uW from vdda, 33.7 uW from vddd and 4.9 uW from VREF. Earlier CI runs gave 66.7 and 55.6 uW, because the gate-level deck ran with time steps too coarse for the comparator's edges and counted extra comparator cycles (`doc/failures.md`, Extra comparator cycles in the gate-level control). The logic supply carries the control with its port cells and the comparator's loop clock stage, whose copy of the routed path switches its tree, register and port cell at every decision.

adc_dc reads VREF 20 ps before each rising comparator clock edge, where the comparator starts to resolve the top plates, against VREF at the sampling edge of the same conversion, over the 160 decisions of the sixteen inputs. The comparator's loop clock stage runs its replica finger driver and settling-margin pull-up from vrep, VREF through 2 kohm into 10.6 pF of its own in the VREF decap block, so the charge that they take in the last nanosecond before each clock edge comes from that capacitor and not from the VREF that the bottom plates hold; vref refills it over the following decisions. At the rising edges of ready, which adc_dc prints for the log only, VREF reads 0.048, 0.039 and 0.056 LSB low. The droop columns of `doc/crossings.md` and `doc/mismatch.md` were read at the rising edges of ready, on the design before the loop stage moved to vrep, and neither has been run since.

The test-pin weights of bits 0 to 5 came out within 0.046 LSB of the extracted finger capacitances, at a search resolution of 0.047 LSB, in 36 bisection runs (two steps of 0.09375 LSB each side of each estimate) and two runs at the window's edge, which put the thresholds of codes 32 and 992 inside the outer quarter of their windows. The known-answer runs on the estimate netlist, whose weights are exact, gave the same weights within 0.05 LSB with 36 runs as with 45 (`doc/weights.md`).

The model bench starts with a code-step run of its own (`boule/top_plate.py`): the sampling network with the extracted CDAC and the comparator in reset takes a sample at 0.78 V and then one at mid-scale, and the code is stepped through sixteen codes from 0 to 1023, which takes each top plate across the 0.27 to 1.23 V that a conversion reaches. That run gives the full scale where the converter works (1.913, 1.915 and 1.910 V, as the cdac bench), the sampling network's gain (0.985 to 0.987), and each top plate's charge curve about the held common mode. The sine's level and the ramp's span are planned on the full scale over the gain, and the held record's fitted amplitude must then lie within 0.1 dB of -0.5 dBFS. A three-term curve, C(v) = ctop (1 + vc1 (v - vcm) + vc2 (v - vcm)^2), misses the steps by 0.20, 0.09 and 0.17 LSB at tt, ss_cold and ff_hot, more than the 0.05 LSB that the bench allows, so the model takes each half's charge as a monotone table of 17 knots, and an inner knot left out is found from the others within 0.028 LSB. The sine and density runs carry the curve. The curve alone, on 4096 ideal samples of the same sine, gives 60.7, 57.0 and 61.1 dB with a largest harmonic of -68.7, -59.0 and -71.0 dBc, so at ss_cold it misses the plan's -65 dBc, and the 56.5 dB of the sndr row rests in part on the curve and the held samples' charge error cancelling (`doc/failures.md`, The model's top-plate curve from a block run).

The weight_dnl row runs the model's code-density test alone on the extracted weights, with no noise, no offset and a straight sampled transfer; it is the row that the planted unary-length fault breaks (0.99 LSB with the fault, in a one-off `signoff sim` on a patched copy), so the fault no longer reruns the model bench.

adc_dc runs the same code-step run of its own beside its conversions, and its model takes the curves, VREF and common mode from there, never from the searches that its agreement row judges. The curve fitted to those searches is printed beside it for the log only, and departs from the code-step run's by at most 0.08, 0.13 and 0.07 LSB of residue. The codes that still differ are threshold straddles, which adc_dc prints with the transistors' residue where the two searches part: at tt 202 against 203 (residue -0.008 LSB at the last decision) and 828 against 827 (-0.039 LSB at decision 8), and at ff_hot 202 against 203 (+0.036 LSB at the last decision) and 455 against 456 (-0.017 LSB at decision 7).

The converter offset reads 0 LSB at all three corners without mismatch, at the 0.5 LSB resolution of the endpoint fit. Over five fixed-seed mismatch samples of the whole converter at tt (`make mismatch` on the design of commit 8fee31e) it spans -5.0 to 4.5 LSB, with a standard deviation of 3.4 LSB, and the code error after endpoint fit stays at 0.63 to 0.91 LSB. The model agreement row holds for devices without mismatch: in these samples the model, which runs adc_dc's held top plates without the comparator's offset, differs from the transistor codes by 1 to 6 LSB. The table is in `doc/mismatch.md`.

The comparator's offset sigma is 4.61 mV over 30 fixed-seed samples at tt. The comparator bench instances the comparator and the switches ahead of the CDAC, and in a mismatch sample it loads each top plate with the sum of the extracted capacitors on it, while the nominal run at each corner keeps the whole array. Over the same 30 seeds the whole array gave 4.613 mV, the offsets moving by one to three steps of the search and one by 59 uV. The former instance order, in which the array's drivers drew their random numbers first, gave 5.79 mV over 30 other samples of the same design, so the plan's 5 mV budget is not shown to hold (`doc/failures.md`, Comparator deck with a lumped load).

Each step of the search waits for a copy of the routed control's path from ready to a dac line, with 10% of margin at the slow Liberty corner (`doc/flow.md`).

## Drawn CDAC

![Drawn CDAC core](doc/plots/boule_cdac_layout.png)

`layout/boule_cdac.py` draws both halves from the same geometry table as the estimate netlist, each a 38-row unit array with end dummies, its top-plate comb and spines, and a driver column at each end. One inverter cell is drawn once and placed for each of the 304 fingers. The core covers 3,666 um2 (105.65 x 34.70 um). `make cdac-table` writes the comparison of estimate and extraction in `doc/cdac_extraction.md`, of which the main lines are:

| Quantity (tt, nominal metal, one half) | Estimate | Extracted |
|---|---|---|
| Sum of weights | 166.49 fF | 166.58 fF |
| Unary unit weight | 5.208 fF | 5.211 fF |
| LSB unit weight | 0.1627 fF | 0.1628 fF |
| Unary weight over pair capacitance | 0.855 | 0.855 |
| End-dummy rows to the top plate | 6.04 fF | 6.06 fF |
| Comb, spines and wiring | 12.34 fF | 11.74 fF |
| Top plate of the array | 237.60 fF | 237.24 fF |
| Attenuation with 16.8 fF of switch and comparator | 0.6544 | 0.6557 |

The extraction added one thing that the estimate lacked: the dac bus lines carry up to 73 fF of wiring each. With buf_2 port cells that slowed the driver inputs enough for the VREF drivers to conduct from rail to rail at ff_hot, and the VREF droop read at the rising edges of ready reached 0.27 LSB. The dac ports are now buf_4 (`doc/failures.md`).

LVS proves each driver's gate and supplies, but cannot see a finger cut from its driver, since a finger carries no device in the schematic. The weights bench therefore refuses an extracted finger net that reaches no transistor.

## Sampling network

Each side's transmission gate ties its wells to the input while it tracks and returns them to the rails after the gate opens. The wells rejoin the input about 20 ns into tracking at ss_cold, once the gate has pulled the top plate near the new input, and the half-size dummies sit in wells of their own. While it holds, the switch adds at most 24.4 fF to each top plate (ss_cold, AC runs of the switch alone), within the 26 fF line of the top-plate budget. At the start of tracking no drain junction is forward biased by more than 11 mV, in a run of the switch pair with ammeters in its body leads.

The sampling rows are met at tt (SNDR) and ff_hot, but not at ss_cold or at any other corner at 1.62 V. The crossing runs show that the shortfall follows vdda: at ss and -20 C the same switch holds 76.6 dB with both supplies at 1.98 V, against 54.3 dB at 1.62 V. Near the ends of the input range one device of the gate runs out of overdrive, and the channel charge that the half-size dummies must cancel bends there. The three attempts and their figures are in `doc/failures.md`.

The switch's well junctions use the kit's parasitic diode models from its ngspice library, because the combined library's versions stop a transient. `design/gen_junctions.py` writes them under project names into `build/models/well_junctions.spice` (part of `make all`), and both configurations include that file.

## Crossings

`make crossings` runs each block's shortest bench outside CI at the corners of `sweeps/boule_crossings.toml` (sf and fs at both temperature ends, ss hot and ff cold at 1.62 V, ss cold at 1.98 V and with split supplies, and the res and cap corners against typical transistors), and runs the drawn CDAC extracted with Magic's low- and high-capacitance metal styles. `doc/crossings.md` holds the figures of its last run, made on the design of commit c961de1 (the circuit of this README, with the 20 ns step ceiling). The comparator and the CDAC meet their rows at every crossing, and so do the whole converter's rows in adc_dc at ss, -20 C with both supplies at 1.98 V and with either supply alone at 1.98 V (largest code error 1.02 LSB, longest conversion 96.2 ns). The full scale of the drawn core stays at 1.950 V or more with low-capacitance metal and 1.917 V or more with high-capacitance metal, and at 1.900 V or more at every crossing with nominal metal (fs_hot). The sampling rows miss at every crossing at 1.62 V, as above, and the model's SNDR falls to 53.9 to 55.3 dB at four of them (ss_cold_vddd_high, fs_cold, ff_cold, sf_cold). Those model runs had straight top plates; the crossings have not been run again since the model took the top plate's curve. The crossings take the estimated bridge delays of `rtl/cosim_delays.py`, since the kit has no Liberty file of the routed control at most of their conditions.

## Blocks

| Block | File | Contents |
|---|---|---|
| boule_sample_switch | `design/boule_sample_switch.spice` | Transmission gate of one side with wells that follow the input while tracking, half-size dummies in their own wells, clock inverters and well-join delay on vdda |
| boule_cdac | `design/boule_cdac.spice`, layout `build/layout/boule_cdac.gds` | Unit array of both halves, 38 rows a half, with one VREF inverter per finger. The netlist is the LVS schematic (drivers only, generated by `design/gen_cdac.py`), and the layout is drawn by `layout/boule_cdac.py` |
| boule_cdac_estimate | `design/boule_cdac_estimate.spice` | Stand-in for the drawn CDAC with the same ports: the drivers and the estimated finger and top-plate capacitances (generated), kept for known-answer runs |
| boule_comparator | `design/boule_comparator.spice` | StrongARM with nfet_01v8_lvt pair and tail precharge, SR latch, XOR ready behind two delay cells, and a loop clock stage that copies the routed control's path from ready to a finger, whose finger driver and margin pull-up run from vrep |
| boule_vref_decap | `design/boule_vref_decap.spice` | 53 pF of MIM and MOS decoupling with a damped section, and vrep, VREF through 2 kohm into 10.6 pF of its own for the loop clock stage |
| boule_sar_ctrl | `rtl/boule_sar_ctrl.sv` | Asynchronous SAR control, co-simulated through d_cosim, synthesized to sky130_fd_sc_hd, and routed by `flow/run.sh` (`doc/flow.md`) |
| boule_adc_model | `model/boule_adc_model.sv` | Real-number model of the converter around the control itself (`doc/datasheet.md`, Model) |
| boule_adc | `design/boule_adc.spice` | Top netlist, wiring only (generated by `design/gen_top.py`) |

Sizes are taken from the gm/ID and inverter-delay tables in `doc/sizing/`, which `make sizing` writes from ngspice sweeps of nfet_01v8, pfet_01v8 and nfet_01v8_lvt.

The control's dac and dacn port cells are buf_4, its other outputs buf_2, and its inputs buf_1, in the synthesized netlist. The co-simulated view's delays from ready to its ports are taken from the routed control (`flow/bridge_delays.py`), so its dac edges come no sooner than the routed ones. The co-simulated view keeps as transistors only the cells that drive or load the analog blocks: buf_1 on ready and comp, buf_4 on the dac lines and buf_2 on clkreq. The cells of the pins that only the bench drives or loads (sample, rst_n, test, force_code, data, eoc and decision) are left out, and their delays at each corner, from ngspice runs of the kit cells as the bench drives and loads them, sit on the bridges. The port cells are the kit's with their identical parallel fingers merged into one device with m (`rtl/boule_port_cells.spice`, written by `rtl/gen_port_cells.py`), which is exact where no mismatch is drawn; `make port-cells` runs each merged cell beside the kit's at three corners, and the delays, edges and supply charge agree to ten digits (`doc/failures.md`, Bench-only cells and merged fingers in the control's view). The flattened converter holds 630 MOSFETs against 876 before.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | Differential input, common mode 0.75 V |
| vref | supply | 1.5 V reference, returned on vssa |
| vdda, vssa | supply | Switch, comparator, substrate |
| vddd, vssd | supply | Control and its interface cells |
| sample | input | High tracks, the falling edge samples |
| rst_n | input | Asynchronous reset, active low |
| test | input | Skip the search and apply force_code |
| force_code[9:0] | input | Code applied after sampling in test mode |
| data[9:0] | output | Result, loaded at eoc and held until the next eoc |
| eoc | output | Rises when data is valid, falls when sample rises |
| decision | output | Raw comparator decision, valid at eoc in test mode |

## Running

The project needs the machine's ngspice 45 (with the ivlng co-simulation library), Icarus Verilog, Yosys, OpenROAD with its OpenSTA (`openroad`, `sta`) and the stock flow under `FLOW_HOME`, Magic, Netgen, KLayout, the sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`. Only a run of `signoff` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make setup             # the project's Python packages in build/venv
make all               # generated netlists, CDAC layout, compiled, synthesized and routed control, bridge delays
make test              # pytest, then signoff run on each configuration in signoff/ (the test command)
make convert           # the main job: one whole-converter conversion sequence at tt, printing its codes
make crossings         # crossing corners and metal styles, writes doc/crossings.md (outside CI)
make mismatch          # five mismatch samples of adc_dc at tt, writes doc/mismatch.md (outside CI)
make comparator-memory # the comparator's trip point after a large decision of each sign, at ff_hot and tt (outside CI)
make profile           # a conversion's time points by block, from the last adc_dc run at tt (outside CI)
make comparator-load   # the comparator's 30 mismatch samples with the held array and with the lumped load (outside CI)
make port-cells        # the merged port cells beside the kit's at tt, ss_cold and ff_hot (outside CI)
make weights-estimate  # the weight search on the estimate netlist, whose weights are known
make memory            # back-to-back test conversions against lone ones, after a weights run at tt
make cdac-table plots  # estimate against extraction, and the layout plot (needs PYTHON_EXE with klayout)
make datasheet-plots   # the datasheet's plots from the run folders of the last signoff run
```

On a clean machine `make setup all convert` builds everything and runs the main job, and `make test` runs the tests. `.ci/run` installs what CI needs, builds everything from source and runs `make test`.

## CPU time

CI must land on a two-core machine within its 120 minutes, on machines whose speed differs by about half again, so its budget is set against the landed tree on the same machine: at most 70% of that tree's user time, and at most 100 minutes pinned to two cores. Two runs of `.ci/run` on clean clones, each with an empty HOME, pinned to two cores of its own (`taskset -c 0,1` and `taskset -c 2,3`) and timed by `/usr/bin/time -v`, were started together on the eight-core development machine (27 December 2026). The landed tree ran beside this design for the whole of this design's run, and alone for its last 81 minutes.

| Run | Commit | Wall | User time | Sign-off run of boule | Planted faults | Result |
|---|---|---|---|---|---|---|
| Landed tree | 890ba06 | 229.3 min | 449.9 CPU min | 220.2 min | 2.3 min | green |
| This design | 117ce09 | 147.8 min | 288.3 CPU min | 139.9 min | 2.2 min | green |

The user time is 64% of the landed tree's, within the 70% (315 CPU minutes). The pinned run took 147.8 minutes, over the 100, because the machine ran slower on that day: the landed tree's own run took 449.9 CPU minutes and 229.3 minutes pinned there, against 237.2 CPU minutes and 122.4 minutes in its pinned run of 26 December on the same machine, 1.9 times as long for the same work. At the speed of 26 December this design's run corresponds to about 78 minutes pinned; that figure is scaled, not measured. The design's figures are in the Results, from the same run.

The table is printed by `sweeps/bench_times.py` from each run's folders. CPU is the user and system time of a command bench's child processes, which the bench prints; for the cdac deck and the landed tree's comparator deck, which print none, it is ngspice's own count of analysis time, an elapsed time that reads above the CPU time on a loaded machine.

| Bench | Corner | Runs | Landed tree: CPU (min) | This design: CPU (min) | What changed |
|---|---|---|---|---|---|
| adc_dc | tt, ss_cold, ff_hot | 17 conversions each, and from this design a code-step run | 29.2, 28.7, 28.0 | 21.7, 22.2, 23.1 | control's view without the bench-only cells, merged port-cell fingers, the loop clock stage's filtered supply |
| adc_ripple | tt at 1.68 V and 1.92 V | 18 conversions each | 31.3, 30.3 | 22.4, 22.3 | the same |
| adc_ripple | ss_cold at 1.68 V and 1.92 V | 18 conversions each | 29.6, 29.8 | 23.8, 23.9 | the same |
| adc_ripple | ff_hot at 1.68 V and 1.92 V | 18 conversions each | 22.7, 25.3 | 18.8, 16.8 | the same |
| weights | tt | 36 test conversions, up to one a core side by side, and in this design two at a window's edge | 26.9 | 21.1 | the same, and the edge runs |
| adc_power | tt | 3 conversions, gate-level control | 9.7 | 9.8 | the loop clock stage's filtered supply |
| model | tt, ss_cold, ff_hot | code-step run, sine and ramp records, comparator run | 12.2, 14.1, 13.7 | 10.5, 10.4, 10.8 | code-step run added, the records' code held by merged buf_4, the comparator run on the lumped load |
| comparator | tt | nominal and 30 samples | 91.7 (deck, analysis) | 13.1 | samples on the lumped top-plate load, offset search only |
| comparator | ss_cold, ff_hot | nominal | 2.8, 2.7 (deck, analysis) | 1.7, 2.8 | the LSB's code step added |
| cdac | tt, ss_cold, ff_hot | code steps (deck, analysis time) | 0.3, 0.4, 0.5 | 0.3, 0.4, 0.5 | none |
| weight_dnl | none | code-density test in Icarus | 1.9 | 2.1 | none |
| logic, flow | none | Icarus, openroad | 0.1 | 0.1 | none |

Of this design's 288.3 CPU minutes, the whole-converter conversions took 226 (adc_ripple 128, adc_dc 67, weights 21, adc_power 10), the model bench 32, the comparator 18, and the builds, pytest and planted faults about 12. A conversion of adc_dc at tt cost 74.2 CPU s in this run against 103.0 s in the landed tree's beside it, 28% less, with 631 MOSFETs in the flattened converter (the filter of the loop clock stage adds one MOS capacitor) against 876. After CI, `signoff sim signoff/boule.toml adc_dc --corner tt` ran in three of the clones side by side, one core each: 1387.6 CPU s for this design (78.8 s a conversion, besides 47.2 s for its code-step run), 1357.4 s for commit 9befbf6, the design before the loop clock stage's filter (77.4 s a conversion), and 1789.7 s for the landed tree (105.3 s a conversion). The filter costs about 2% a conversion, at 1% fewer iterations. This design's conversion is 25% cheaper than the landed tree's there; on 26 December the same comparison of commit bc7f5b6 gave 32.0 s against 54.7 s, 42% less, so the ratio between the trees moves with the state of the machine. The plan asks for at most 25 CPU s a conversion on the idle machine where the landed tree took 36 to 38 s, about two thirds of the landed tree's cost on the same machine; the 75% of 27 December is over that, and `signoff/pending` holds the figure open.

The next two steps add work, which is booked here before they start. In the CPU minutes of the run of 26 December, in which this design's work took 137.9 CPU minutes:

| Work | Estimate | CPU (min) |
|---|---|---|
| The drawn comparator's 30 mismatch samples on the lumped load, and its nominal runs at three corners | 30 x 17.4 s and 3 x 1.3 min | 12.5 |
| DRC, LVS and extraction of the drawn switch and comparator | as the drawn CDAC's configuration, about 1 minute each | 2 |
| Extracted switch and comparator under every whole-converter run and record (capacitors, no devices) | 10% of the conversions and records | 11.5 |
| The bootstrap's devices, about ten MOSFETs a switch | 20 of 630 MOSFETs, 3.6% of every conversion and record | 5 |
| Sum | | 31 |

That work adds about 22% to CI. On this run it would give about 353 CPU minutes, 78% of the landed tree's 449.9, over the 70%, and about 181 minutes pinned on this day's machine, about 95 at the speed of 26 December. Those steps must therefore save about 38 CPU minutes of this run elsewhere before they land. The hold-capacitance bench of the sampling work runs outside CI.
