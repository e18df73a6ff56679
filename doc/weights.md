# Test-pin weights

The weights bench measures the weights of bits 0 to 5 (the five binary bits and one MSB unit) as a tester would, through the test pin, and compares them with the weights of the finger capacitances of the netlist that it simulates. Each weight is the threshold of code 512 + 2^k less that of code 512, divided by the LSB of the span between the thresholds of codes 32 and 992. The row is test_pin_weights, at most 0.25 LSB at tt.

## Search

Every run holds one test conversion straight after reset, at the tester's 150 ns period with 100 ns of tracking, so no threshold depends on the runs before it or beside it.

- Estimate: two runs at default tolerances. Each moves the input by the differential top-plate residue at the comparator's clock edge. The second removes the residue's gain error, which leaves the span codes 0.03 to 0.045 LSB off after one run.
- Bisection: the test pin's decision, at reltol 1e-4, vntol 1e-6 and chgtol 1e-15, halves a window of 0.09375 LSB each side of the estimate in two steps. The threshold is the middle of the last interval, so the resolution is 0.047 LSB.
- A threshold that every step put on the same side lies in the outer quarter of the window or beyond it. One more test conversion at that edge of the window tells which: the bench fails unless the decision there goes the other way.

The nine runs of each step go side by side, as many at a time as the bench has cores (`taskset` is followed), so 36 runs take four rounds of nine on a machine with nine cores or more. The edge runs, one for each threshold in an outer quarter, come after them.

## Known-answer runs

The search was cut from three bisection steps over 0.1875 LSB each side (45 runs) to two steps over half that window (36 runs). In the three-step search every threshold came out in one of the two intervals beside its estimate, so the outer part of the window was never used. Two steps over half the window test the estimate and the inputs 0.047 LSB either side of it, which are the inputs that decided the three-step search.

We also tried, in a version of the bench that was not kept, a single estimate for the codes whose first residue was under 1 LSB (all but the span codes), which would have taken 29 runs. Its estimates moved by 1 to 3 uV from the two-run ones, and five thresholds moved by one step of the resolution, because the first decision of the bisection is taken at the estimate itself and the thresholds lie within a few microvolts of it. The weights then differed from the three-step search by up to 0.091 LSB, over the 0.05 LSB that we allow between the two searches, so that search is not used.

All runs are at tt on 25 December 2026, with three runs side by side on the shared eight-core machine at load averages of 3 to 9. The estimate netlist stands in for the drawn array in `make weights-estimate` (`WEIGHTS_CDAC=boule_cdac_estimate signoff sim signoff/boule.toml weights --corner tt`), and its weights are known exactly. The switch, comparator and VREF decap are schematics, and the control is co-simulated. The three-step search is that of commit 97ab20d and the two-step search that of commit aba2055.

| Bit | Estimate capacitances (LSB) | Three steps, 45 runs | Two steps, 36 runs | One estimate at most codes, 29 runs |
|---|---|---|---|---|
| 0 | 1.000 | 1.000 | 1.000 | 1.000 |
| 1 | 2.000 | 2.000 | 2.000 | 2.000 |
| 2 | 4.000 | 3.954 | 3.954 | 4.045 |
| 3 | 8.000 | 8.000 | 8.000 | 8.046 |
| 4 | 16.000 | 15.954 | 15.954 | 16.000 |
| 5 | 32.000 | 31.954 | 31.954 | 32.045 |
| Largest error against the capacitances | | 0.046 | 0.046 | 0.046 |
| Largest difference from three steps | | | 0.000 | 0.091 |

The two-step search gave the same nine thresholds as the three-step one to the 0.1 uV printed. On the drawn array, extracted with nominal metal (`signoff sim signoff/boule.toml weights --corner tt`, commit aba2055), it gave:

| Bit | Extracted capacitances (LSB) | Test pin, two steps |
|---|---|---|
| 0 | 0.999 | 1.046 |
| 1 | 1.999 | 1.999 |
| 2 | 3.998 | 3.997 |
| 3 | 7.996 | 8.040 |
| 4 | 15.991 | 16.035 |
| 5 | 32.000 | 32.001 |

The largest error is 0.046 LSB against the 0.25 LSB row, with no threshold at the edge of its window. The one-estimate run above shows where the thresholds of the estimate netlist lie. At codes 512, 513, 514, 516 and 544 the first bisection decisions of the two searches went opposite ways at inputs 2 uV apart (the 1 uV step of the deck's source on each pin), so each of those thresholds lies within 0.001 LSB of its estimate. The 0.046 LSB that both arrays read is therefore mostly the search's resolution.

## Run time

ngspice's analysis time counts elapsed time, so it reads high on a loaded machine. The transient time points do not depend on the load.

| Search | Netlist | Runs | Transient time points | ngspice analysis | User time of `signoff sim` |
|---|---|---|---|---|---|
| Three steps | estimate | 45 | 87,595 | 1,365 s | 1,358 s |
| Two steps | estimate | 36 | 62,177 | 958 s | 1,027 s |
| One estimate at most codes | estimate | 29 | 57,866 | 975 s | 1,023 s |
| Two steps | drawn, extracted | 36 | 62,795 | 865 s | 928 s |

An estimate run takes about 610 time points and 12 s, a bisection run about 2,840 time points and 41 s. Nearly all of a bisection run's time points fall in the 10 ns of its one decision, so a shorter run would not save time.
