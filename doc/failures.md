# Design failures

Each entry is a failure met while designing, with its cause and the fix taken, or the reason it is still open.

## Sample switch on-resistance at ss_cold

The transmission gate reaches 128 kohm near a 0.9 V input at ss_cold and 3.96 kohm at worst at tt, against the plan's 1 kohm. At ss, -20 C and 1.62 V the two thresholds with body effect add up to more than the supply, so both devices are barely on at mid-range. Widening does not help enough, because the switch capacitance eats into the attenuation. Tracking was lengthened to 200 ns, the most that a 300 ns conversion window allows at 2 MS/s. A bootstrapped nfet gate or a bulk-switched pfet would fix it, and both go beyond the plain transmission gate of the specification, so the row stays open until that is decided.

## Top plate to substrate above budget

The comb and spines give 11.3 fF to substrate against the 6 fF line of the top-plate table. The finger space had to widen to 0.21 um for the via2 pads, and the met3 spines have open edges. The end-dummy rows now see the top plate on one side only (6 fF instead of 12 fF), which offsets it, so the total stays near 255 fF and the estimated attenuation is 0.653 at ss_cold.

## Negative finger shorter than planned

The negative finger is 5.3% of the row instead of about 7%. The pad and spine ends add the same length to every pair, so the length difference was raised to hold the unary weight ratio at 0.855.

## Slow cdac bench

The first cut of the cdac bench took 70 s because `.tran 20p` capped every step at 20 ps. A 0.1 ns step with a shorter timeline brought it to about 10 s of analysis.

## Measure on a differential node

A `.meas` on `v(topp,topn)` failed when only single nodes were saved. Each top plate is measured on its own and combined in a `.meas param`.
