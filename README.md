# Boule

Boule is a 10-bit, 2 MS/s fully differential SAR ADC in SKY130 at 1.8 V, meant for the column or channel readout of a sensor chip that sits beside busy logic. It samples on the top plates of two capacitor DACs through CMOS transmission gates, searches with a StrongARM comparator in an asynchronous loop that the comparator's ready signal clocks, and switches the bottom plates between ground and a 1.5 V VREF. Each DAC unit is a pair of collinear metal fingers driven in opposite phase, so its weight is the difference of the finger lengths and the end fringe cancels.

```
 vinp -[sample switch P]--+-- topp --+                       +-- data[9:0], eoc, decision
 vinn -[sample switch N]--+-- topn --+                       |
                          |          +--[comparator]--ready, comp--+
  sample -----------------+          |   ^ clkreq                  |
                       [CDAC P | drivers | CDAC N]                 |
                           ^ dac[9:0], dacn[9:0]                   |
                           +---------[SAR control]-----------------+
  vref - bond wire -[VREF decap]- driver rail       (vdda/vssa analog, vddd/vssd logic)
```

## Results

Every figure below comes from the schematic with wire-load estimates (no block is drawn yet) and names the run that made it. "tt" is the typical corner (tt, 1.8 V, 27 C), "ss_cold" is ss, 1.62 V, -20 C with high resistance and capacitance, and "ff_hot" is ff, 1.98 V, 85 C with low resistance and capacitance.

All figures in this table come from the `signoff run signoff/boule.toml` of one CI run on a clean clone (bench named in the second column). They are simulated on the schematic, with the estimate netlist as the CDAC's wire load, and the control co-simulated in Icarus except in the power bench.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Code error of sixteen DC inputs after endpoint fit | adc_dc | at most 2 LSB | 0.72 LSB | 0.91 LSB | 0.72 LSB |
| Conversion time from the sampling edge | adc_dc | at most 300 ns (stretch 200 ns) | 49.3 ns | 75.7 ns | 36.8 ns |
| VREF droop at the decisions | adc_dc | at most 0.25 LSB | 0.094 LSB | 0.030 LSB | 0.082 LSB |
| Converter offset, untrimmed | adc_dc | reported | 0.0 LSB | 0.0 LSB | 0.0 LSB |
| Mid-scale code under 50 mV, 1.37 MHz supply ripple, at 1.68 V and 1.92 V | adc_ripple | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB |
| Differential full scale | cdac | at least 1.8 V | 1.967 V | 1.967 V | 1.966 V |
| Sampled capacitance per side | cdac | at least 200 fF | 259.2 fF | 258.4 fF | 260.4 fF |
| Test-pin weights against the estimate's weights | weights | at most 0.25 LSB | 0.038 LSB | | |
| Power with VREF at 2 MS/s, control as kit cells | adc_power | at most 100 uW | 42.5 uW | | |
| Comparator offset sigma with the sample switches, 30 fixed-seed samples | comparator | reported | 6.40 mV | | |
| Comparator decision on a 0.05 LSB residue, one ready | comparator | right | right | right | right |
| Comparator input noise (.noise estimate) | comparator | at most 300 uV (plan) | 213 uV | 170 uV | 261 uV |
| Outputs unknown after reset (Icarus) | logic | 0 | 0 | | |

The rows on DNL, missing codes, SNDR and model agreement need the real-number model, and the flow rows need the control's OpenROAD flow. Neither is built yet, so those rows are open. No block is drawn yet, so none of the figures above is from an extracted layout.

The power splits into 12.3 uW from vdda, 24.3 uW from vddd and 5.9 uW from VREF.

The comparator's tail has been precharged during reset since that CI run (see below), so the table above still shows the comparator with a floating tail. The benches were run again after the change, each with `signoff sim -j 1 signoff/boule.toml BENCH --corner CORNER` on the schematic (the weights bench with the default `-j` and `WEIGHTS_JOBS=2`):

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Code error of sixteen DC inputs after endpoint fit | adc_dc | at most 2 LSB | 0.49 LSB | 0.81 LSB | 0.62 LSB |
| Conversion time from the sampling edge | adc_dc | at most 300 ns (stretch 200 ns) | 50.2 ns | 77.2 ns | 39.5 ns |
| VREF droop at the decisions | adc_dc | at most 0.25 LSB | 0.081 LSB | 0.027 LSB | 0.071 LSB |
| Converter offset, untrimmed | adc_dc | reported | 0.0 LSB | 0.0 LSB | 0.0 LSB |
| Mid-scale code under supply ripple, at 1.68 V and 1.92 V | adc_ripple | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB |
| Differential full scale | cdac | at least 1.8 V | 1.971 V | 1.971 V | 1.971 V |
| Sampled capacitance per side | cdac | at least 200 fF | 259.4 fF | 258.4 fF | 260.5 fF |
| Test-pin weights against the estimate's weights | weights | at most 0.25 LSB | 0.060 LSB | | |
| Power with VREF at 2 MS/s, control as kit cells | adc_power | at most 100 uW | 46.1 uW | | |
| Comparator offset sigma, 30 fixed-seed samples | comparator | reported | 6.39 mV | | |
| Comparator decision on a 0.05 LSB residue, one ready | comparator | right | right | right | right |
| Comparator input noise (.noise estimate) | comparator | at most 300 uV (plan) | 201 uV | 160 uV | 261 uV |

The precharge took the code error at tt from 0.72 to 0.49 LSB and made each conversion about 0.9 ns longer, because the tail must fall from vdda before the pair conducts. It raised the power by 3.6 uW: 2.1 uW from vdda, which charges the tail at every decision, and 1.2 uW from VREF, which was not looked into. The test-pin weights of bits 0 to 5 came out at 1.047, 2.003, 4.005, 8.010, 16.060 and 32.038 LSB against 1, 2, 4, 8, 16 and 32 from the estimate, with a search resolution of 0.047 LSB.

Test conversions can now run back to back. Before the tail precharge, a test conversion after another one decided up to 0.665 LSB away from the same code converted straight after reset, because the comparator's floating tail was still creeping up from the last decision and the input pair's gate charge moved the residue when the forced code swung the top plates. VREF and tracking were ruled out. `make memory` shows it, and with the precharge the largest shift is 0.0003 LSB. The weight search still runs one test conversion a run, so its thresholds do not depend on how many runs go side by side. The runs are in `doc/failures.md` (Memory between test conversions).

The sign-off status of every row, met or not, is printed by `signoff run signoff/boule.toml`. The rows that are not met yet, and the parts that are not built yet, are listed with their reasons in `signoff/pending`.

### Sample switch with switched wells

The sample switch now ties its wells to the input while it tracks, so the table above (from the CI run of the first switch) is out of date for the rows that the switch touches. The figures below come from `signoff sim signoff/boule.toml BENCH --corner C` on the schematic with the new switch, one bench and corner at a time.

| Figure | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Sampling SNDR, held samples, -0.5 dBFS at 31/64 of 2 MS/s, 64 samples | model | at least 62 dB | 64.7 dB | 54.3 dB (unmet) | 69.0 dB |
| Sampling static transfer after endpoint fit | model | at most 0.5 LSB | 0.59 LSB (unmet) | 1.20 LSB (unmet) | 0.26 LSB |
| Differential full scale | cdac | at least 1.8 V | 1.905 V | 1.907 V | 1.902 V |
| Sampled capacitance per side | cdac | at least 200 fF | 288.1 fF | 288.6 fF | 278.6 fF |
| Code error of sixteen DC inputs after endpoint fit | adc_dc | at most 2 LSB | 0.91 LSB | 1.06 LSB | not run |
| Conversion time from the sampling edge | adc_dc | at most 300 ns | 48.4 ns | 74.6 ns | not run |

The sampled capacitance now includes the switched wells, which the input charges during tracking. While it holds, the switch adds at most 23.2 fF (tt), 24.4 fF (ss_cold) and 22.7 fF (ff_hot) to each top plate over 0.2 to 1.3 V, from AC runs of the switch alone, against the 26 fF line of the plan. At the start of tracking no drain junction is forward biased by more than 11 mV. The body currents of the switch are then displacement currents, with peaks of 26 uA (nfet) and 117 uA (pfet) at ss_cold and 47 uA and 139 uA at ff_hot, in runs of the switch pair with an ideal 262 fF load and ammeters in the body leads. Why the sampling rows miss at ss_cold is written up in `doc/failures.md`. The model bench writes its held samples to `sampling_records.csv` in its run folder for the real-number model.

## Blocks

| Block | File | Contents |
|---|---|---|
| boule_sample_switch | `design/boule_sample_switch.spice` | Transmission gate of one side with wells that follow the input while tracking, half-size dummies in their own wells, clock inverters and well-join delay on vdda |
| boule_cdac | `design/boule_cdac.spice`, layout `build/layout/boule_cdac.gds` | Unit array of both halves, 38 rows a half, with one VREF inverter per finger. The netlist is the LVS schematic (drivers only, generated by `design/gen_cdac.py`), and the layout is drawn by `layout/boule_cdac.py` |
| boule_cdac_estimate | `design/boule_cdac_estimate.spice` | Stand-in for the drawn CDAC with the same ports: the drivers and the estimated finger and top-plate capacitances (generated), kept for known-answer runs |
| boule_comparator | `design/boule_comparator.spice` | StrongARM with nfet_01v8_lvt pair and tail precharge, SR latch, XOR ready, replica loop clock stage |
| boule_vref_decap | `design/boule_vref_decap.spice` | 53 pF of MIM and MOS decoupling with a damped section |
| boule_sar_ctrl | `rtl/boule_sar_ctrl.sv` | Asynchronous SAR control, co-simulated through d_cosim or synthesized to sky130_fd_sc_hd |
| boule_adc | `design/boule_adc.spice` | Top netlist, wiring only (generated by `design/gen_top.py`) |

Sizes are taken from the gm/ID and inverter-delay tables in `doc/sizing/`, which `make sizing` writes from ngspice sweeps of nfet_01v8, pfet_01v8 and nfet_01v8_lvt.

The switch's well junctions use the kit's parasitic diode models from its ngspice library, because the combined library's own versions stop a transient. `design/gen_junctions.py` writes them under our own names into `build/models/well_junctions.spice` (part of `make all`), and `signoff/boule.toml` includes that file in every simulation.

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

The project needs the machine's ngspice 45 (with the ivlng co-simulation library), Icarus Verilog, Yosys, the sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`. Only a run of `signoff` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make all        # generated netlists, compiled control, synthesized control, bridge delays
make test       # pytest, then signoff run on each configuration in signoff/ (the test command)
make convert    # the main job: one whole-converter conversion sequence at tt, printing its codes
make memory     # back-to-back test conversions against lone ones, after a weights run at tt
```

`.ci/run` installs what CI needs, builds everything from source and runs `make test`.

## CPU time

A whole-converter conversion costs its time in the 50 ns of the search, not in tracking. In the adc_dc run at tt before the changes below (floating comparator tail, 1 ns ceiling, Sparse 1.3 solver), ngspice took 319 s of analysis for 17 conversions (18.8 s each) on the development machine, against 514 s (30 s each) in the last CI run, where eight cores were shared by every bench. It took 29,543 accepted and 7,952 rejected time points and 165,360 Newton iterations, and 69% of the analysis time went into device evaluation and 20% into the matrix. Of the accepted points, 65% fell in the conversions, 17% in tracking and 18% between eoc and the next sample, where the 1 ns ceiling held the step.

To see which block sets the steps inside a conversion, a two-conversion deck at tt was run with every node saved, and at each time point of a conversion the node that moved most was counted by block:

| Block | Share of the time points in a conversion |
|---|---|
| Loop clock stage (kit gate, register, mux and port cell, replica finger, settling margin, clock gate) | 50% |
| StrongARM latch, SR latch and ready detector | 25% |
| Control's interface cells and bridges | 11% |
| DAC lines and fingers | 8% |

The clock stage is a chain of about twelve edges in series for every bit, each of which the simulator must resolve in turn. It is the loop's timing reference and must stay transistors, so it was not touched. What was cut applies to every whole-converter deck:

- The KLU solver (`.options klu`) halves the factor and solve time.
- The step ceiling is 5 ns instead of 1 ns, which removes a fifth of the accepted points, almost all of them in tracking and after eoc.

Together they cut the adc_dc run at tt, still with the floating tail, to 147,992 iterations and 266 s of analysis (15.7 s a conversion), and gave the same sixteen codes, the same code error (0.7218 LSB), a conversion time 0.011 ns longer and a VREF droop 0.00004 LSB higher. Gear integration (75% slower), device bypass (75% slower) and a higher Newton iteration limit (no change, so the rejected steps come from the truncation error) were tried on a four-conversion deck and dropped. With the tail precharge the same run took 147,782 iterations and 228 s (13.4 s a conversion). The machine was shared with other jobs, so analysis times vary by up to 40% between identical runs, and the iteration counts are the firmer comparison.

The weight search used 135 of the 213 CPU minutes of the last CI run, 116 of them in 36 runs at reltol 1e-5. It now takes its estimate of each threshold from the top-plate residue at the comparator's clock edge, in two runs at default tolerances, and then bisects a window of 0.1875 LSB each side through the test pin in three runs at reltol 1e-4, vntol 1e-6 and chgtol 1e-15. That is 45 runs instead of 99, at a resolution of 0.047 LSB instead of 0.0625 LSB. On the estimate netlist, the known answer, the same search at the old reltol 1e-5, vntol 1e-7 and chgtol 1e-16 made the same decision in every one of the 27 bisection runs, so it gave exactly the same weights (largest error 0.060 LSB against the estimate), in 1,373 s of analysis against 444 s. Each run holds one test conversion, so the figures do not depend on how many runs go side by side. `WEIGHTS_JOBS` sets that number (default 9, for the eight cores of CI).

The table gives each bench's cost from `signoff sim -j 1 signoff/boule.toml BENCH --corner CORNER` on the development machine (eight cores, shared), after the tail precharge and the solver and ceiling changes. The weights run kept the default `-j`. CPU is the user and system time of the whole command, and wall is its elapsed time.

| Bench | Corner | What runs | CPU (min) | Wall (min) |
|---|---|---|---|---|
| adc_dc | tt | 17 conversions | 3.8 | 3.8 |
| adc_dc | ss_cold | 17 conversions | 4.6 | 4.7 |
| adc_dc | ff_hot | 17 conversions | 2.8 | 2.8 |
| adc_ripple | tt | 18 conversions at each of 1.68 V and 1.92 V | 7.0 | 7.1 |
| adc_ripple | ss_cold | 18 conversions at each of 1.68 V and 1.92 V | 7.4 | 7.5 |
| adc_ripple | ff_hot | 18 conversions at each of 1.68 V and 1.92 V | 5.9 | 5.9 |
| weights | tt | 45 runs of one test conversion, two side by side (`WEIGHTS_JOBS=2`) | 8.3 | 4.5 |
| adc_power | tt | 3 conversions, gate-level control | 2.1 | 2.2 |
| cdac | tt, ss_cold, ff_hot | code steps | 0.1 each | 0.1 each |
| comparator | tt | nominal and 30 samples | 11.5 | 11.6 |
| comparator | ss_cold, ff_hot | nominal (`--samples 0`) | 0.4 each | 0.4 each |
| logic | none | reset test in Icarus | under 0.1 | under 0.1 |

These add up to 55 CPU minutes for what CI runs of `signoff/boule.toml`, besides the planted fault's three cdac runs. The last CI run spent 213 CPU minutes on the same benches before the changes, and its adc_dc run at tt took 1.6 times the analysis time of the same run on this machine, so these figures will read higher in CI. `make memory` is not part of CI and took 3.4 CPU minutes.
The whole of `.ci/run` took 1,422 s (24 minutes) on eight cores, of which the `signoff run` took 22 minutes, most of it the adc_dc and adc_ripple runs at three corners, the weight search at tt and the 30 comparator samples. On two cores it should take about three times as long, inside the 120-minute limit of CI but past the 30-minute aim.

The model bench runs its near-Nyquist record and its ramp as two ngspice runs side by side. They took 166 CPU s at tt, 188 CPU s at ss_cold and 193 CPU s at ff_hot of ngspice analysis (`signoff sim`, sine and ramp added), at reltol 1e-4.
