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
OPTIONS = ".options reltol=1e-5 vntol=1e-7 chgtol=1e-16"
# A tester needs one decision a sample, so the test conversions run at a shorter period than 2 MS/s.
PERIOD = 150e-9
TRACK = 100e-9

# The coarse search runs at the default tolerances and brackets each threshold to 0.25 LSB. The
# fine search starts from a window of twice that and runs at the tight tolerances.
COARSE = (16.0, 7)  # window each side of the nominal threshold (LSB), bisection steps
FINE = (0.5, 4)
GROUPS = 9  # ngspice runs in parallel, one thread each


def decide_group(conditions, codes, inputs, name, options):
    """One run of test conversions, one per code, and the raw decision of each."""
    conditions.folder.mkdir(exist_ok=True)
    # The register is held at 512 through reset and tracking, so the first test conversion is kept.
    text = converter.deck(conditions, inputs, name, force_codes=codes, test=True, options=options, period=PERIOD, track=TRACK)
    waves = converter.run(conditions, text, name)
    results = converter.conversions(waves, conditions.vdd, track=TRACK)
    require(len(results) == len(codes), f"{name}: {len(results)} test conversions for {len(codes)} codes")
    require(all(result.code >= 0 for result in results), f"{name}: a test conversion gave no eoc")
    return [converter.value_at(waves["time"], waves["v(decision)"], result.end + 5e-9) > conditions.vdd / 2 for result in results]


def decide(conditions, codes, inputs, name, options):
    """The decisions of every code at one bisection step, in groups that run side by side."""
    groups = [list(range(len(codes)))[index::GROUPS] for index in range(GROUPS)]
    with ThreadPoolExecutor(max_workers=GROUPS) as pool:
        futures = [pool.submit(decide_group, dataclasses.replace(conditions, folder=conditions.folder / f"group{index}"),
                               [codes[i] for i in group], [inputs[i] for i in group], name, options)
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
    centres = [linearity.ideal_input(code, lsb) - 0.5 * lsb for code in codes]
    for phase, (window, steps), options in (("coarse", COARSE, ""), ("fine", FINE, OPTIONS)):
        low = [centre - window * lsb for centre in centres]
        high = [centre + window * lsb for centre in centres]
        for step in range(steps):
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            for index, above in enumerate(decide(conditions, codes, middle, f"{phase}_{step:02d}", options)):
                if above:
                    high[index] = middle[index]
                else:
                    low[index] = middle[index]
        stuck = [code for code, centre, a, b in zip(codes, centres, low, high)
                 if a == centre - window * lsb or b == centre + window * lsb]
        require(not stuck, f"{phase} search: the thresholds of codes {stuck} lie outside its window")
        centres = [(a + b) / 2 for a, b in zip(low, high)]
    thresholds = dict(zip(codes, centres))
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
            "resolution_lsb": 2 * FINE[0] / 2 ** FINE[1]})


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError) as error:
        sys.exit(f"weights: {error}")
