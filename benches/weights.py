#!/usr/bin/env python3
"""weights: bit weights found through the test pin, against the weights of the finger capacitances."""

import dataclasses
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boule import converter, linearity, weights  # noqa: E402
from boule.jobs import side_by_side  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.converter import Conditions, RunError, report, require, value_at  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_dc import cdac_geometry, nominal_lsb  # noqa: E402

# The weights need about 50 uV of resolution on a 0.75 V node. On the estimate netlist a search
# of three steps made the same 27 decisions at reltol 1e-5 as here, in three times the CPU time.
OPTIONS = ".options reltol=1e-4 vntol=1e-6 chgtol=1e-15"
# A tester needs one decision a sample, so the test conversions run at a shorter period than 2 MS/s.
PERIOD = 150e-9
TRACK = 100e-9

# The threshold estimate comes from the residue on the top plates at the comparator's clock edge,
# and the test pin then bisects a window of WINDOW LSB each side of it.
ESTIMATES = 2  # the second removes the residue's gain error, 0.03 to 0.045 LSB at the span codes
# On the estimate netlist a search over 0.1875 LSB each side in three steps found every threshold
# within 0.047 LSB of its estimate. Two steps over half that window test the same inputs there.
WINDOW = 0.09375
STEPS = 2

# Each run holds one test conversion, straight after reset, so no figure depends on how many
# runs go side by side.
PROBES = ["v(xadc.topp)", "v(xadc.topn)", "v(xadc.xcomparator.clk)"]


# The known-answer run (make weights-estimate) puts the estimate in place of the drawn array,
# whose weights are known exactly.
CDAC = os.environ.get("WEIGHTS_CDAC", "boule_cdac")


def capacitance_source(conditions):
    """The file and subcircuit whose finger capacitances set the expected weights: the CDAC as simulated."""
    if CDAC == "boule_cdac_estimate":
        return converter.ROOT / "design" / "boule_cdac_estimate.spice", CDAC
    return conditions.netlist, "boule_cdac"


def test_conversion(conditions, code, differential, name, options):
    """One run with one test conversion: (decision, top-plate residue at the comparator's clock edge)."""
    conditions.folder.mkdir(exist_ok=True)
    text = converter.deck(conditions, [differential], name, force_codes=[code], test=True, options=options,
                          period=PERIOD, track=TRACK, saves=PROBES, cdac=CDAC)
    waves = converter.run(conditions, text, name)
    results = converter.conversions(waves, conditions.vdd, track=TRACK)
    require(len(results) == 1 and results[0].code >= 0, f"{name}: the test conversion of code {code} gave no eoc")
    residue = converter.residue_at_clock(waves, results[0].start, results[0].end, conditions.vdd)
    decision = value_at(waves["time"], waves["v(decision)"], results[0].end + 5e-9) > conditions.vdd / 2
    return decision, residue, converter.analysis_seconds(conditions, name)


def test_conversions(conditions, codes, inputs, name, options):
    """Every code's test conversion at its input, each in its own run and folder."""
    with ThreadPoolExecutor(max_workers=side_by_side(len(codes))) as pool:
        futures = [pool.submit(test_conversion, dataclasses.replace(conditions, folder=conditions.folder / f"code{code}"),
                               code, differential, f"{name}_{code}", options)
                   for code, differential in zip(codes, inputs)]
        return [future.result() for future in futures]


def main():
    conditions = Conditions.from_environment()
    lsb = nominal_lsb(conditions.vref)
    codes = weights.search_codes()
    seconds = []

    # THRESHOLD ESTIMATE
    # At default tolerances the residue of a lone test conversion agrees with reltol 1e-5 within
    # 0.002 LSB. A decision of one means the input lies above the forced code's threshold.
    centres = [linearity.ideal_input(code, lsb) - 0.5 * lsb for code in codes]
    for index in range(ESTIMATES):
        answers = test_conversions(conditions, codes, centres, f"estimate{index}", "")
        seconds += [answer[2] for answer in answers]
        centres = [differential - residue for differential, (decision, residue, _) in zip(centres, answers)]

    # BISECTION THROUGH THE TEST PIN
    low = [centre - WINDOW * lsb for centre in centres]
    high = [centre + WINDOW * lsb for centre in centres]
    for step in range(STEPS):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        answers = test_conversions(conditions, codes, middle, f"fine{step}", OPTIONS)
        seconds += [answer[2] for answer in answers]
        for index, (above, residue, _) in enumerate(answers):
            if above:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
    # A threshold that every step put on the same side lies in the outer quarter of the window or
    # beyond it. One more test conversion at that edge of the window tells which: the threshold
    # lies inside only if the decision there goes the other way.
    unmoved = [index for index, (centre, a, b) in enumerate(zip(centres, low, high))
               if a == centre - WINDOW * lsb or b == centre + WINDOW * lsb]
    edges = [high[index] if high[index] == centres[index] + WINDOW * lsb else low[index] for index in unmoved]
    answers = test_conversions(conditions, [codes[index] for index in unmoved], edges, "edge", OPTIONS) if unmoved else []
    seconds += [answer[2] for answer in answers]
    stuck = [codes[index] for index, edge, (above, _, _) in zip(unmoved, edges, answers) if above != (edge == high[index])]
    require(not stuck, f"the thresholds of codes {stuck} lie outside the window around their estimates")
    if unmoved:
        print("thresholds in the outer quarter of the window, confirmed at its edge: "
              + " ".join(str(codes[index]) for index in unmoved))
    thresholds = {code: (a + b) / 2 for code, a, b in zip(codes, low, high)}
    measured = weights.weights_from_thresholds(thresholds)

    # WEIGHTS OF THE FINGER CAPACITANCES
    path, subcircuit = capacitance_source(conditions)
    deck = (conditions.folder / f"code{codes[0]}" / f"estimate0_{codes[0]}.sp").read_text()
    require(f'.include "{path}"' in deck, f"the expected weights come from {path}, which the decks do not simulate")
    expected = weights.expected_weights(path, subcircuit, cdac_geometry.ROW_UNITS)
    print(f"expected weights from {subcircuit} in {path}")
    print("bit  test pin  capacitance (LSB)")
    for bit in weights.TEST_BITS:
        print(f"{bit:3d}  {measured[bit]:8.3f}  {expected[bit]:8.3f}")
    print("code  estimate  threshold (mV)")
    for code, centre in zip(codes, centres):
        print(f"{code:4d}  {centre * 1e3:9.4f}  {thresholds[code] * 1e3:9.4f}")
    print(f"ngspice analysis time {sum(seconds):.0f} s in {len(seconds)} runs")
    report({"weight_err_lsb": weights.weight_error(measured, expected),
            "resolution_lsb": 2 * WINDOW / 2 ** STEPS})


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError) as error:
        sys.exit(f"weights: {error}")
    finally:
        print_cpu_time()
