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

The power splits into 12.3 uW from vdda, 24.3 uW from vddd and 5.9 uW from VREF. The test-pin weights of bits 0 to 5 came out at 1.038, 2.015, 4.030, 7.999, 15.999 and 31.998 LSB against 1, 2, 4, 8, 16 and 32 from the estimate, with a search resolution of 0.06 LSB. Each test conversion of the weight search runs in its own ngspice run, straight after reset. An earlier version of the bench ran four test conversions in sequence at a 150 ns period and found 0.145 LSB, which suggests that a test conversion still remembers the one before it at that period. This is not explained yet.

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
| boule_comparator | `design/boule_comparator.spice` | StrongARM with nfet_01v8_lvt pair, SR latch, XOR ready, replica loop clock stage |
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
```

`.ci/run` installs what CI needs, builds everything from source and runs `make test`.

## CPU time

One whole-converter conversion at tt costs about 30 CPU s of ngspice analysis (514 s for the 17 conversions of the tt run of adc_dc in CI, as ngspice counts it), against the plan's budget of 20 CPU s. Each conversion simulates 304 CDAC driver transistors, the comparator with its clock stage, and 48 kit interface cells as transistors; how the time splits among them has not been measured. The gate-level control of the power bench is about ten times slower again, so that bench converts only three times.

The whole of `.ci/run` took 1,422 s (24 minutes) on eight cores, of which the `signoff run` took 22 minutes, most of it the adc_dc and adc_ripple runs at three corners, the weight search at tt and the 30 comparator samples. On two cores it should take about three times as long, inside the 120-minute limit of CI but past the 30-minute aim.

The model bench runs its near-Nyquist record and its ramp as two ngspice runs side by side. They took 166 CPU s at tt, 188 CPU s at ss_cold and 193 CPU s at ff_hot of ngspice analysis (`signoff sim`, sine and ramp added), at reltol 1e-4.
