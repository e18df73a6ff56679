# Boule datasheet

Boule is a 10-bit, 2 MS/s fully differential SAR ADC in SKY130 at 1.8 V for the column or channel readout of a sensor chip that sits beside busy logic. Each input is sampled on the top plate of a capacitor DAC through a transmission gate whose wells follow the input while it tracks. A StrongARM comparator resolves the top plates in an asynchronous loop that its own ready signal clocks, and inverter drivers switch the bottom plates between vssa and a 1.5 V VREF. Each DAC unit is a pair of collinear metal fingers driven in opposite phase, so its weight is the difference of the finger lengths and the end fringe cancels. Five binary bits are set by length difference and five unary bits by 31 equal units, with a dummy unit at each end of the array.

![Drawn CDAC core](plots/boule_cdac_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | Differential input, common mode 0.75 V |
| vref | supply | 1.5 V reference, returned on vssa |
| vdda, vssa | supply | Sample switches, comparator, substrate |
| vddd, vssd | supply | SAR control and its port cells |
| sample | input | High tracks, the falling edge samples and starts a conversion |
| rst_n | input | Asynchronous reset, active low |
| test | input | Skip the search and apply force_code |
| force_code[9:0] | input | Code applied after sampling in test mode |
| data[9:0] | output | Result, loaded at eoc and held until the next eoc |
| eoc | output | Rises when data is valid, falls when sample rises |
| decision | output | Raw comparator decision, valid at eoc in test mode |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd, including ripple | 1.62 | 1.8 | 1.98 | V |
| VREF, through the package (5 ohm, 2 nH, 1 pF) | | 1.5 | | V |
| Temperature | -20 | 27 | 85 | C |
| Input common mode | | 0.75 | | V |
| Sample rate | | 2 | | MS/s |
| Tracking time (sample high) | 200 | | | ns |
| Input source, each side | | 500 ohm, 0.5 pF | | |

The supplies may differ from each other within their range. Every figure below was simulated with the source impedances of this table on the inputs, on VREF and on the logic pins (50 ohm, 100 ps edges).

## Timing

```
sample   ‾‾‾‾‾‾‾‾‾\_____________________________________________/‾‾‾‾‾‾‾‾
                  | sampling edge
dac      ==512====X=512=X=768=X=640=X ... X=code=====================X=512==
comparator clock  _____/‾\____/‾\____/‾\__ ... __/‾\___________________
ready    ___________/‾\____/‾\____/‾\__ ... ___/‾\___________________
eoc      _____________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
data     ==previous code==============================X==new code=========
                  |<------------ conversion time ---->|
```

While sample is high the P half of the DAC holds code 512 and the N half its complement, and the top plates track the inputs. The falling edge of sample opens the switches and starts the search. The comparator clock rises a loop delay after ready is low, the comparator resolves, and ready rises once the SR latch holds the decision. Ready clocks the control's register, which stores the decision and sets the next trial bit, and the comparator clock falls on ready so the comparator resets while the DAC settles. The loop delay is a replica of the control's path from ready to a finger driver, on the logic supply, so it tracks the control when the supplies differ or ripple. Its replica finger driver and settling margin run from VREF through an on-chip filter (2 kohm into 10.6 pF), so that the charge they take just before each comparator clock edge stays off the VREF that the bottom plates hold. After the tenth decision data loads and eoc rises. A rising sample ends a conversion that is still running, and the first conversion after reset must be discarded.

In test mode the control applies force_code after the sampling edge, takes one decision and presents it on decision with eoc. A tester finds each bit weight by a short search of the input through this pin.

## Results

Each figure names its view. All come from `signoff run signoff/boule.toml` in the final run of `.ci/run` on a clean clone (commit 117ce09, 27 December 2026, pinned to two cores), except where a row says otherwise. "transistors, extracted CDAC" means the switch, comparator and VREF decap as schematics with junction areas, the CDAC core as its Magic extraction (capacitance only, nominal metal) and the control co-simulated in Icarus through the kit cells of the ports that reach the analog blocks, with the delays of the routed control and of the cells of the bench-only pins. The comparator's loop clock stage in every transistor bench, and the control in the power bench, are the kit's standard cells simulated from their schematic netlists, without the cells' layout parasitics or any routing; the conversion times and the power hold for that view. "model" means the real-number model in Icarus with the extracted weights, each top plate's charge curve and the other block runs of the same corner. The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 85 C, low resistance and capacitance).

| Quantity | Bench | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| Code error of sixteen DC inputs after endpoint fit | adc_dc | at most 2 LSB | 0.55 LSB | 0.53 LSB | 0.50 LSB | transistors, extracted CDAC |
| Conversion time from the sampling edge | adc_dc | at most 300 ns | 73.9 ns | 105.2 ns | 54.7 ns | transistors, extracted CDAC |
| VREF droop just before the comparator clock edges, against the sampling edge | adc_dc | at most 0.25 LSB | 0.094 LSB | 0.071 LSB | 0.067 LSB | transistors, extracted CDAC |
| Model against transistor codes, sixteen DC inputs | adc_dc | at most 1 LSB | 1 LSB | 0 LSB | 1 LSB | model and transistors |
| Mid-scale code under 50 mV, 1.37 MHz ripple at 1.68 V and 1.92 V | adc_ripple | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | transistors, extracted CDAC |
| Differential full scale | cdac | at least 1.8 V | 1.913 V | 1.915 V | 1.910 V | transistors, extracted CDAC |
| Sampled capacitance per side | cdac | at least 200 fF | 241.7 fF | 242.2 fF | 241.4 fF | transistors, extracted CDAC |
| Test-pin weights against the extracted weights | weights | at most 0.25 LSB | 0.046 LSB | | | transistors, extracted CDAC |
| Power with VREF at 2 MS/s | adc_power | at most 100 uW | 50.7 uW | | | transistors, control and loop clock stage as kit-cell schematics without layout or routing parasitics |
| SNDR, -0.5 dBFS at 31/64 of fs | model | at least 56 dB (stretch 59 dB) | 61.3 dB | 56.5 dB | 60.2 dB | model |
| ENOB | model | | 9.88 | 9.09 | 9.71 | model |
| Largest DNL | model | at most 0.5 LSB | 0.10 LSB | 0.10 LSB | 0.13 LSB | model |
| Missing codes | model | none | 0 | 0 | 0 | model |
| Largest INL | model | | 0.36 LSB | 0.37 LSB | 0.14 LSB | model |
| Largest DNL of the code-density test on the extracted weights, straight sampled transfer | weight_dnl | at most 0.5 LSB (project row) | 0.023 LSB | | | model |
| Sampling network SNDR, held samples | model | at least 62 dB (project row) | 65.0 dB | 54.4 dB, missed | 69.1 dB | transistors, extracted CDAC |
| Sampling network static transfer after endpoint fit | model | at most 0.5 LSB (project row) | 0.57 LSB, missed | 1.23 LSB, missed | 0.26 LSB | transistors, extracted CDAC |
| Comparator input noise (.noise estimate) | comparator | at most 300 uV (project row) | 201 uV | 160 uV | 246 uV | transistors |
| Comparator decision on a 0.05 LSB residue, one ready | comparator | right (project row) | right | right | right | transistors |
| Top plate's curve alone, largest harmonic of 4096 ideal samples | model | at most -65 dBc (plan) | -68.7 dBc | -59.0 dBc, missed | -71.0 dBc | model, curve from transistors |
| Comparator offset sigma, 30 fixed-seed samples | comparator | reported | 4.61 mV | | | transistors |
| Outputs unknown after reset | logic | none | 0 | | | Icarus |
| Failures of the control's bench around the model | logic | none | 0, one listed miss | | | Icarus, model |
| Routing, antenna, slew and capacitance violations | flow | none | 0 | | | routed control, five Liberty files |
| Worst setup slack, 5% derate | flow | at least 0 ns | 0.062 ns | | | routed control, five Liberty files |
| Worst hold slack, 5% derate | flow | at least 0 ns | 0.298 ns | | | routed control, five Liberty files |

The control's bench around the model ran 491 conversions, 56 test conversions and 4 special cases with no failure. Its one listed miss is a ready that arrives across the next sampling edge: the gated register clock then stores the stale decision as the next MSB. In the circuit a rising sample resets the comparator, so its ready cannot come that late, and the case stays in the bench as a printed miss (`doc/logic_bench.md`, Known miss).

The flow rows come from the routed control timed in openroad with one Liberty file at a time (ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, tt_025C_1v80, ff_100C_1v95) and the routed parasitics; they hold no corner of their own, so they stand in the tt column. At ss_n40C_1v60 the routed control reaches its slowest dac port 3.39 ns after ready rises, against the 3.77 ns that the comparator's loop clock stage waits (`doc/flow.md`).

![Model spectrum at each corner](plots/model_spectrum.png)

![DNL and INL of the model](plots/model_dnl_inl.png)

![Sampled transfer](plots/sampled_transfer.png)

![One conversion at tt](plots/conversion_tt.png)

The plots are drawn by `doc/plots/datasheet_plots.py` (`make datasheet-plots`) from the run folders of the same CI run.

## Power

At tt, 27 C and 2 MS/s, with the control and the comparator's loop clock stage as kit cells simulated from their schematic netlists, without layout or routing parasitics, the converter takes 50.7 uW: 12.1 uW from vdda, 33.7 uW from vddd and 4.9 uW from VREF (adc_power, transistors with the synthesized gate-level control, averaged over two sampling periods after a discarded conversion). Earlier CI runs gave 66.7 and 55.6 uW, because the gate-level deck ran with time steps too coarse for the comparator's edges and counted extra comparator cycles (`doc/failures.md`, Extra comparator cycles in the gate-level control). The vdda share is the sample switches' clock and well drivers, the comparator and its clock driver. The vddd share is the control with its port cells and the comparator's loop clock stage, which switches its copy of the control's clock tree, register and port cell at every decision. VREF charges the bottom plates that switch.

## Offset

The converter offset, untrimmed and without mismatch, is 0 LSB at tt, ss_cold and ff_hot at the 0.5 LSB resolution of the endpoint fit (adc_dc, final CI run). Over five fixed-seed mismatch samples of the whole converter at tt it spans -5.0 to 4.5 LSB, with a standard deviation of 3.4 LSB, and the code error after endpoint fit stays at 0.63 to 0.91 LSB (`make mismatch` on the design of commit 8fee31e, transistors with the extracted CDAC, `doc/mismatch.md`). The model agreement row holds for devices without mismatch: in these samples the model, which runs adc_dc's held top plates without the comparator's offset, differs from the transistor codes by 1 to 6 LSB. The comparator alone, tracking through the sample switches, has an offset sigma of 4.61 mV over 30 fixed-seed samples at tt (comparator bench, final CI run), and 5.79 mV over 30 other samples of the same design drawn in the bench's former instance order, against the plan's 5 mV budget (`doc/failures.md`, Comparator offset). The offset is removed by the endpoint fit, but it takes range from the input.

## Stability and start-up

No block contains a feedback amplifier, a bias network or a self-biased circuit. The comparator is a clocked latch, the drivers and the control are static logic, and VREF is taken from the package through on-chip decoupling. No stability or start-up row therefore applies. The ringing of VREF behind its bond wire is covered by the droop row.

## Model

`model/boule_adc_model.sv` is a real-number model of the converter that instances the SAR control itself. At the sampling edge each top plate takes its held voltage plus a kT/C draw from a fixed seed, and from then on it keeps its charge, so its voltage is that charge plus VREF times the weights of the bottom plates at VREF, over its whole top-plate capacitance. The top plate's charge follows a curve about the held common mode, for the junctions and the dummies' channels on the plate: either C(v) = ctop (1 + vc1 (v - common) + vc2 (v - common)^2), or a table of charge against voltage whose knots are joined by a monotone cubic and carried on along the end secants. The model finds the voltage that holds the charge by Newton's method, which for a table is kept inside its segment by bisection, so any rising table converges. A table that is short, garbled or not rising stops the run. The comparator decides on the difference of the top plates plus its offset and a Gaussian draw of its noise. The noise is the comparator's .noise estimate at the evaluation operating point, because ngspice has no periodic noise analysis and its devices are silent in a transient.

At each corner the model bench takes the weights of both halves from the extracted finger capacitances, each top plate's curve, VREF and common mode from the code-step run, the comparator's offset and noise from a run of the comparator deck at that corner with the sum of the extracted capacitors on each top plate in place of the held array, and the held samples of the sampling network from two transistor records. The code-step run holds a mid-scale sample and steps the code through sixteen codes from 0 to 1023, which takes each top plate across the 0.27 to 1.23 V that a conversion reaches, with the comparator in reset. Each half takes three terms where they meet every step within 0.05 LSB, and otherwise the table of its seventeen points. The same run gives the full scale and the sampling network's gain, on which the records' levels are planned. The near-Nyquist record gives SNDR. The slow ramp gives the static transfer, through which the model converts a ramp of 128 hits per code for DNL and INL. In adc_dc the model converts the held top plates of the sixteen transistor conversions, noiseless as the transient is, and its codes are compared with the transistors'. There the curves, VREF and common mode come from the same code-step run of its own, never from the searches that the row judges (`doc/failures.md`, The model's top-plate curve from a block run).
