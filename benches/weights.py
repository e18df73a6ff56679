#!/usr/bin/env python3
"""weights: bit weights found through the test pin, against the weights of the finger capacitances."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boule import converter, linearity, weights  # noqa: E402
from boule.converter import Conditions, RunError, report, require  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_dc import cdac_geometry, nominal_lsb  # noqa: E402

# The weights need about 50 uV of resolution on a 0.75 V node, which the default tolerances miss.
OPTIONS = ".options reltol=1e-5 vntol=1e-7 chgtol=1e-17"
WINDOW_LSB = 12  # each side of the nominal threshold; covers the comparator's offset
STEPS = 11
GROUPS = 3  # ngspice runs in parallel, one thread each


def decide_group(conditions, codes, inputs, name):
    """One run of test conversions, one per code, and the raw decision of each."""
    conditions.folder.mkdir(exist_ok=True)
    text = converter.deck(conditions, [0.0, *inputs], name, force_codes=[512, *codes], test=True, options=OPTIONS)
    waves = converter.run(conditions, text, name)
    results = converter.conversions(waves, conditions.vdd)[1:]
    require(len(results) == len(codes), f"{name}: {len(results)} test conversions for {len(codes)} codes")
    require(all(result.code >= 0 for result in results), f"{name}: a test conversion gave no eoc")
    return [converter.value_at(waves["time"], waves["v(decision)"], result.end + 5e-9) > conditions.vdd / 2 for result in results]


def decide(conditions, codes, inputs, step):
    """The decisions of every code at one bisection step, in groups that run side by side."""
    groups = [list(range(len(codes)))[index::GROUPS] for index in range(GROUPS)]
    with ThreadPoolExecutor(max_workers=GROUPS) as pool:
        futures = [pool.submit(decide_group, dataclasses.replace(conditions, folder=conditions.folder / f"group{index}"),
                               [codes[i] for i in group], [inputs[i] for i in group], f"weights_{step:02d}")
                   for index, group in enumerate(groups)]
        answers = [future.result() for future in futures]
    decisions = [False] * len(codes)
    for group, answer in zip(groups, answers):
        for index, above in zip(group, answer):
            decisions[index] = above
    return decisions


def main():
    conditions = Conditions.from_environment()
    lsb = nominal_lsb(conditions.vref)
    codes = weights.search_codes()

    # BISECTION OF EACH THRESHOLD
    # A decision of one means the input lies above the forced code's threshold.
    low = [linearity.ideal_input(code, lsb) - (0.5 + WINDOW_LSB) * lsb for code in codes]
    high = [linearity.ideal_input(code, lsb) + (WINDOW_LSB - 0.5) * lsb for code in codes]
    for step in range(STEPS):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for index, above in enumerate(decide(conditions, codes, middle, step)):
            if above:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
    edges = [index for index, code in enumerate(codes)
             if min(abs(low[index] - linearity.ideal_input(code, lsb) + (0.5 + WINDOW_LSB) * lsb),
                    abs(high[index] - linearity.ideal_input(code, lsb) - (WINDOW_LSB - 0.5) * lsb)) < 1e-12]
    require(not edges, f"thresholds of codes {[codes[i] for i in edges]} lie outside the search window")
    thresholds = {code: (a + b) / 2 for code, a, b in zip(codes, low, high)}
    measured = weights.weights_from_thresholds(thresholds)

    # WEIGHTS OF THE FINGER CAPACITANCES
    text = (converter.ROOT / "design" / "boule_cdac_estimate.spice").read_text()
    # The differential weight of a bit is the sum of its two halves' weights.
    halves = []
    for half in ("p", "n"):
        assignment = [(row, bit) for row, (kind, bit) in enumerate(cdac_geometry.ROW_UNITS[half])]
        halves.append(weights.unit_weights(weights.finger_capacitances(text, "boule_cdac_estimate", f"top{half}"), assignment, half))
    expected = weights.weights_from_capacitance({bit: halves[0][bit] + halves[1][bit] for bit in range(weights.BITS)})
    print("bit  test pin  capacitance (LSB)")
    for bit in weights.TEST_BITS:
        print(f"{bit:3d}  {measured[bit]:8.3f}  {expected[bit]:8.3f}")
    report({"weight_err_lsb": weights.weight_error(measured, expected),
            "resolution_lsb": 2 * WINDOW_LSB / 2 ** STEPS})


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError) as error:
        sys.exit(f"weights: {error}")
