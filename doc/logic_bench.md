# Control bench around the model

The SAR control is checked inside the real-number model of the converter, which instances `rtl/boule_sar_ctrl.sv` itself and closes the loop with its own comparator and loop clock. The testbench `tests/logic/tb_adc_model.sv` sets the model's weights, top-plate capacitances and VREF by hierarchical reference, keeps its own copy of them, and computes every expected code with an ideal successive-approximation search on the same DAC levels. Comparator noise, offset and kT/C are off, so each answer is exact. The model itself is unchanged.

The level of a code is VREF times the sum, over the bits that differ from code 512, of each bit's weight over its top plate in both halves, with the sign of the bit. The ideal search keeps a trial bit when the input lies above the level of the trial code. Every input is checked to lie at least 1e-4 LSB from each level that the search compares it with, so no case rests on rounding.

The bench drives the model as the model runner does: a 500 ns period with sample high for 200 ns and the input changed 1 ns after sample rises. With the model's loop timing (2 ns clock delay, 0.8 ns resolution, 0.4 ns reset) a decision takes 3.6 ns and a search ends about 35 ns after the sampling edge.

## Checks of every period

- At 100 ns and 199 ns (tracking): dac is 512 and dac_n 511, clkreq and eoc are low, and data still holds the last code read.
- 20 ns after the sampling edge and at 499 ns: no output is unknown.
- 1 ps after every edge of eoc: no output is unknown.
- At 499 ns, for a normal conversion: eoc is high, exactly ten comparator clocks rose, all ten before eoc, and data equals the ideal code.

The outputs checked for unknown or high-impedance bits are dac, dac_n and clkreq of the control and data, eoc and decision of the model.

## Weight sets

| Set | P half | N half | Top plates | Step |
|---|---|---|---|---|
| binary | 0.15 fF x 2^bit | as P | 250 fF each | 1.8 mV |
| uneven | 0.15 fF x (1, 1.96, 4.10, 7.80, 16.3, 31.2, 65.0, 124, 262, 498) | 0.15 fF x (1.05, 1.90, 4.00, 8.10, 15.8, 32.4, 63.1, 129.5, 255, 515) | 250 fF (P), 240 fF (N) | 1.83 mV mean |

VREF is 1.5 V in both. In the uneven set the MSB is 1% lighter than all the bits below it and bit 8 is 2% heavier than the bits below it, so some codes are never reached and others are wider than one step. The ideal search still has one answer for every input that lies off its trial levels. For the binary set the bench also checks its own search against the known answer at each threshold.

## Cases

| Case | What is checked | Result |
|---|---|---|
| Range ends (6 a set) | Inputs at -3 V and +3 V, 10 LSB beyond each end, and mid-code of codes 0 and 1023 | pass |
| Code thresholds (36 a set) | 0.001 LSB either side of the levels of codes 1, 2, 3, 128, 255, 256, 257, 384, 511, 512, 513, 640, 767, 768, 769, 1021, 1022 and 1023 | pass |
| Random inputs (200 a set) | Uniform over full scale and 4 LSB beyond, seed 20250 | pass |
| Test mode (28 a set) | Codes 0, 1, 2, 341, 511, 512, 513, 682, 1022 and 1023 with inputs 0.001 LSB either side, and 8 random codes and inputs. Decision equals the comparison at the forced code, eoc rises after exactly one decision, dac and dac_n carry the forced code from 1 ns after the sampling edge to the end of the period, and dac is 512 while tracking | pass |
| First conversion after reset | Reset released 20 ns into the first period, the conversion of that period is checked like any other | pass |
| Reset during a conversion | rst_n falls while the fifth decision resolves and rises 20 ns into the next period. During reset dac is 512, clkreq, eoc, data and decision are low and no comparator clock rises. The next conversion is right | pass |
| Sample rising during a conversion | Sample rises 27.6 ns after the sampling edge, while the eighth decision resolves. clkreq falls and dac returns to 512 at once, eoc never rises, data keeps the previous code, and the next conversion is right | pass |
| Ready late, after sample rose | The sixth decision resolves for 400 ns, so its ready arrives 120 ns into the next tracking phase. It moves neither dac nor eoc, data keeps the previous code, and the next conversion is right | pass |
| Ready late across the next sampling edge | The sixth decision's ready rises 0.3 ns before the next sampling edge and is still high when sample falls. The next conversion must be right | fails |
| Non-binary weights | Every case above except the four special ones, on the uneven set | pass |

The testbench prints `conversions`, `test_conversions`, `special_cases` and `failures`, with one FAIL line for each failed check. The logic bench prints the same counts, with `failures` split into the cases named in `tests/logic/listed_misses.txt` (`listed_misses`) and all others (`failures`). A run that hangs stops with an error after 1 ms of simulated time and prints no figure.

## Known miss

The case of a ready across the next sampling edge fails on the committed control. The register clock is ready gated by conv, so when conv rises at the sampling edge while a late ready is still high, the gated clock rises and the register stores the stale decision as the MSB of the new conversion. The model's own loop waits for ready to fall before it clocks the comparator, so only nine real decisions follow. In the recorded run the input at code 222 converted to 512 after nine comparator clocks.

The case needs a decision that resolves 200 ns after sample has risen. The model's comparator completes every clocked decision, but in the circuit the rising sample drops clkreq, the clock gate forces the comparator clock low and the StrongARM is reset, so its ready cannot rise that late. We keep the control as it is and keep the case in the bench. It is named in `tests/logic/listed_misses.txt`, and the logic bench prints it as a LISTED line and counts it in `listed_misses`, apart from `failures`.

## Planted fault

`tests/faults/ctrl_hold_without_reset.patch` drives hold from sample alone, so rst_n still clears data and decision but no longer holds the search register. The reset case then sees clkreq high and dac moving during reset, and eoc rising while rst_n is low, so the bench reports failures beyond the known miss. The bench compiles the control from its source, so the fault needs no build step.

## Running

`python3 benches/logic.py` runs the reset test and this bench in Icarus and prints their figures. It exits non-zero if either fails to compile, stops early, or prints a figure twice or not at all, and if the failures count differs from the number of FAIL lines. `signoff sim signoff/boule.toml logic` runs it as the sign-off command does.
