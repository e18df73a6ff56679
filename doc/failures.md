# Design failures

Each entry is a failure met while designing, with its cause and the fix taken, or the reason it is still open.

## Sample switch on-resistance at ss_cold

The first transmission gate, with its wells on the rails, reached 128 kohm near a 0.9 V input at ss_cold. At ss, -20 C and 1.62 V the two thresholds with body effect add up to more than the supply, so both devices were barely on at mid-range. The switch now ties its wells to the input while it tracks. With the nfet at 4 um and the pfet at 12 um, the on-resistance at ss_cold is 267 ohm at 0.25 V, 4.6 kohm at 0.85 to 0.95 V and 687 ohm at 1.25 V (AC runs of the switch alone, tracking, with the header of the model bench at ss_cold). Tracking stays at 200 ns, the most that a 300 ns conversion window allows at 2 MS/s.

## Top plate to substrate above budget

The comb and spines give 11.3 fF to substrate against the 6 fF line of the top-plate table. The finger space had to widen to 0.21 um for the via2 pads, and the met3 spines have open edges. The end-dummy rows now see the top plate on one side only (6 fF instead of 12 fF), which offsets it, so the total stays near 255 fF and the estimated attenuation is 0.653 at ss_cold.

## Negative finger shorter than planned

The negative finger is 5.3% of the row instead of about 7%. The pad and spine ends add the same length to every pair, so the length difference was raised to hold the unary weight ratio at 0.855.

## Slow cdac bench

The first cut of the cdac bench took 70 s because `.tran 20p` capped every step at 20 ps. A 0.1 ns step with a shorter timeline brought it to about 10 s of analysis.

## Measure on a differential node

A `.meas` on `v(topp,topn)` failed when only single nodes were saved. Each top plate is measured on its own and combined in a `.meas param`.

## Comparator noise and input capacitance

A StrongARM pair of W 4 um with only its node capacitance gave 525 uV of input noise against 300 uV. A wider pair (W 8 to 16 um) cut the noise but loaded each top plate with 7 to 15 fF in reset, far over the 4 fF line of the top-plate table. We kept the pair small (W 4.5 um, L 0.5 um) and added MOS integration capacitors on its drains, which brought the .noise estimate to 213 uV at tt and 261 uV at ff_hot. The input still adds 4.9 fF in reset.

## Comparator memory at ff_hot

At ff_hot the decisions alternated between 0 and 1 at a -100 uV input, because the narrow precharge devices on the pair's drains left the last decision's imbalance behind. The precharge devices were widened from 0.42 to 1.5 um and the output ones from 0.84 to 1 um. Decisions are now steady at 30 uV.

That check was a one-off and predates the larger latch (W 2/1 um at L 0.3 um), which tripled the gate load on outn and outp. `make comparator-memory` now runs `benches/comparator_memory.sp` through `sweeps/boule_memory.toml` (outside CI). The comparator runs its own loop with clkreq held high, and both top plates hold the same input through the sample switches and the CDAC. Before the first decision the MSB fingers of one half rise to VREF, so that decision sees about 0.48 V of one sign, and they fall back 50 ps after its clock has fallen. The trip point of the second decision is found by bisection, as the top-plate residue 20 ps before its clock edge, once after a decision of each sign. The memory is the difference of the two trip points. With the design of commit 97ab20d (schematic):

| Corner | Trip after a 1 | Trip after a 0 | Memory | Residue drift, last 300 ps | Resolution |
|---|---|---|---|---|---|
| tt | 0.1 uV | -0.9 uV | 1.0 uV | 0.0 uV | 1 uV |
| ff_hot | 0.7 uV | 3.4 uV | -2.8 uV | 0.5 uV | 1 uV |

The memory is at the resolution of the search, far below 0.1 LSB (190 uV), so the larger latch did not bring it back.

The first cuts of the deck gave misleading figures, and the deck now avoids both traps:
- With VREF through the bond wire and no decap, as in the comparator bench, the MSB step rang on VREF, and at ff_hot the trip points moved by 672 uV between the two cases. With the decap the residue was still drifting by 70 uV in the last 300 ps before the second decision, so VREF now comes straight from its source.
- With the MSB stepped once, against an input held at about 0.97 V of the first decision's sign, the two cases held opposite inputs. The trip points then differed by 157 uV at tt and 182 uV at ff_hot (about 0.1 LSB), and by 90 uV with the next bit and half the input at ff_hot. They differed by 171 uV at ff_hot even for a first decision with no decision before it, so this is not memory. It follows the held input, whose top plates sat 0.47 V from their input pins, and in those runs the residue drifted by 17 to 19 uV in the last 300 ps at both corners. At ff_hot it still did 20 ns after the step. That drift is a lead for the top-plate leakage line of the plan, which no bench measures yet.

## Comparator offset

The plan budgets 5 mV of comparator offset sigma. The attempts, each over the 30 fixed-seed samples of the comparator bench at tt (`signoff sim signoff/boule.toml comparator --corner tt`, transistors, tracking through the sample switches):

| Attempt | Change | Offset sigma | Noise | Resolve at 1 LSB |
|---|---|---|---|---|
| 1 | input pair L from 0.35 to 0.5 um (pair alone 5.9 to 3.9 mV) | 6.4 mV, 6.84 mV in the CI run with the loop clock stage of the routed control | 213 uV | 3.07 ns |
| 2 | latch nfets from W 1, L 0.15 um to W 2, L 0.3 um, pfets from L 0.15 to 0.3 um at W 1 um | 5.79 mV | 201 uV | 3.29 ns |
| 3 | as 2, latch nfets W 3 um and pfets W 2 um, both at L 0.5 um | 5.70 mV | 190 uV | 3.65 ns |

The third attempt gained 0.09 mV for three times the output load of the second, so the latch is no longer the main term. The pair's input capacitance already stands at 4.9 fF against the 4 fF line of the top-plate table (Comparator noise and input capacitance, above), so the pair cannot grow. The design keeps the second attempt. The row is a report and gates nothing, and the offset is removed by the endpoint fit, but it costs range; `signoff/pending` keeps the plan's budget with the best figure.

The comparator and the switches are now instanced ahead of the CDAC in the comparator bench, which gives every sample other draws for the same design (Comparator deck with a lumped load). The 30 samples of that order give 4.61 mV. Together with the 5.79 mV of the former order, 60 samples of the same design give about 5.2 mV, so the budget is not shown to hold and the pending row stays.

The larger latch made the comparator bench's own windows too short at ss_cold, where three loop cycles take 26.5 ns against a 26 ns run and the residue run's second clock edge came after its 16 ns end in 10 of 30 mismatch samples. The runs are now 32 and 20 ns. One mismatch sample at tt also needed 7 to 13 minutes to find its operating point, because the SR latch that holds the decision is bistable at DC; a nodeset on the latch brought that sample to under a minute with the same figures.

## Loop clock too early

The first clock stage rose 0.92 ns after ready fell, against about 1.3 ns that the control, driver and DAC need at tt. A settling-margin stage was added after the VREF replica driver, a pull-up into about 40 fF of MIM capacitance with a second level check, so the delay follows the driver and the capacitor corner rather than the supplies.

## Early clock after a short ready

The replica might not finish resetting before arm rose again, which would fire the next clock early. The register output (started), which clears quickly, was added to the clock gate.

## Control outputs unknown at time zero

The registers were held by a rising hold, so with sample and rst_n asserted from time zero there was no edge and Icarus left every output unknown. Hold and its clear are now driven combinationally, which Icarus evaluates once at time zero.

## Stale decision in co-simulation

In the whole converter an input at code 762 converted to 768 after an input at code 700, though alone it converted right. Ready and comp reached the co-simulated control through bridges of equal delay, so when both crossed within one analog time step Icarus saw them at the same time and could clock the register before the new decision arrived. In the real control ready passes the conv gate before it reaches the register clocks, while comp goes straight to D. The gate's delay, measured per corner from the kit's and2_1, now sits on the ready bridge and is taken off the output delay, so comp always leads ready and the total ready-to-DAC delay is unchanged.

## Time reversal in the co-simulation

ngspice can reject a time step after d_cosim has moved Icarus forward, and the Icarus shim then reports a time reversal as an error. The control's time unit was raised to 100 ps, which is the shim's tolerance. The control has no delays of its own, and the output delays sit on the bridges in ngspice, so this does not move any event.

## Slow whole-converter runs

The first adc_dc run took 20 CPU minutes for 17 conversions, because a 0.1 ns print step also capped the time step through the quiet tracking time. A 1 ns ceiling halved it, and a 5 ns ceiling with the KLU solver later took off another 17% with the same codes. The gate-level control is about ten times slower than the co-simulated one, so the power bench runs one discarded and two measured conversions.

## Memory between test conversions

The first weight search ran four test conversions in sequence in each ngspice run, at a 150 ns period with 100 ns of tracking, and its weights missed the estimate's by up to 0.145 LSB (bit 5 at 31.855 LSB). With one test conversion a run, straight after reset, the miss fell to 0.038 LSB.

`make memory` runs `benches/conversion_memory.py` at tt on the schematic. It converts the codes 992, 32, 992, 516, 32, 516, 512 and 544 back to back, each with its input near its threshold, once at the tester's 150 ns period and once with tracking lengthened from 100 ns to 400 ns. Each threshold is read from the top-plate residue at the comparator's clock edge (reltol 1e-4) and compared with the same code converted alone after reset. The residue leaves out the comparator's own decision, which the weights bench covers. On the netlist with the floating tail it gave:

| Run | Largest threshold shift | VREF at the sampling edges, from rest | Comparator tail at the sampling edge, full-scale codes |
|---|---|---|---|
| Each code alone | | within 0.7 uV | 1.028 V |
| Back to back, 100 ns tracking | 0.665 LSB | within 0.7 uV | 0.835 to 0.837 V |
| Back to back, 400 ns tracking | 0.424 LSB | within 0.7 uV | 0.879 V |

- VREF is not the cause. It is back within 0.7 uV at every sampling edge, because the bottom plates return to code 512 when tracking starts and give back the charge that the forced code took. The 265 ns recovery of the decap never shows. A one-off run of the 100 ns sequence at default tolerances with VREF driven straight from its source (bond wire and pad left out) gave the same shifts within 0.04 LSB.
- Incomplete tracking is not the cause either. Four times the tracking time removed only a third of the shift, and the shift did not depend on the code before (32 after 992 and after 516 differ by 0.01 LSB).
- The shift follows the StrongARM's tail node. During reset the tail floats and charges through the input pair towards the higher top plate less a threshold, in subthreshold, so it is still creeping when the next sample is taken. After reset it starts from its DC level, and after a decision from ground. The input pair's gate charge depends on the tail, so when the forced code swings the top plates the residue moves with it: 0.65 LSB for the span codes, which swing 0.46 V, 0.21 LSB for code 544 and nothing for code 512, whose DAC does not move.

A 0.42/0.15 um pfet (xrstail) now precharges the tail to vdda with the drains while the comparator is reset, so every decision starts from the same tail voltage and the input pair is off while the top plates track. With it, the same two sequences shift no threshold by more than 0.0003 LSB, and the tail sits at 1.800 V at every sampling edge.

The weights bench still runs one test conversion a run, so that its thresholds do not depend on how many runs go side by side. With the fix it gives a largest weight error of 0.060 LSB at tt.

## CDAC layout rules

The first drawn core failed DRC in five ways, each a rule of the kit that the driver cell or the column missed. All were fixed in `layout/boule_cdac.py`.

- The local interconnect over each source contact ended flush with the contact on the gate side. Magic and KLayout both want 0.08 um of li on two opposite sides of a licon (li.5), so the source straps now run 0.08 um past the contact.
- The poly contact sat 0.215 um from the pdiff. KLayout's deck accepts that, but Magic adds the psdm enclosure and asks for 0.235 um (licon.9 with psdm.5a). The pfet was moved out by 0.03 um, which widened each column by 0.06 um.
- The n-tap strip ran to 0.15 um from the end of the n-well, against 0.18 um (diff/tap.10).
- The tap contacts of the end rows sat 0.085 um from the end of the tap strip, against 0.12 um (licon.7). The tap strips were lengthened.
- Two via1 on each supply strap were too close and too near the strap edge. The straps were widened to 0.7 um so that two vias fit.

## Open finger passes LVS

The first layout fault cut the odd rows' exits short of their drivers, and LVS still matched. A finger carries no device in the schematic, so a finger cut from its driver leaves an unnamed driver output and a finger net with capacitors only, which netgen matches by topology. LVS therefore proves each driver's gate and supplies, but not that each labelled finger reaches its own driver. The layout fault now moves the drivers' input vias onto the wrong bus lines, which LVS catches. A finger cut from its driver would show in the full-scale and weight benches only, and a single unary finger moves the full scale by about 3%, which the full_scale row would not catch.

## Kit well diodes that stop the transient

With the combined library's p-well to deep n-well diode in the switch, every transient stopped with "timestep too small" at the first sampling edge, at any reltol. That subcircuit carries a series resistance of 900e-12 ohm per square micron, so each well diode adds a node held to its neighbour by about 1e10 S. A copy with no series resistance ran. The combined library also has no n-well to substrate diode. The well junctions now use the kit's own diode models from its ngspice library (pw2dn, ps2dn and ps2nw, series resistance 900 ohm per square micron), renamed by `design/gen_junctions.py` into build/models and scaled by the combined library's corner capacitances. The configuration includes that file in every simulation. A renamed copy is needed because the sign-off command turns any device line that names a kit model into a call of the combined library's subcircuit of that name.

## Sampling SNDR and static transfer at ss_cold

The sampling rows (SNDR at least 62 dB, static transfer within 0.5 LSB) are not met at ss_cold. The held samples of the near-Nyquist record are limited by the half-size dummies, not by the on-resistance. A slow coherent sine (1 cycle in 64 samples) through the same switch gives nearly the same SNDR as the near-Nyquist one, and without dummies the slow record reaches 71 dB. The dummies take their half of the channel charge from the top plate, while the main devices leave much less than half there, and that charge has kinks where each device stops conducting (near 1.0 V for the nfet and 0.7 V for the pfet at ss_cold). The odd part of that error survives the differential.

The attempts, all at ss_cold:

| Attempt | Switch | Run | SNDR | Static transfer | Top plate |
|---|---|---|---|---|---|
| 1 | nfet 4 um, pfet 12 um, dummies in wells tied to the top plate, nfet dummy on gate_p | model bench | 52.3 dB | 1.66 LSB | 31.1 fF |
| 2 | as 1, nfet dummy one stage after the nfet opens, clock inverters doubled | switch pair with an ideal 262 fF load | 56.1 dB | | 31.1 fF |
| 3 | as 2, dummies in their own wells on the rails (the design now) | model bench | 54.3 dB | 1.20 LSB | 24.4 fF |

Wider switches did not help: nfet and pfet at 5 and 16 um or 6 and 18 um gave 56.2 to 56.7 dB with the pair and ideal load, because the dummies' error grows with the width. Without dummies a 4 and 12 um switch gave 64.3 dB with the pair and ideal load, so the on-resistance alone would meet the row. The best figure within the 26 fF line is 54.3 dB (model bench, schematic). The crossing runs (`make crossings`) show that the shortfall follows vdda more than the process: at ss and -20 C the same switch reaches 76.6 dB and 0.14 LSB with both supplies at 1.98 V, and 78.1 dB with vdda alone at 1.98 V, while every corner at 1.62 V stays between 54.3 and 60.4 dB. The channel charge that each device leaves, and with it the dummies' error, bends where the gate overdrive runs out, and at 1.62 V that happens inside the input range. The fix needs a dummy that takes only the charge that the switch leaves on the top plate, which the specification's half-size dummies do not allow, or a bootstrapped gate.

## VREF droop at ff_hot with the drawn array

With the drawn CDAC, the VREF droop at the decisions rose from 0.09 to 0.27 LSB at ff_hot, over the 0.25 LSB row. The estimate netlist carried no bus wiring, while the extracted dac9 line carries 73 fF of wiring on top of its 32 driver gates. The buf_2 port cells then gave slow edges at the driver inputs, and the fast-corner drivers conducted from VREF to vssa through each transition. VREF dipped by 3.9 LSB after the first trial instead of 1.7 LSB and was still 0.28 LSB off at the second decision. Three runs of adc_dc at ff_hot separated the causes: the estimate in place of the extraction gave 0.094 LSB, the first switch 0.23 LSB, and a 1 ns step ceiling 0.29 LSB. Moving MOS decoupling from the damped to the direct section made it 0.51 LSB, because the bond wire rang harder. The dac and dacn port cells of the control are now buf_4, in the co-simulated view and in the synthesized netlist, which gives 0.171 LSB at ff_hot (signoff sim, adc_dc) with the same codes at every corner and 47.2 uW at tt.

## Block decks at 1.8 V at every corner

The comparator, cdac and cdac_array decks each set `.param vdd=1.8 vref=1.5` below the header that the sign-off command writes for the corner. ngspice keeps the last definition, so those decks ran at 1.8 V at ss_cold and ff_hot and at every crossing, while the whole-converter benches, which write their own decks, ran at the corner's supply. The line is gone from the three decks, and the header's values now hold. Rerun at ss_cold (signoff sim), the comparator still decided a 0.05 LSB residue right with one ready, at 170 uV of noise, and the full scale read 1.915 V.

## Ready to the dac ports over the replica's allowance

The routed control takes 3.14 ns from ready rising to dac_n at ss_n40C_1v60 against the replica's 0.685 ns, and 0.96 ns against 0.277 ns at ff_n40C_1v95 (flow bench). The replica's measured part, from arm to drive, has no gate of its own, no clock tree, one flop on its clock and a buf_2 into one driver gate. The control has the conv gate, a two-level tree on 22 registers and port buffers into 120 fF on each dac line, and its tree and one clock-to-output delay take 1.7 ns at ss_n40C_1v60 before any logic. The stock flow cannot close this, and the bound stays the replica's delay, so the flow_setup_slack row is open. At the same corner the decision reaches the code register 0.46 ns late, since it crosses within 12 ps of ready at the comparator. The figures are in Control flow (Routed delay against the allowance).

Fix: the replica was too short, not the control too slow. The loop clock stage now copies the routed path cell for cell: the conv gate (and2_1), a two-level clock tree, dfrtp_1, mux2i_1 and a port cell into a MIM standing for a dac line, with two dlygate4sd3_1 of margin, since the replica's register output rises into the mux's fast edge while the control's slowest path is a register output falling into ten gates and a mux output rising into the port cell. flow/allowance.py now times the replica itself in sta with the same Liberty file and the early derate, reading its cells from the comparator file, so the bound and the routed path come from one view. Each step of the loop is about 2 ns longer at ss_n40C_1v60.

The first copy used the routed cells at full size, two clkbuf_16 into 43 fF and a buf_16 into 117 fF. That replica switched about 160 fF on vddd every step, some 20 uW at 2 MS/s, and the whole-converter runs slowed: adc_dc at ss_cold took 1,437 s of ngspice analysis against 588 s before (signoff sim). In a 1.2 us cut of the same deck, the full-size cells took 190 s, the old short replica 117 s, a quarter-size tree and port cell 166 s, the replica without its margin cells 182 s, and without the delay cells on ready 180 s; trtol of 20 or 50, itl4 of 4 or 40 and the gear method left the time points unchanged or made the run slower. The tree and port cell are now clkbuf_4 and buf_4, a quarter and a third of the routed clkbuf_16 and buf_12, each into that share of the routed load, and the mux output carries the routed port cell's 11 fF. The allowance is 3.77 ns at ss_n40C_1v60 against 3.42 ns of routed delay to dac_n, 10% over, and 16% or more over at the other Liberty files (flow bench).

## Decision late at the code register

With the replica lengthened, the only failing path left was the decision port to the code register at ss_n40C_1v60: comp passes an input buffer and a mux2_4 (0.63 ns) before the register, while ready reaches its clock through the conv gate and the tree (1.10 ns), and the decision led ready by 0.30 ns at the comparator. The attempts, from the flow bench on the routed database:

| Attempt | Change | Setup slack at ss_n40C_1v60 |
|---|---|---|
| 1 | stock flow, ready through one dlygate4sd3_1 in the comparator | -0.009 ns |
| 2 | as 1, SETUP_SLACK_MARGIN = 0.1 ns so that the repair aims past zero | -0.011 ns; the repair resized the mux and stopped with "Unable to repair all setup violations" |
| 3 | as 1, a dlygate4sd1_1 after the dlygate4sd3_1 on ready (the design now) | +0.162 ns |

The second cell raises the decision's lead at ss, 1.60 V, -40 C from 303 to 488 ps (ngspice of the whole comparator) and the shortest ready period from 7.32 to 7.74 ns. The margin of attempt 2 is not kept. After the replica was scaled down (above), the flow placed the control anew and the worst setup slack is 0.070 ns, still on this path.

## clkreq untimed through the conv loop

eoc closes the conv gate at the last step, so the gate, the eoc register and conv's nor gate form a loop in the timing graph. The timer cut it at conv's arc from eoc, so the path from ready through eoc to clkreq had no bound, and set_disable_timing on the gate's enable arc did not move the cut. The flow bench now disconnects the gate's enable in its own openroad session, where the constraints already disable that arc, and the path is timed: 2.31 ns at ss_n40C_1v60 against the 0.685 ns allowance.

## CI time with the copied replica

With the loop clock stage copying the routed control, every whole-converter run and every comparator run simulates about twice the edges per decision, and the conversions are 16 to 25 ns longer. The first CI run after the change spent about 33 minutes on each adc_dc corner, against 9 to 10 minutes before, and the model bench, which the change does not touch, ran out of its 15-minute time-out at tt and ss_cold. The record of that run does not show why it was three times slower than the run of commit 06d8c57; the final run (below) slowed in the same way with no other job on the machine. The time-outs of the whole-converter, model and weights benches are now 60 minutes. The scaled replica (above) took 13% off a run; solver settings did not help. The run of commit 06d8c57 on a clean clone took 28.7 minutes, with 10.0 minutes for adc_dc at tt (35.0 s of analysis a conversion, against 30.7 s before the change), within the 30-minute aim by one minute. The final run, of commit 8fee31e with the larger comparator latch and the same benches, took 54.3 minutes: the load average reached 23 on the eight cores, since the model and weights benches run up to nine records side by side while the sign-off command runs other benches beside them, and adc_dc at tt took 26.0 minutes (91.4 s a conversion). The final run, of commit 41132b8, took 48.5 minutes with the same overlap (load average up to 20). The CI time therefore depends on how the benches happen to overlap. Capping the side-by-side records of the model and weights benches so that the sum stays near the core count is the next step; it was not tried. The CPU table is in the README, and the figure is on the pending list.

## Extra comparator cycles in the gate-level control

The power figure fell from 66.7 to 55.6 uW between the CI runs of commits 06d8c57 and 8fee31e, in all three supplies, while only the comparator's latch had changed. A rerun of the adc_power deck at tt, with ready, the comparator's internal ready, arm, clkreq, the register clock, the dac lines and the detectors saved, showed that in the gate-level view each conversion took 11 or 12 comparator cycles for its ten decisions, and 15 or 16 with the earlier latch. Ready pulses there lasted 440 to 1,280 ps, against at least 1,115 ps over the 170 decisions of adc_dc at tt, and the register clock (ready gated by clkreq in one and2_0 into 22 registers) had runt pulses that left the trial unchanged, so the same bit was decided again. The codes stayed right. clkreq rose and fell once per conversion.

Cause: the run's time steps. ngspice lowers trtol to 1 when a deck holds XSPICE devices, which the co-simulated view has and the gate-level view does not. At the default of 7 the gate-level run stepped a median 118 ps through 700 to 780 ns, against 23 ps in the co-simulated run, and every delay after the comparator's detectors came out short. With trtol of 1 the same deck takes exactly ten comparator cycles per conversion, its ready pulses last 1,120 to 1,140 ps, and the power is 50.7 uW (12.1 uW vdda, 33.7 uW vddd, 4.9 uW VREF; one-off run of the final CI's deck). Fix: every whole-converter deck sets trtol to 1 (`boule/converter.py`); the co-simulated decks had it already. The earlier power figures, 66.7 and 55.6 uW, counted the extra cycles.

## Model and weights benches over the core count

The model and weights benches ran their records side by side whatever the machine had (nine weight runs, four model runs), while the sign-off command ran every other bench beside them, and in the CI runs of commits 8fee31e and 41132b8 the load reached 20 to 23 on eight cores. The model bench also held every sample for 300 ns, of which only the first 60 ns are read, and the unary length fault reran the whole model bench at three corners because the locked dnl row reads it. Four changes were made.

- Both benches now start at most one ngspice run a core that the process may use (`taskset` is followed), and never more than they have runs. The variable BOULE_JOBS can lower that count on a shared machine. Each run keeps its own folder and deck, so no figure depends on the count.
- The weight search takes two bisection steps over 0.09375 LSB each side of its estimate instead of three over 0.1875 LSB, 36 runs instead of 45 at the same 0.047 LSB resolution, with the same weights (Test-pin weights, Known-answer runs).
- The model bench's records track for 200 ns as before but hold for 74 ns, at the shortest coherent period (17 cycles in 64 samples, 274.2 ns). Those samples take the same 64 phases of the 968.75 kHz input as 31 cycles at 2 MS/s and are put back in that order before any figure is taken. Each ramp sample tracks the same stretch of a ramp of the old slope, and the source steps to the next sample's stretch 5 ns before tracking starts.
- The unary length fault now aims at the weight_dnl row (below), which runs no transient.

The model bench at three corners (`signoff sim signoff/boule.toml model --corner tt,ss_cold,ff_hot`, one corner at a time with three runs side by side, on the shared eight-core machine at load averages of 4 to 7; the earlier bench ran with its side-by-side count set to three):

| | Commit 97ab20d | Commit eb8b9e8 |
|---|---|---|
| Transient time points, tt, ss_cold, ff_hot | 35,542, 34,803, 35,040 | 25,735, 25,169, 25,844 |
| ngspice analysis, tt, ss_cold, ff_hot | 301, 325, 345 s | 232, 226, 261 s |
| ngspice analysis, three corners | 16.2 min | 12.0 min |
| User time of `signoff sim`, comparator runs and model included | 21.7 min | 18.2 min |

The figures (model for sndr, DNL and missing codes; transistors with the extracted CDAC for the sampling rows):

| Figure | tt before, after | ss_cold before, after | ff_hot before, after |
|---|---|---|---|
| sampling_sndr_db | 65.23, 65.24 | 54.48, 54.51 | 69.06, 69.05 |
| sampling_inl_lsb | 0.543, 0.545 | 1.201, 1.205 | 0.256, 0.265 |
| sndr_db | 58.61, 58.90 | 54.12, 54.12 | 60.06, 60.06 |
| dnl_lsb | 0.109, 0.109 | 0.094, 0.094 | 0.133, 0.133 |
| missing_codes | 0, 0 | 0, 0 | 0, 0 |

The held samples moved by at most 91 uV (26 uV rms at tt), with no gain or bow above 8 uV rms, so the change is the solver's, not the switch's. reltol 1e-4 allows about 100 uV on these nodes, and the time steps differ once the hold is shorter. The same deck of commit 97ab20d with a step ceiling of 1.9 ns instead of 2 ns moved the held samples of the tt sine record by up to 87 uV (23 uV rms) and the static transfer at ff_hot from 0.256 to 0.283 LSB, so these are within the bench's numerical noise. The sampling_inl figures also rise by 0.2 to 0.5% because their LSB now comes from the measured full scale (below). sndr_db at tt rose by 0.29 dB because one of the 64 model codes changed (988 to 989, on a held sample that moved by 39 uV), which is the size of one code in a 64-sample record.

## Full scale of the model bench's code steps

The model bench now measures the full scale from its own steps to codes 0 and 1023 after the ramp, as the cdac bench does, and judges the sine's level against it. It reads 1.9076 V at tt, 1.9039 V at ss_cold and 1.9103 V at ff_hot (commit eb8b9e8, runs above), against 1.913, 1.915 and 1.910 V in the cdac bench, which puts the sine at -0.476, -0.459 and -0.488 dBFS. The steps are taken while the top plates hold the last ramp sample, at the positive end of full scale, so code 0 takes topp to 1.70 V and topn to -0.19 V (tt), outside the 0.27 to 1.23 V that a conversion reaches. The switch's drain junctions add capacitance there, and the step comes out 0.3% (tt) to 0.6% (ss_cold) short. The model's top-plate fit takes the same steps. Steps from a held mid-scale sample would read the full scale where the converter works; they would change the model's top-plate fit and are not made yet.

## Model fault on the whole model bench

The unary length fault (tests/faults/cdac_unary_length.patch) was aimed at the locked dnl row, which reads the model bench, so catching it reran both sampling records at three corners, about 45 CPU minutes in CI. The row that the fault breaks is the DAC's own DNL, which the sampling records do not touch. The weight_dnl bench runs the model's code-density test (the same 128 hits per code and 3% overdrive) on the extracted weights with a straight sampled transfer, no noise and no offset, in Icarus alone, and its project row weight_dnl holds the largest DNL to 0.5 LSB at every corner. The top-plate capacitance comes from the extracted netlist, since it scales the LSB and the ramp together and leaves the DNL of a straight transfer unchanged. The fault now aims at that row. The locked dnl, missing_codes and sndr rows stay on the model bench.

`signoff sim signoff/boule.toml weight_dnl --corner tt` (commit d452c43, drawn CDAC extracted, model) gave 0.023 LSB on the clean design and 0.992 LSB with the patch applied in a copy of the tree (its MSB unit at 5.047 fF against 5.211 fF), a miss of the row, each in about 45 s of user time.

## Model against transistor codes at the end inputs

The model agreement row (at most 1 LSB) sat at 1 LSB at every corner, with the misses at the end inputs: at tt the model gave 15 and 1008 where the transistors gave 14 and 1009, and at ss_cold 16 and 1007 against 15 and 1008. The model fitted each top plate as a straight capacitor to the top-plate steps of the same searches.

One run found the cause (`signoff sim signoff/boule.toml adc_dc --corner tt` on commit 97ab20d, transistors with the extracted CDAC). From its held top plates, the model's straight top plates and the trial codes of each search, we predicted the residue at each of the 160 decisions and compared it with the residue that the transistors held 20 ps before each clock edge. The miss grew with the held input as an odd cubic:

| Input code | 14 | 61 | 380 | 520 | 698 | 956 | 1009 |
|---|---|---|---|---|---|---|---|
| Miss at the last decision (LSB) | -0.24 | -0.14 | +0.16 | -0.01 | -0.19 | +0.12 | +0.24 |

At code 14 the last decision saw -0.19 LSB, so the straight model's 0.24 LSB took it across the threshold. A charge curve per top plate, fitted to the same steps by least squares, brought the largest miss at the end inputs to 0.06 LSB. The curve needs the held common mode (0.760 V at tt), since assuming 0.75 V left 0.2 LSB. VREF was not the cause. At the first decision it read 1.49986 V against the nominal 1.5 V, which moves the residues at the end inputs by 0.05 LSB.

The bend comes from the top plate's nonlinear charge. In a one-off AC run at tt of one sample switch while it holds, and of the comparator in reset, the switch loads the top plate with 16.3 fF at 0.25 V, 18.6 fF at 0.75 V and 23.0 fF at 1.25 V, and the comparator with 5.4, 4.8 and 4.4 fF (schematic). The switch's capacitance rises fastest between 0.6 and 1.0 V, where the half-size pfet dummy, which is on while the switch holds, forms its channel. The drain and well junctions add the rest.

Fix: the model carries each top plate's curve, C(v) = ctop (1 + vc1 (v - common) + vc2 (v - common)^2), about the held common mode, and finds the top-plate voltage from the kept charge by Newton's method. adc_dc fits ctop, vc1 and vc2 of each half to its 144 steps (nine a search after the first decision; an earlier version of this note said 160), and runs the model at the VREF and common mode of the first decision. It prints how far the curves move the residues from straight lines, and the transistors' residue at the first decision where the two searches part, for every input whose codes still differ. The new parameters default to a straight plate at 0.75 V, so the model bench is unchanged. The runs after the fix (`signoff sim signoff/boule.toml adc_dc`, one corner each, with the bench of commit 8bf5ce5 on the same design):

| Corner | vc1 (P, N) | vc2 (P, N) | Departure from lines | agree_lsb before | agree_lsb after | Codes that still differ (transistors, model) | Transistors' residue where they part |
|---|---|---|---|---|---|---|---|
| tt | 0.037, 0.037 /V | 0.015, 0.029 /V2 | 0.40 LSB | 1 | 1 | 202, 203; 698, 699; 828, 827 | -0.024, -0.036 LSB (last decision); -0.018 LSB (decision 8) |
| ss_cold | 0.021, 0.021 /V | 0.067, 0.065 /V2 | 1.22 LSB | 1 | 0 | none | |
| ff_hot | 0.035, 0.036 /V | -0.012, -0.025 /V2 | 0.37 LSB | 1 | 1 | 203, 202 | +0.014 LSB (last decision) |

The "before" column is the former model replayed on the held top plates of the same runs. At tt it missed 14, 698 and 1009, at ss_cold 15, 589, 698 and 1008, and at ff_hot 455. The end inputs now agree at every corner. The misses left are threshold straddles within 0.04 LSB, inside the 0.06 LSB by which the model still misses the last decision. At code 828 the transistors decided 1 on a residue of -0.018 LSB, which the comparator's memory does not explain (Comparator memory at ff_hot).

## Cost of a conversion

A conversion of adc_dc at tt took 35.0 s of ngspice analysis in the run of commit 06d8c57, against the 20 CPU s that the CI budget needs. `make profile` (`sweeps/time_points.py`) reruns the tt deck that the last `signoff sim signoff/boule.toml adc_dc --corner tt` left, with every circuit node saved, and charges each accepted time step to the block whose node moves fastest in that step. A step in which no node moves faster than 1 mV/ns is counted apart. The loop clock stage is every kit cell of the comparator (ready's delay cells included) with its internal nodes, and every net driven in the sections LOOP CLOCK STAGE and CLOCK GATE.

The design of commit 97ab20d (schematic front end, extracted CDAC, co-simulated control), all 17 conversions of the deck:

| Block | Time points a conversion | Share |
|---|---|---|
| Loop clock stage | 1,486 | 63.7% |
| Comparator up to readyint | 345 | 14.8% |
| Control ports (bridges, port cells, dac lines, data) | 250 | 10.7% |
| Sample switches | 138 | 5.9% |
| Finger drivers and CDAC | 63 | 2.7% |
| Bench sources | 10 | 0.4% |
| VREF network | 0 | 0.0% |
| No node above 1 mV/ns | 39 | 1.7% |
| All accepted steps | 2,332 | |

Within the loop clock stage:

| Element | Time points a conversion | Share of all steps |
|---|---|---|
| Ready's delay cells (dlygate4sd3_1, dlygate4sd1_1) | 227 | 9.7% |
| Arm and conv gate copy (and2b_1, and2_1) | 149 | 6.4% |
| Margin cells (two dlygate4sd3_1) | 259 | 11.1% |
| Clock tree (two clkbuf_4) | 138 | 5.9% |
| Register (dfrtp_1) | 253 | 10.8% |
| Mux and port cell (mux2i_1, buf_4) | 138 | 5.9% |
| Replica driver and settling margin (finger, low, slow, late, settled) | 268 | 11.5% |
| Clock gate and clk driver | 53 | 2.3% |

ngspice counted 2,332 accepted and 946 rejected steps and 14,643 iterations a conversion, and 56.5 s of analysis a conversion. The machine was shared with other jobs (load about 7 on eight cores), and the bench's own run of the same deck took 76.1 s a conversion, so we compare changes by the counts and give the analysis time beside them. The time goes into the searches: only 1.7% of the steps have no node above 1 mV/ns. A rejected step leaves no point in the output, so the profile cannot place the 29% of attempts that were rejected.

Changes tried, one at a time, each against the last design taken, with the same sixteen codes required at tt, ss_cold and ff_hot (`signoff sim signoff/boule.toml adc_dc`). Counts are per conversion at tt, and the analysis time is ngspice's own, on the shared machine. The two changes that leave the circuit alone and change only the integration (the stimulus breakpoints and the step ceiling) moved conv_ns by up to 0.41 ns and vref_droop by up to 0.0012 LSB, with the same codes and the same code_err_lsb, agree_lsb and offset_lsb, so we take that as the run-to-run noise. conv_ns ends at the co-simulated control's eoc, whose events fall on the control's 100 ps time unit, which is the likely reason it moves that much.

| Change | Accepted steps | Rejected steps | Iterations | Analysis s | Codes | conv_ns tt, ss_cold, ff_hot | Taken |
|---|---|---|---|---|---|---|---|
| None (commit 97ab20d) | 2,332 | 946 | 14,643 | 76.1 | | 73.83, 102.92, 54.48 | |
| Force pins as DC levels, no PWL point where an input repeats | 2,329 | 949 | 14,670 | 56.2 | same at tt and ss_cold, ff_hot not run | 73.63, 102.93 | no, no gain |
| Step ceiling 20 ns instead of 5 ns | 2,278 | 944 | 14,511 | 55.7 | same at all three | 73.73, 103.33, 54.47 | yes |
| Save list of only what each bench reads (decision or vref left out where unread) | 2,278 | 944 | 14,511 | 56.0 | same at tt, the others not run | 73.73 | no, no gain |
| One dlygate4sd3_1 into a 4.6 um MIM for the two margin cells | 2,195 | 881 | 13,796 | 45.8 | same at all three | 74.53, 110.43, 54.68 | no, conv_ns |

The margin cells. No kit cell is as slow as two dlygate4sd3_1. With one cell in their place the replica's allowance at ss_n40C_1v60 is 2,831 ps for a dlygate4sd3_1, 2,701 ps for a clkdlybuf4s50_1 and 2,304 ps for a dlymetal6s6s_1, against 3,773 ps (sta with flow/allowance.py's timing of the changed stage). One dlygate4sd3_1 into a 4.6 um MIM keeps 3,784 ps there, but gives 3,582, 1,221, 1,859 and 1,264 ps at ss_100C_1v60, ff_n40C_1v95, tt_025C_1v80 and ff_100C_1v95, 5 to 7% under today's. In ngspice it does not follow the cells it replaces. One-off runs of a copy of flow/allowance.py's free-running loop deck, with the header of each sign-off corner, gave 910, 1,414 and 640 ps from step to treeroot at tt, ss_cold and ff_hot, against 838, 699 and 611 ps for the two cells. The long channels inside the dlygate4sd3_1 are faster at -20 C, while a short-channel output into a MIM is slower there, and the MIM follows the cap corner. The adc_dc run in the table shows it as 7.1 ns more conversion time at ss_cold. That run kept the flow, bridge delays and allowance of commit 97ab20d, since the change was not taken.

Ready's delay cells. With dlygate4sd3_1 alone the decision reached the code register late (Decision late at the code register), and no kit cell is slower. We tried two inverters of our own on vddd in place of the two short inverters before readyint and the dlygate4sd3_1, leaving the dlygate4sd1_1, with the same one-off loop runs. The times are from differ to ready, in ps:

| Ready path | tt rise, fall | ss_cold rise, fall |
|---|---|---|
| Design: two inverters, dlygate4sd3_1, dlygate4sd1_1 | 569, 590 | 597, 678 |
| Pfets 0.5 um long (as in the cells), first nfet 0.8 um | 449, 513 | 465, 455 |
| Nfets 0.5 um, second pfet 0.8 um | 502, 532 | 872, 474 |
| Pfets 0.5 um, first pfet as two in series, first nfet 1 um | 503, 868 | 519, 774 |
| First nfet and second pfet 0.8 um, sized at tt | 559, 565 | 937, 484 |

With 0.5 um pfets the stages were at most 4% slower at ss_cold than at tt, or faster, while the kit cells, whose short-channel stages slow down there, were 5 and 15% slower. A pfet_01v8_hvt longer than 0.5 um was some 400 ps slower at ss_cold than at tt. No sizing held the loop time at both corners, so none went into the flow. On the first 1.6 us of the tt deck the sizing matched at tt took 2.2% off the accepted steps and 3.4% off the iterations.

After the changes taken (commit b329878, `make profile` on the deck of `signoff sim signoff/boule.toml adc_dc --corner tt`), per conversion:

| Block | Commit 97ab20d | Commit b329878 | Share now |
|---|---|---|---|
| Loop clock stage | 1,486 | 1,470 | 64.5% |
| Comparator up to readyint | 345 | 347 | 15.2% |
| Control ports | 250 | 249 | 10.9% |
| Sample switches | 138 | 121 | 5.3% |
| Finger drivers and CDAC | 63 | 63 | 2.8% |
| Bench sources | 10 | 10 | 0.4% |
| No node above 1 mV/ns | 39 | 19 | 0.8% |
| All accepted steps | 2,332 | 2,278 | |
| Rejected steps | 946 | 944 | |
| Iterations | 14,643 | 14,511 | |
| Analysis s (shared machine) | 56.5 | 49.0 | |

Within the loop clock stage the shares are now 10.0% for ready's delay cells, 6.5% for arm and the gate copy, 11.4% for the margin cells, 6.1% for the tree, 10.3% for the register, 6.0% for the mux and port cell, 11.8% for the replica driver and settling margin, and 2.4% for the clock gate and clk driver.

Two solver settings were tried on the first 600 ns of the same tt deck (reset and one conversion, KLU, trtol 1, one-off runs on the shared machine), before the ceiling changed. Both were slower, so neither was tried on the whole bench:

| Setting | Steps tried | Rejected | Iterations | Analysis s |
|---|---|---|---|---|
| Defaults of the deck | 3,418 | 960 | 14,970 | 64.7 |
| Device bypass (`.options bypass=1`) | 7,579 | 2,402 | 25,115 | 75.3 |
| Gear integration (`.options method=gear`) | 5,234 | 1,551 | 20,738 | 102.2 (79.8 for the defaults beside it) |

The step ceiling is the only change taken, and it takes 1% off the iterations. Two thirds of the steps are edges of the loop clock stage, each of them a cell of the copied path or one of its margins, and taking edges out of it moved the loop time at ss_cold in every form we found. These levers do not bring a conversion near 20 CPU s.

No design file changed, so the replica's allowance (3,773 ps at ss_n40C_1v60, 1,949 ps at tt_025C_1v80) and the flow stand: `signoff sim signoff/boule.toml flow` on the database of commit 97ab20d gave no violation, 0.0615 ns of setup slack and 0.2975 ns of hold slack. The comparator and cdac benches at tt, ss_cold and ff_hot (`signoff sim`, commit b329878) decided the 0.05 LSB residue right with one ready at all three, with 201, 160 and 246 uV of noise, and gave a full scale of 1.913, 1.915 and 1.910 V.

### One ngspice thread a run

ngspice evaluates the kit's transistors in two OpenMP threads unless a deck sets num_threads, and the sign-off command's OMP_NUM_THREADS does not reach it. On a shared machine the second thread costs more CPU time than it saves. The first 1.6 us of the adc_dc deck at tt, run side by side in both forms (one-off runs, eight-core machine): two threads took 216 s of user time in 119 s, one thread 166 s of user time in 168 s, with the same waveforms to the last printed digit. The cdac deck, run 4, 8 and 12 times at once with one thread, took the same, 25% and 33% more analysis time than alone; with two threads, 8 at once took 40 to 60% more. Every deck now sets `num_threads=1` first in its control block (the whole-converter decks in `boule/converter.py`, the model bench, the profile, and `benches/cdac.sp`). In the cdac deck the control block holds only that line: with `run` inside it, ngspice in batch mode ran the analysis a second time and the second run's measures failed.

`signoff sim signoff/boule.toml adc_dc cdac` with one thread (commit 2be909c, three corners side by side) gave the same codes and figures as the CI run of commit c961de1: conv_ns 73.726, 103.33 and 54.474 ns, code_err_lsb 0.540, 0.563 and 0.515, vref_droop 0.0151, 0.0098 and 0.0297 LSB, agree_lsb 1, 0 and 1, and a full scale of 1.9128 V with 241.71 fF at tt. The adc_dc runs took 1,049, 1,062 and 938 s of analysis, about 62 s a conversion, which with one thread is also their CPU time.

## CI time on two cores

The changes of this round that cost nothing in any figure were all taken: the weights and model benches start at most one ngspice run a core that they may use (Model and weights benches over the core count), the weight search takes 36 runs instead of 45, the model bench holds its records for 74 ns instead of 300 ns, the unary length fault aims at the weight_dnl bench instead of rerunning the model bench, the conversion decks have a 20 ns step ceiling (Cost of a conversion), and every deck runs ngspice in one thread (One ngspice thread a run). `.ci/run` on clean clones of the final design with an empty HOME (26 December 2026, eight-core development machine, `/usr/bin/time -v`):

| Run | Wall | User time | Sign-off benches | Against |
|---|---|---|---|---|
| Commit 41132b8, eight cores | 48.5 min | 295 CPU min | 36.5 min | |
| Commit 2be909c, eight cores | 53.0 min | 370 CPU min | 46.1 min | 30 min and 170 CPU min |
| Commit d7f44f3 (documents only changed), `taskset -c 0,1` | 146.1 min | 283 CPU min | 137.4 min | 110 min, and CI's 120 min on a two-core machine |

Both runs were green and both miss the budget. The two-core run is the one that counts for a machine of this kind, and it shows where the time goes, since there the CPU time of a run is close to its time alone on a core. Of its 283 CPU minutes, the nine whole-converter runs of adc_dc and adc_ripple took 143 (17 conversions each, 57 CPU s a conversion at tt), the comparator's 33 runs about 63, the model bench 32, the weights bench 17, adc_power 7, weight_dnl 3, and the builds, pytest and planted faults about 17. To finish within 110 minutes on two cores the whole of CI must come to about 200 CPU minutes. The model bench also missed its own target of 25 CPU minutes over the three corners, at 31.8 CPU minutes in the two-core run.

The eight-core run took more CPU time than the one of commit 41132b8, though each run now has one thread and the weights and model benches less work. Its whole-converter runs took 20.7 to 26.3 CPU minutes each, against 14.1 to 18.8 in the two-core run, because the sign-off command starts a job a core and the weights, model and comparator benches then ran together with up to eight runs each, a load of 17 on the eight cores. That is the sign-off command's own scheduling, which the benches do not change.

The two levers left are the cost of a conversion and the comparator deck. A conversion's 2,278 accepted and 944 rejected time points are two thirds the loop clock stage, whose copy of the routed path must keep its delay at every corner (Cost of a conversion), and 77% of ngspice's analysis time goes into loading the matrix, that is into evaluating the kit transistors (adc_dc at tt in the eight-core run: 1,045 of 1,353 s, with 122.8 s of factoring and 31.9 s of solving). The comparator deck runs, for each of its 31 samples at tt, thirteen 9 ns bisection runs, a 32 ns loop run, a 20 ns residue run and a noise analysis, with the CDAC and its 304 drivers on the top plates and a 25 ps step ceiling, about 1.9 CPU minutes a sample. Neither was changed in this round: each change there moves a timing figure or the offset search's last decisions, and has to be shown to give the same figures at every corner and sample before it is taken.

A first try on the comparator deck, after the final CI runs: each of the thirteen bisection runs ends at 6 ns instead of 9 ns, with the decision read at 5.99 ns (`signoff sim signoff/boule.toml comparator` on a copy of the final design, 30 samples at tt, compared with the two-core CI run's folders). The window holds the first decision, which comes about 3.3 ns after the first clock at 1 LSB, and stops before the second clock. The offsets of 20 of the 30 samples moved by 10 to 39 uV, one to four steps of the search, and the sigma from 5.790 to 5.795 mV: near the trip point a decision is not settled by 6 ns, and the deck then decides on the sign of the latch outputs, which the full window can reverse. Not taken.

## The model's top-plate curve from a block run

The model bench converted with straight top plates, although the junctions and the dummies' channels bend each top plate's charge, while adc_dc fitted that bend to the top-plate steps of the same sixteen searches whose codes its model_agreement row then judged. The model bench also took its full scale from steps to codes 0 and 1023 after the ramp's last sample, with the top plates at 1.70 and -0.19 V (Full scale of the model bench's code steps), and planned the sine's level on a typed 1.913 V.

Both benches now run the same code-step run (`boule/top_plate.py`, which also holds the model bench's record deck). Its circuit is the record deck: the bench sources, VREF through its bond wire into the decap, both sample switches, the extracted CDAC driven by buf_4 cells on vddd, and the comparator in reset. The buf_4 cells are the kit's with their parallel fingers merged (Bench-only cells and merged fingers in the control's view), and the runs of this section were made with the kit's cells as they are. The run takes a sample at 0.78 V differential and then one at zero, each after a 200 ns tracking period, and then steps the code through sixteen codes from 0 to 1023 (every 64th, without 512), 35 ns apart, and back to 512. Each step is read 30 ns after it. In one-off runs of the same deck with 50 ns steps, the top plates at 30 ns stayed within 10 uV (0.005 LSB) of their values at 40 ns at ss_cold and ff_hot, and that difference follows the ringing of VREF, whose value the fit takes at each read. The run gives:

- the full scale, from codes 0 and 1023 on the held mid-scale sample, where each top plate crosses 0.27 to 1.23 V;
- each half's three-term curve, C(v) = ctop (1 + vc1 (v - vcm) + vc2 (v - vcm)^2) about the held common mode, with its residual at each step in LSB, and the table of the held point and the sixteen steps;
- VREF and the held common mode, which the model takes as well;
- the sampling network's gain, from the two samples.

The model takes a half's three terms where they meet every step within 0.05 LSB, and its table where they do not. The model joins the table's knots by a monotone cubic and finds the voltage by Newton's method kept inside a segment by bisection, in `model/boule_adc_model.sv` and in its Python mirror alike. A table that is short, garbled or not rising stops both. A bench stops if a top plate comes back to code 512 more than 0.1 LSB from where it was held.

Three terms miss at every corner, by up to 0.20 LSB at tt, 0.09 LSB at ss_cold and 0.17 LSB at ff_hot, in the same pattern on both halves: negative at codes 0 and 1023 and positive between. The capacitance therefore bends more than a quadratic in v allows, and every half at every corner takes its table. To check the table between its knots, each inner knot was left out and found from the others, which doubles their spacing. The largest miss was 0.028 LSB. After the steps the top plates came back within 0.003 LSB of their held voltages.

The full scale from the mid-scale sample reads 1.9128, 1.9145 and 1.9102 V at tt, ss_cold and ff_hot, the cdac bench's 1.913, 1.915 and 1.910 V, where the steps from the ramp's end read 0.2 to 0.6% low.

A first run of the bench planned the sine on the full scale alone and stopped at tt: the held record came out at -0.611 dBFS of the full scale, outside the 0.1 dB tolerance. The sampling network's gain is 0.987 at tt (0.985 at ff_hot). The same gain is seen between the ramp's end samples, and it comes from the switched wells: when they return to the rails after the gate opens, their junctions pull each top plate by a share of its input. The sine's level and the ramp's span are therefore planned on the full scale over the gain measured in the code-step run. The 0.78 V sample is sqrt(3/4) of the sine's peak, so for an odd cubic bend its secant is the gain that the sine's fundamental sees. The level check now compares the held record's fitted amplitude with the full scale, and reads -0.501, -0.500 and -0.500 dBFS. The records thus span the converter's full scale at its inputs, about 1.3% more than before, which moves the sampling rows a little.

The curve alone is the model on the sine record's ideal samples with the curve and without noise or offset. On those 64 samples the largest harmonic is set by the quantization, which folds onto the harmonic bins: with straight plates it reads -71.2, -64.6 and -68.3 dBc. The bench therefore also converts 4096 ideal samples of 1983 cycles at the same level, where straight plates leave every harmonic below -94 dBc (a one-off run of the compiled model on the parameters of an earlier tt run of this bench).

In adc_dc the model takes its curves, VREF and common mode from its own code-step run, which runs beside the conversion transient. The curve fitted to the searches is printed beside it, for the log only. The two agree closely: the searches' vc2 is 0.025 and 0.021 /V2 at tt, 0.071 and 0.061 /V2 at ss_cold and -0.018 and -0.019 /V2 at ff_hot, and the residues of the two part by at most 0.090, 0.130 and 0.063 LSB. The searches held a common mode 0.7, 0.8 and 0.3 mV above the code-step run's. The codes that still differ are threshold straddles. At tt these are 202 against 203 and 828 against 827, as before, and at ss_cold 455 against 456, where the transistors' residue at decision 7 was +0.001 LSB.

Runs of commit 5c872d4 (`signoff sim signoff/boule.toml model --corner C` and `signoff sim signoff/boule.toml adc_dc --corner C`, transistors with the extracted CDAC for the records and the conversions, the model in Icarus). The "before" columns are the CI run of commit 2be909c.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| sndr_db (model) | 58.9 | 60.70 | 54.1 | 56.49 | 60.1 | 60.22 |
| dnl_lsb (model) | 0.11 | 0.115 | 0.09 | 0.105 | 0.13 | 0.142 |
| missing_codes (model) | 0 | 0 | 0 | 0 | 0 | 0 |
| agree_lsb (adc_dc) | 1 | 1 | 0 | 1 | 1 | 0 |
| Full scale of the model bench | 1.908 V | 1.9128 V | 1.904 V | 1.9145 V | 1.910 V | 1.9102 V |
| Level of the sine | -0.48 dBFS (input peak) | -0.501 dBFS (held) | -0.46 | -0.500 | -0.49 | -0.500 |
| Curve in the model bench | straight | tables, 17 knots a half | straight | tables | straight | tables |
| Curve in adc_dc | fitted to the searches | tables from the code steps | fitted to the searches | tables | fitted to the searches | tables |
| Three-term fit vc1 (P, N) | | 0.036, 0.036 /V | | 0.023, 0.023 /V | | 0.036, 0.035 /V |
| Three-term fit vc2 (P, N) | | 0.024, 0.021 /V2 | | 0.064, 0.061 /V2 | | -0.014, -0.017 /V2 |
| Largest step residual, three terms | | 0.204 LSB | | 0.086 LSB | | 0.165 LSB |
| Largest step residual, as the model takes it | | 0 (tables) | | 0 | | 0 |
| Table knot left out | | 0.028 LSB | | 0.026 LSB | | 0.024 LSB |
| Curve alone, 64 samples: SNDR, largest harmonic | | 60.53 dB, -71.0 dBc | | 56.96 dB, -58.5 dBc | | 62.02 dB, -73.8 dBc |
| Curve alone, 4096 samples: SNDR, largest harmonic | | 60.67 dB, -68.7 dBc | | 57.04 dB, -59.0 dBc | | 61.07 dB, -71.0 dBc |
| sampling_sndr_db (transistors) | 65.2 | 64.88 | 54.5 | 54.43 | 69.0 | 69.09 |
| sampling_inl_lsb (transistors) | 0.54 | 0.585 | 1.21 | 1.234 | 0.27 | 0.262 |
| Sampling network's gain | | 0.9874 | | 0.9871 | | 0.9852 |

The locked sndr row is now met at ss_cold. That is 56.49 dB against 56 dB, and it rests in part on the curve and the held samples' charge error partly cancelling. The curve alone gives 57.0 dB there, and its largest harmonic of -59.0 dBc misses the plan's -65 dBc. At tt the curve alone meets -65 dBc but not the -70 dBc stretch, and at ff_hot it meets both.

The records' code was later held by the merged buf_4 of the control's view (commit f6f0b51 onwards). `signoff sim signoff/boule.toml model` at tt and ss_cold on that tree, and the CI run of commit bc7f5b6 at all three corners, gave the figures of the table to their printed digits, with one exception: the largest DNL at ss_cold moved from 0.105 to 0.112 LSB. The sine's SNDR, the sampling rows and the full scale did not move there, so the held ramp samples that the density run interpolates moved by numerical noise at most; no run at a tighter tolerance was made to show it.

CPU time of the code-step run, from the line that `boule/converter.py` now adds to each ngspice log:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| model, code-step run | 21.0 s | 26.8 s | 22.9 s |
| model, whole bench | 467.8 s | 476.4 s | 456.0 s |
| adc_dc, code-step run | 29.9 s | 25.3 s | 24.7 s |
| adc_dc, whole bench | 882.9 s | 894.3 s | 904.3 s |

The runs were made on the shared eight-core machine, pinned to two cores. adc_dc at tt and ss_cold ran side by side with BOULE_JOBS=1, so each ran its code-step run first and its transient after it. adc_dc at ff_hot ran beside the model bench at tt and then at ss_cold, both with BOULE_JOBS=1. The model bench at ff_hot ran alone with two runs side by side. The model bench took 7.6 to 7.9 CPU minutes, against 10.1 to 11.0 in the two-core CI run of commit d7f44f3, although it now has one more run and the ramp no longer steps the code after its last sample. Costs on a shared machine differ from run to run (the ramp's analysis took 82 and 84 s in two earlier runs of this tree at tt and 44 s in the final one), so that is not a measured saving.

## Comparator deck with a lumped load

The comparator bench is now a command bench, `benches/comparator.py`, which writes its decks from the text of `benches/comparator.sp` and the netlist that the sign-off command passes. The nominal run at each corner keeps the held array with its 304 drivers for the search, the loop, the residue and the noise runs. In a mismatch sample, which the bench knows from SIGNOFF_SEED and from `MC_MM_SWITCH=1` in the header (it stops where the two disagree), each top plate is loaded by one capacitor, the sum of every extracted capacitor on that plate (237.245 fF on topp and 237.240 fF on topn), and only the offset search runs. The row comparator_offset_sigma is the only one with samples. The residue and noise rows are judged on the nominal run at each corner, which still runs every part of the deck.

### LSB

The deck typed its LSB (1.85 mV) for the 1 LSB loop input, the 0.05 LSB residue and kickback_lsb. The bench now takes a 1024th of the full scale of a code step of the held array, run on its own before the nominal run with the switches holding and the comparator in reset, as in the cdac bench (code 512 while tracking, then 0 and 1023). It gives 1.8680, 1.8696 and 1.8654 mV at tt, ss_cold and ff_hot, against 1.913, 1.915 and 1.910 V of full scale in the cdac bench. The netlist's capacitors alone would give 2.057 mV at tt (166.58 fF of weights over 237.24 fF of top plate), 10% high, because they leave out the switches' and the comparator's capacitance on the top plates. The step costs 3,107 Newton iterations at tt, against 35,100 for the rest of the nominal run. Reading each code 9.9 ns after its step instead of 19.9 ns gave the same full scale (1.9128038 against 1.9128037 V) for 14% fewer iterations, and was taken.

### Instance order and the operating point

Every kit transistor draws its mismatch in instance order, so the comparator is now instanced first, the switches next and the array last, and the two loads give the comparator the same draws. With the latch's nodeset alone, the first operating point of that order failed direct Newton and dynamic gmin stepping and ended after true gmin stepping with the SR latch at its metastable point. Only the old order, with the array between the switches and the comparator, converged directly. The nodeset now sets every node of the comparator to its level in reset (first operating point at tt, nominal, vd = 0.5 mV):

| Instance order | Nodeset | Newton iterations | held, heldb at t = 0 |
|---|---|---|---|
| Switches, array, clock request, comparator (old) | latch | 66 | 0, 1.80 V |
| Comparator, switches, clock request, loads, array | latch | 1,715 | 0.863, 0.863 V |
| The same with the lumped load | latch | 1,674 | 0.863, 0.863 V |
| Comparator first, array after the switches | latch | 1,597 | 0.863, 0.863 V |
| Comparator, switches, clock request, loads, array | every comparator node | 36 | 0, 1.80 V |
| The same with the lumped load | every comparator node | 36 | 0, 1.80 V |

With the nodeset, the operating point equals the old one to 1e-10 V on the latch and the register output.

### Array against lumped load

`make comparator-load` (`sweeps/comparator_load.py`, outside CI) runs the 30 samples at tt with the new order through `sweeps/boule_comparator_load.toml`, once with the held array and once with the lumped load, every run of the nominal deck in both, each sample taking the LSB of a code step of its own load. The lumped load steps its weights' share (166.58 fF a half, from the netlist) on a node of its own. Commit 8fe521d, transistors with the CDAC extracted:

| Seed | Offset, array (mV) | Offset, lumped (mV) | Difference (uV) | Noise, array (uV) | Noise, lumped (uV) | Residue, array | Residue, lumped |
|---|---|---|---|---|---|---|---|
| 1 | -7.4170 | -7.4072 | 9.8 | 204.20 | 204.20 | 1 | 1 |
| 2 | 2.3291 | 2.3193 | -9.8 | 202.32 | 202.32 | 1 | 1 |
| 3 | -1.4209 | -1.4014 | 19.5 | 202.59 | 202.59 | 1 | 1 |
| 4 | 8.0420 | 8.0420 | 0.0 | 198.96 | 198.96 | 1 | 1 |
| 5 | 2.2705 | 2.2119 | -58.6 | 202.48 | 202.48 | 1 | 1 |
| 6 | 0.9424 | 0.9521 | 9.8 | 202.28 | 202.28 | 1 | 1 |
| 7 | -1.3721 | -1.3623 | 9.8 | 200.58 | 200.58 | 1 | 1 |
| 8 | -2.2510 | -2.2705 | -19.5 | 200.35 | 200.35 | 1 | 1 |
| 9 | 9.0381 | 9.0283 | -9.8 | 200.38 | 200.38 | 1 | 1 |
| 10 | -4.1162 | -4.1162 | 0.0 | 204.75 | 204.75 | 1 | 1 |
| 11 | -3.1201 | -3.1104 | 9.8 | 199.64 | 199.64 | 1 | 1 |
| 12 | -1.0205 | -1.0205 | 0.0 | 201.52 | 201.52 | 1 | 1 |
| 13 | 6.1865 | 6.1768 | -9.8 | 198.30 | 198.30 | 1 | 1 |
| 14 | -2.7783 | -2.7686 | 9.8 | 200.63 | 200.63 | 1 | 1 |
| 15 | -1.0889 | -1.1182 | -29.3 | 200.45 | 200.45 | 1 | 1 |
| 16 | 5.6104 | 5.5908 | -19.5 | 193.71 | 205.07 | 1 | 1 |
| 17 | -2.6514 | -2.6611 | -9.8 | 200.24 | 200.24 | 1 | 1 |
| 18 | -4.9756 | -4.9854 | -9.8 | 198.15 | 198.15 | 1 | 1 |
| 19 | -2.3584 | -2.3486 | 9.8 | 200.31 | 200.31 | 1 | 1 |
| 20 | 0.2588 | 0.2588 | 0.0 | 199.77 | 199.77 | 1 | 1 |
| 21 | 1.9971 | 1.9775 | -19.5 | 198.21 | 198.21 | 1 | 1 |
| 22 | -2.9248 | -2.9053 | 19.5 | 201.06 | 201.06 | 1 | 1 |
| 23 | 0.0439 | 0.0342 | -9.8 | 200.43 | 200.43 | 1 | 1 |
| 24 | -1.8213 | -1.8213 | 0.0 | 202.56 | 202.56 | 1 | 1 |
| 25 | -3.4033 | -3.3740 | 29.3 | 201.78 | 201.78 | 1 | 1 |
| 26 | -8.8916 | -8.8916 | 0.0 | 199.68 | 199.68 | 1 | 1 |
| 27 | -10.3369 | -10.3369 | 0.0 | 202.04 | 202.04 | 1 | 1 |
| 28 | 1.9287 | 1.9287 | 0.0 | 200.34 | 200.34 | 1 | 1 |
| 29 | 6.6260 | 6.6455 | 19.5 | 200.35 | 200.35 | 1 | 1 |
| 30 | -0.8838 | -0.9131 | -29.3 | 200.42 | 200.42 | 1 | 1 |

| Load | Offset mean | Offset sigma | Noise mean | Residue right | LSB mean | CPU a sample | ngspice analysis a sample |
|---|---|---|---|---|---|---|---|
| Array, every run | -0.585 mV | 4.613 mV | 200.62 uV | 30 of 30 | 1.8680 mV | 81.3 s | 71.0 s |
| Lumped, every run | -0.588 mV | 4.609 mV | 200.99 uV | 30 of 30 | 1.8680 mV | 22.6 s | 18.3 s |
| Lumped, search alone (the bench) | -0.588 mV | 4.609 mV | | | | 17.9 s | 14.3 s |

Eight offsets are the same, 21 moved by one to three steps of the search (10 to 29 uV), and seed 5 by six steps (59 uV). Seed 5 with half the step ceiling gave 2.2607 mV with the array and 2.2217 mV lumped, so its difference is the load's and not the solver's. noise_uv is the same in 29 samples. In seed 16 the integration time crossed a point of the noise analysis's frequency grid (20 a decade), which moved noise_uv by one grid step, from 193.71 to 205.07 uV. The offsets of the bench's samples are those of the lumped run to the last digit.

The reported sigma is now 4.61 mV (`signoff sim signoff/boule.toml comparator --corner tt`, commit 63b19ff, lumped load), from a new fixed-seed sample set. The old 5.79 mV came from the old order, where the array's 304 drivers drew ahead of the comparator, so the two sets share no draws. The same seeds give 4.613 mV with the array.

### CPU

One sample of the old deck (array, every run) took 68.6, 93.5, 78.9 and 70.0 CPU s for seeds 1 to 4 on this machine, against 71 s in the two-core CI run. A sample now takes 17.9 s (14.5 to 23.6 s). The model bench's comparator run (below) fell from 86, 116 and 96 CPU s to 21, 16 and 21 s at tt, ss_cold and ff_hot. The nominal runs cost as before: at tt the old deck took 37,290 Newton iterations and the new bench 38,207 (35,100 and 3,107 for the code step), and side by side on two cores the old deck took 63, 89 and 87 CPU s and the bench 89, 72 and 77 s at tt, ss_cold and ff_hot, a spread that is the machine's.

### Nominal figures

Before is the deck of commit 890ba06, after the bench of commit 63b19ff (`signoff sim signoff/boule.toml comparator --corner tt,ss_cold,ff_hot`, one corner at a time), and the noise reference the deck of commit 890ba06 rerun at reltol 1e-5:

| Figure | tt before, after, reltol 1e-5 | ss_cold before, after, reltol 1e-5 | ff_hot before, after, reltol 1e-5 |
|---|---|---|---|
| offset_mv | -0.0049, -0.0049, -0.0049 | 0.0049, -0.0049, 0.0049 | -0.0049, -0.0049, -0.0049 |
| resolve_ns | 3.3002, 3.3008, 3.2874 | 4.3188, 4.3200, 4.3093 | 2.5737, 2.5735, 2.5630 |
| clock_delay_ns | 3.2393, 3.2389, 3.2270 | 4.6918, 4.6923, 4.6853 | 2.2759, 2.2760, 2.2621 |
| kickback_lsb | 5.41e-5, 5.35e-5, 5.41e-5 | 3.78e-4, 2.67e-4, 6.0e-14 | 1.62e-4, 2.68e-4, 5.41e-5 |
| residue_ok | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| residue_delay_ns | 3.5360, 3.5349, 3.5287 | 4.5938, 4.5994, 4.5833 | 2.8098, 2.8097, 2.8009 |
| noise_uv | 201.31, 201.31, 201.31 | 160.35, 160.35, 160.35 | 246.36, 246.36, 246.36 |
| LSB (mV) | 1.85 typed, 1.8680, 1.85 typed | 1.85 typed, 1.8696, 1.85 typed | 1.85 typed, 1.8654, 1.85 typed |

Every change lies inside the band that reltol 1e-5 opens (up to 14 ps on the times, 4e-4 LSB on the kickback). The offset at ss_cold moved by one step of the search. kickback_lsb at tt fell by 1% because the LSB is now 1.868 mV.

### Model bench

The model bench needs the comparator's offset and noise alone. Its run now takes the lumped load and, in place of the loop and residue runs, one 9 ns decision 1 LSB above the trip point for the integration time of the noise estimate, with the LSB of a code step of the lumped load. The parameters are unchanged (before from the deck of commit 890ba06 as the model bench ran it, after from the model bench's comparator run of commit ad45c9a, each at its corner):

| Corner | Offset before, after | Noise before, after | CPU before, after |
|---|---|---|---|
| tt | -0.0049, -0.0049 mV | 201.31, 201.31 uV | 86.3, 20.7 s |
| ss_cold | 0.0049, -0.0049 mV | 160.35, 160.35 uV | 116.2, 15.6 s |
| ff_hot | -0.0049, -0.0049 mV | 246.36, 246.36 uV | 95.5, 21.4 s |

### Levers

| Lever | Run | Result | Taken |
|---|---|---|---|
| Lumped load in the samples | 30 samples, above | sigma 4.613 to 4.609 mV, 81.3 to 22.6 CPU s a sample | yes |
| Search alone in the samples | the bench's 30 samples against the lumped run with every run | same offsets, 22.6 to 17.9 CPU s a sample | yes |
| Nodeset of every comparator node | first operating point at tt | 36 Newton iterations instead of 1,715, no metastable latch | yes, needed by the order |
| Code step read after 9.9 ns | nominal at tt | same full scale, 14% fewer iterations | yes |
| `alter` of vinp and vinn in place of `alterparam` and `reset` | seeds 1 to 4, lumped, search alone | same offsets, 24,490 to 24,952 iterations against 24,485 to 24,907, no CPU gain | no |
| Step ceiling 50 ps | seeds 1 to 4, lumped, search alone | 26,029 to 26,835 iterations (more rejected steps), seeds 1 and 4 moved one step | no |
| Step ceiling 12.5 ps, as a reference | seeds 1 to 4, lumped, search alone | 33,233 to 33,315 iterations, seed 4 moved one step | |

Once the operating point takes 36 iterations, a reset costs little, and the search's transients are what is left (about 1,900 iterations each).

## Bench-only cells and merged fingers in the control's view

A conversion's CPU time follows the number of transistors evaluated at each step, about 0.04 to 0.05 CPU s a MOSFET a conversion, and the flattened converter held 876 MOSFETs. Two changes of the control's co-simulated view take 246 of them out, and neither is a change of the circuit.

- The pins that only the bench drives (sample, rst_n, test, force0 to force9) lose their buf_1 cells, and the outputs that only the bench loads (data0 to data9, eoc, decision) lose their buf_2 cells: 52 and 72 MOSFETs. Each bridge carries the removed cell's delay at its corner instead, from ngspice runs of the kit cells as the bench drives and loads the pins (`boule/pin_cells.py`, run by `flow/allowance.py` for the sign-off corners and by `rtl/cosim_delays.py` for the crossings). ready and comp keep their buf_1, which load the comparator, and the dac lines and clkreq keep their port cells.
- The twenty dac-line buf_4 and the clkreq buf_2 are the kit's cells with their identical parallel fingers as one device with m (`rtl/boule_port_cells.spice`, written by `rtl/gen_port_cells.py` from the kit's netlist): 10 devices become 4 in a buf_4 and 6 become 4 in a buf_2, 122 MOSFETs in all. The kit's transistor is a subcircuit whose mult parameter only scales its mismatch term, so the merged lines carry both m and mult. They are exact where no mismatch is drawn, which holds in every whole-converter run of sign-off. A mismatch run (`make mismatch`) gets other draws for these cells than before, and as the control is the last instance of boule_adc, no other block's draws move.

The flattened converter now holds 630 MOSFETs, and the circuit equations of the adc_dc deck went from 4,851 to 3,571.

### Merged cells against the kit's

`make port-cells` (`sweeps/port_cells.py`) runs a kit cell and its merged copy side by side in one deck at tt, ss_cold and ff_hot (kit models through `.lib`, reltol 1e-5, 1 ps step ceiling): buf_4 into 120 fF and buf_2 into clkreq's and2b_1 and 3 fF, from the output bridge's 50 ps ramp. Delays, 10 to 90% edges and the charge drawn from each cell's own supply came out identical to the last of ten printed digits at all three corners (commit cdaf94b):

| Corner | Cell | Delay rise, fall | Edge rise, fall | Supply charge |
|---|---|---|---|---|
| tt | buf_4 | 291.154, 225.278 ps | 472.195, 201.249 ps | 241.693 fC |
| tt | buf_2 | 73.868, 100.746 ps | 46.689, 34.243 ps | 26.139 fC |
| ss_cold | buf_4 | 477.826, 325.277 ps | 763.393, 254.122 ps | 216.143 fC |
| ss_cold | buf_2 | 111.083, 167.528 ps | 70.772, 47.348 ps | 22.640 fC |
| ff_hot | buf_4 | 247.062, 186.962 ps | 396.983, 173.818 ps | 267.556 fC |
| ff_hot | buf_2 | 59.068, 73.420 ps | 40.747, 29.642 ps | 30.938 fC |

The run prints the output nfet's m (1 in the kit's cell, 4 in the merged one). The same deck with m taken off the merged lines gave a 921 ps rising delay for the buf_4 at tt, so ngspice does apply the m on the kit's subcircuit.

### Whole converter

`signoff sim signoff/boule.toml adc_dc --corner C` on the landed tree (commit 890ba06) and on the new view, each pair of tt and ff_hot started side by side under `taskset -c 5,6,7` on the shared eight-core machine. The numerical noise comes from the landed tree with half the 20 ns step ceiling (10 ns, a one-line change not committed). CPU is the bench's child-process time, which is ngspice's analysis time within a second.

| Run | Corner | Commit | Codes | conv_ns | code_err_lsb | vref_droop_lsb | agree_lsb | offset_lsb | CPU s | CPU s a conversion |
|---|---|---|---|---|---|---|---|---|---|---|
| Landed | tt | 890ba06 | reference | 73.726 | 0.54038 | 0.015071 | 1 | 0 | 1,145 | 67.2 |
| New view | tt | cdaf94b | same | 73.730 | 0.54038 | 0.015140 | 1 | 0 | 750 | 44.0 |
| Landed, 10 ns ceiling | tt | 890ba06 | two differ | 73.734 | 0.54038 | 0.014012 | 1 | 0 | 797 | 46.8 |
| Landed | ss_cold | 890ba06 | reference | 103.33 | 0.56331 | 0.0098351 | 0 | 0 | 1,171 | 68.8 |
| New view | ss_cold | 14b5677 | same | 102.84 | 0.56331 | 0.010313 | 0 | 0 | 710 | 41.7 |
| Landed, 10 ns ceiling | ss_cold | 890ba06 | same | 102.83 | 0.56331 | 0.010153 | 0 | 0 | 817 | 48.0 |
| Landed | ff_hot | 890ba06 | reference | 54.474 | 0.51545 | 0.029694 | 1 | 0 | 780 | 45.7 |
| New view | ff_hot | 2c5684c | same | 54.481 | 0.51545 | 0.029802 | 1 | 0 | 581 | 34.1 |
| Landed, 10 ns ceiling | ff_hot | 890ba06 | two differ | 54.480 | 0.51545 | 0.029984 | 1 | 0 | 951 | 55.9 |

The simulated files are the same in commits cdaf94b, 14b5677 and 2c5684c. The new view gave the landed tree's sixteen codes at all three corners. The inputs at codes 200 and 830 are the two that move with the solver: at tt the landed tree gives 202 and 828 and its 10 ns run 203 and 827, and at ff_hot the other way round. model_full_scale_v was the same to its printed digits (1.9174, 1.9252 and 1.9091 V). conv_ns moved by 0.004, -0.49 and 0.007 ns, and the 10 ns run moved it by 0.008, -0.50 and 0.006 ns. The ss_cold figure is the longest of sixteen conversions between 99.5 and 102.8 ns, and it moves with the solver as much as with the view. vref_droop moved by 0.00007, 0.00048 and 0.00011 LSB at tt, ss_cold and ff_hot, and the 10 ns run moved it by 0.00106, 0.00032 and 0.00029 LSB.

The pair started together at tt took 750 against 1,145 CPU s (34% less), and the pair at ff_hot 581 against 780 CPU s (26% less). The load from other runs on the machine changed while they ran, so these shares carry several percent of spread. The per-conversion figures are far above the 36 to 38 CPU s of an idle machine for the same reason.

The first 1.5 us of the same tt deck (reset and three conversions), in both forms, run twice as a pair side by side (ngspice alone, outside the sign-off command): the landed view took 158.2 and 165.0 s of analysis, the new one 105.9 and 85.3 s, with 6,777 and 6,866 accepted steps. The same deck thus varies by up to a fifth from one run to the next on this machine, and every comparison here is between runs that shared their load.

`signoff sim signoff/boule.toml adc_ripple --corner tt` on the new view (commit 2c5684c) converted mid-scale to 512 quietly and in all sixteen conversions under ripple at both 1.68 V and 1.92 V (ripple_dev_lsb 0, as in CI), in 555 and 604 CPU s for eighteen conversions each.

`signoff sim signoff/boule.toml weights --corner tt` gave weight_err_lsb 0.046319 on the new view (commit 2c5684c, 566 CPU s) against 0.046047 on the landed tree (commit 890ba06, 999 CPU s, one run at a time and not beside the other, so the CPU figures do not compare). Eight of the nine thresholds came out the same within 0.7 uV. The threshold at code 528 moved by one search step, 0.082 mV, because its estimate moved by 6.4 uV: the bisection's first test conversion sits on the estimate, and the true threshold lay between the two estimates. Bit 4's test-pin weight therefore reads 15.992 instead of 16.035 LSB. Rerun alone from the bench's decks, the landed tree's second estimate run at code 528 moves its residue by 8.5 uV at reltol 1e-5, and at reltol 1e-5 the two views give residues 0.07 uV apart (-4.42 and -4.35 uV), so the move is within the bench's numerical noise. The first bisection runs keep their decisions at reltol 1e-5 on both views. The landed tree with reltol 1e-5 in every weights run (estimates and bisection) and the 10 ns ceiling stopped with the threshold of code 992 outside its window, so no whole tighter run of this bench exists.

No third lever was taken. Device bypass, the one solver setting that skips transistor evaluations, had already lost more in time points than it saved (Cost of a conversion), and the remaining devices are in design blocks, the loop clock stage and the two input cells that load the comparator.

## CI time after the curve and the device count

The landed tree's CI did not fit a two-core machine (CI time on two cores), so this round took the levers whose effect had been measured: the comparator's mismatch samples on the lumped top-plate load (Comparator deck with a lumped load), the bench-only cells out of the control's view and the port cells' fingers merged (Bench-only cells and merged fingers in the control's view), and the same merged buf_4 holding the code of the model bench's records. It also added work: the code-step runs of the model bench and adc_dc (The model's top-plate curve from a block run) and the comparator's code step for its LSB.

Since machines differ in speed by about half again, the budget is set against the landed tree on the same machine. Two clean clones, each with an empty HOME, ran `.ci/run` at the same time on the eight-core development machine, each pinned to two cores of its own and timed by `/usr/bin/time -v`:

| Run | Commit | Wall | User time | System time | Result |
|---|---|---|---|---|---|
| Landed tree, `taskset -c 2,3` | 890ba06 | 122.4 min | 237.2 CPU min | 1.7 CPU min | green, SIGNOFF OPEN for boule (20 of 23 spec items) |
| This design, `taskset -c 0,1` | bc7f5b6 | 72.2 min | 137.9 CPU min | 1.5 CPU min | green, SIGNOFF OPEN for boule (21 of 23 spec items) |

The user time came to 58% of the landed tree's, against the 70% of the budget, and the pinned run to 72.2 minutes, against 100. The landed tree ran beside this design for the whole of this design's run and alone for its last 50 minutes, so if anything it had the lighter load. The per-bench table is in the README (CPU time). The whole-converter conversions went from 155 to 98 CPU minutes, the comparator from 41 to 13, and the model bench from 26 to 17.

The landed tree's own pinned run took 122.4 minutes on this machine, over CI's 120, which agrees with the 146.1 minutes that the landing measured on a slower machine.

A conversion's cost was measured once more after CI, with nothing else on the machine: `signoff sim signoff/boule.toml adc_dc --corner tt` in both clones at the same time, each pinned to two cores. The landed tree took 930.3 CPU s for its 17 conversions (54.7 s each), and this design 543.5 s (32.0 s each) and 17.1 s for its code-step run beside them, with the same sixteen codes. The plan's budget of 25 CPU s a conversion was set on an idle machine where the landed tree took 36 to 38 s, about two thirds of its cost. This design takes 58% of the landed tree's cost on the same machine, which is about 22 s on that one, so the budget is taken as met. This machine is slower than that one by about half again, and a conversion of this design was not timed on that machine.

## VREF droop at the comparator clock edges

adc_dc read VREF at the rising edges of ready, against VREF 1 ns before the sampling edge, and gave 0.030 LSB at ff_hot. Ready rises about 1.3 ns after the comparator clock at ff_hot, once the latch holds a decision that it has already taken, and by then VREF has recovered. The comparator starts to evaluate the top plates at the rising edge of its clock, and the bottom plates at VREF carry any dip of VREF onto them, so the specification's droop at the decisions is VREF just before each comparator clock edge. adc_dc now reads it there (20 ps before each rising edge, as for the model's held plates), against VREF at the sampling edge of the same conversion, and prints the ready-edge reading beside it for the log. The project's row vref_droop_clock_edges keeps this reading in `signoff/boule.toml`.

On the design of commit 9befbf6, `signoff sim signoff/boule.toml adc_dc --corner ff_hot` gave 0.210 LSB at the clock edges against 0.0298 LSB at the ready edges, with the same sixteen codes. The 160 clock edges all read between 0.160 and 0.210 LSB, the first decision of every conversion 0.183 LSB, before any bottom plate has switched in it. That meets the 0.25 LSB limit but not the plan's 0.2 LSB. The same deck with the control as its synthesized kit-cell netlist, in place of the co-simulated view, gave 0.292 LSB on four of the inputs (codes 10, 455, 700 and 1013; a one-off run outside the benches, 1,276 CPU s), over the limit: there the second decision adds the tail of the DAC's own switching, 0.22 to 0.29 LSB.

Cause: the loop clock stage's replica finger driver (`xfp`) and its settling-margin pull-up (`xmp`) ran from vref. A meter in their supply (one-off run at ff_hot, input at code 455) gave 71 fC at each decision, 54 fC of it in the last nanosecond before the comparator clock, which the margin stage itself fires, and 721 fC over a 500 ns period. The same four-input run with the two devices on an ideal 1.5 V source of their own gave 0.031 LSB.

Fix: the stage's two devices run from vrep, VREF through a 2 kohm high-resistance poly resistor into 10.6 pF of its own (one MIM plate over two MOS units, in the VREF decap block), a 21 ns time constant. vref then gives the stage's charge back spread over the following decisions, at most 12 uA through the bond wire, instead of 54 fC in the last nanosecond before each edge. vrep sags by up to 24 mV within a conversion at tt and ff_hot, which only slows the replica and lengthens its margin, and is back at vref within 0.01 mV at each sampling edge. The StrongARM, its SR latch and ready detector, the drivers on VREF, the decoupling behind the bond wire and the VREF pin are as they were, and the comparator keeps its devices in the same order, so its mismatch draws do not move. The filter sits in the decap block, not in the comparator, so that the comparator deck, which instances the comparator first and the switches after it, keeps the draws of its offset samples.

The filter was chosen on one-off runs of the adc_dc deck cut to the discarded conversion and four inputs (codes 10, 455, 700 and 1013) at ff_hot, outside the benches, the largest reading just before the clock edges:

| Supply of `xfp` and `xmp` | Co-simulated control | Longest conversion |
|---|---|---|
| vref (design of commit 9befbf6) | 0.204 LSB | 54.58 ns |
| ideal 1.5 V source of their own | 0.031 LSB | 54.37 ns |
| ideal 1 kohm into ideal 2 pF | 0.147 LSB | 54.57 ns |
| ideal 1 kohm into ideal 20 pF | 0.062 LSB | 54.58 ns |
| ideal 2 kohm into ideal 10 pF | 0.059 LSB | 54.78 ns |
| ideal 5 kohm into ideal 10 pF | 0.051 LSB | 54.87 ns |
| kit poly 2.0 kohm into 10.6 pF of kit MIM and MOS (the design) | 0.069 LSB | 54.67 ns |

The time constant sets the result: 1 kohm with 20 pF and 2 kohm with 10 pF are alike, and a larger one gains little, since the whole conversion's charge still crosses the bond wire's 5 ohm. The same four inputs with the design's filter gave 0.137 LSB at ff_hot with the control as its synthesized kit-cell netlist (0.292 LSB before; what is left is the DAC's own tail at the second decision), 0.128 LSB at ff, 85 C with both supplies centred at 1.68 V and carrying 50 mV of 1.37 MHz ripple (0.307 LSB before; the co-simulated control with the ff_hot bridge delays), and 0.084 LSB at tt (0.167 LSB before). The kit cells with their extracted layout parasitics were not run.

`signoff sim signoff/boule.toml adc_dc` at each corner, sixteen inputs, on the design of commit 9befbf6 with the new reading (before) and on the filtered stage (after):

| Corner | Design | Codes | conv_ns | code_err_lsb | VREF at the clock edges | VREF at ready, log only | agree_lsb |
|---|---|---|---|---|---|---|---|
| tt | before | reference | 73.730 | 0.5404 | 0.168 LSB | 0.015 LSB | 1 |
| tt | after | 455 gives 456 | 73.926 | 0.5494 | 0.094 LSB | 0.048 LSB | 1 |
| ss_cold | before | reference | 102.84 | 0.5633 | 0.129 LSB | 0.010 LSB | 1 |
| ss_cold | after | 455 gives 456 | 105.23 | 0.5284 | 0.071 LSB | 0.039 LSB | 0 |
| ff_hot | before | reference | 54.481 | 0.5155 | 0.210 LSB | 0.030 LSB | 0 |
| ff_hot | after | 200 gives 202 for 203 | 54.670 | 0.4965 | 0.067 LSB | 0.056 LSB | 1 |

The one code that moves at each corner is an input whose search straddles a threshold, where a dip of 0.1 to 0.2 LSB decides it; the input at code 200 is one of the two that moved with the solver before (Bench-only cells and merged fingers in the control's view). At ff_hot the model now differs from the transistors by 1 LSB at the inputs at codes 200 and 455, at the row's limit, where it gave 0 before; at ss_cold it agrees on all sixteen. The ready-edge reading rose, because vref now refills vrep through the bond wire after each decision, but it stays below the clock-edge reading at every corner. The sag slows the replica: the nine periods between clock edges grew by 0.2 ns in all at tt and 1.0 ns at ss_cold (means over the sixteen conversions, from the same runs), and the longest conversion by 0.2, 2.4 and 0.2 ns at tt, ss_cold and ff_hot. The ss_cold figure is the longest of sixteen, and moved by 0.5 ns with the solver alone before. The runs at tt and ss_cold before were made on a worktree of commit a66764e beside the runs after; their CPU times are not compared, since other runs shared the machine.

## Span thresholds in the outer quarter of the weights window

The two-core CI run of commit 46aeefc stopped the weights bench at tt: "the thresholds of codes [32, 992] lie outside the window around their estimates". The thresholds themselves had hardly moved: -909.501 and 909.527 mV on the filtered loop stage against -909.513 and 909.544 mV before it (`signoff sim signoff/boule.toml weights --corner tt` and the two-core CI run of commit 9befbf6). Their estimates had moved by 0.075 and 0.072 mV (0.04 LSB) away from mid-scale. The estimate takes the residue on the top plates at the comparator's clock edge, while the comparator decides over the following nanosecond. Before, the loop stage held VREF low at the clock edge, so the residue read there carried a dip like the one that the comparator's own kick on VREF makes while it decides; at the span codes nearly every bottom plate of one half sits at VREF and follows it. With the stage on vrep only the kick after the edge is left, which the residue at the edge does not see, and both thresholds came out in the outer quarter of the ±0.094 LSB window. The bench failed every threshold whose bisection never moved one edge of its window, which is also every threshold in the outer quarter inside it.

Fix: such a threshold gets one more test conversion at that edge of the window, and the bench fails only if the decision there goes the same way as in every step. On the filtered stage the edge runs put both span thresholds inside the window, and weight_err_lsb is 0.046354 LSB at a resolution of 0.046875 LSB, in 38 runs (`signoff sim signoff/boule.toml weights --corner tt`, 1,074 CPU s on four cores) against 0.046319 LSB in 36 runs in the CI run of commit 9befbf6. The window and the steps are as they were.
