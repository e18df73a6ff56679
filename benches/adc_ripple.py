#!/usr/bin/env python3
"""adc_ripple: a mid-scale input converted quietly, then sixteen times under supply ripple."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boule import converter, linearity  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.converter import Conditions, RunError, report, require  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_dc import nominal_lsb  # noqa: E402

CODE = 512
RIPPLE = (0.05, 1.37e6)  # peak volts, hertz, on vdda and vddd together
LOUD = 16


def main():
    conditions = Conditions.from_environment()
    middle = linearity.ideal_input(CODE, nominal_lsb(conditions.vref))

    # The first conversion after reset is discarded, the second is the quiet code.
    ripple = (*RIPPLE, 2 * converter.PERIOD)
    text = converter.deck(conditions, [middle] * (2 + LOUD), "adc_ripple", ripple=ripple)
    results = converter.conversions(converter.run(conditions, text, "adc_ripple"), conditions.vdd)

    require(len(results) == 2 + LOUD, f"{len(results)} conversions for {2 + LOUD} sampling edges")
    unfinished = [index for index, result in enumerate(results) if result.code < 0]
    require(not unfinished, f"conversions {unfinished} never ended")
    quiet = results[1].code
    codes = [result.code for result in results[2:]]
    print(f"quiet code {quiet}, under ripple: " + " ".join(map(str, codes)))
    report({"ripple_dev_lsb": max(abs(code - quiet) for code in codes)})


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError) as error:
        sys.exit(f"adc_ripple: {error}")
    finally:
        print_cpu_time()
