# Crossing runs

The corners of the sign-off cover tt, ss_cold and ff_hot. The supply and process ranges allow more combinations, so each block's shortest bench is also run at the crossings below, outside CI. This page records the runs made so far. The whole list of crossings is not complete yet, and the remaining runs stand in `signoff/pending` under the key `crossings`.

## Comparator and loop clock stage

`benches/comparator.sp` with the CDAC estimate as its source, schematic with wire-load estimates, run with plain ngspice on copies of the deck whose model section, temperature and supplies were changed. The required delay is the ready-to-finger path (input cell, conv gate, register, mux, port cell, VREF driver into one finger) settled to 0.1 LSB of a 256 LSB step, simulated from the kit's cells as transistors at the same conditions.

| Process, temperature | vdda / vddd (V) | Clock delay (ns) | Required (ns) | Margin (ns) | Resolve (ns) | 0.05 LSB residue |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.80 / 1.80 | 2.08 | 1.31 | 0.77 | 2.60 | right, one ready |
| ss, -20 C | 1.62 / 1.62 | 3.48 | 1.94 | 1.54 | 3.65 | right, one ready |
| ff, 85 C | 1.98 / 1.98 | 1.43 | 0.99 | 0.44 | 2.03 | right, one ready |
| tt, 27 C | 1.98 / 1.62 | 2.27 | 1.44 | 0.83 | 2.57 | right, one ready |
| tt, 27 C | 1.62 / 1.98 | 1.98 | 1.24 | 0.74 | 2.69 | right, one ready |
| ss, -20 C | 1.98 / 1.62 | 3.52 | 1.93 | 1.59 | 3.47 | right, one ready |
| ss, -20 C | 1.62 / 1.98 | 3.15 | 1.58 | 1.57 | 3.65 | right, one ready |

Two more crossings were run through `signoff sim signoff/boule.toml comparator --corner CORNER --at vdd=V --samples 0`, which moves both supplies together. Their required delay was not simulated.

| Process, temperature | vdda / vddd (V) | Clock delay (ns) | Resolve (ns) | 0.05 LSB residue | Noise estimate (uV) |
|---|---|---|---|---|---|
| ss, -20 C | 1.98 / 1.98 | 3.18 | 3.47 | right, one ready | 163 |
| ff, 85 C | 1.62 / 1.62 | 1.50 | 2.07 | right, one ready | 255 |

At ss, -20 C with both supplies at 1.98 V the clock delay shrinks by only 9% from its 1.62 V value, while the register path that it must cover is faster there than at 1.62 V.

The clock stage's driver section runs from VREF like the real drivers, so its delay does not shrink with vddd while the DAC settles at the speed that VREF gives it.

Not run yet:
- sf and fs at both temperature ends, for the comparator, the drivers and the switch
- ss at 85 C and 1.62 V, ff at -20 C and 1.62 V
- the whole converter at ss, -20 C with both supplies at 1.98 V, with inputs near the quarter-scale thresholds
- res and cap corners against typical transistors
- the whole converter at split supplies
