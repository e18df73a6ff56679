#!/usr/bin/env python3
"""adc_power: supply power at 2 MS/s with the synthesized control as kit cells."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy  # noqa: E402

from boule import converter, linearity  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.converter import Conditions, RunError, report, require  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_dc import nominal_lsb  # noqa: E402

CODES = [512, 300, 700]  # the first conversion after reset is discarded
SUPPLIES = ("vdda", "vddd", "vref")


def main():
    conditions = Conditions.from_environment()
    lsb = nominal_lsb(conditions.vref)
    inputs = [linearity.ideal_input(code, lsb) for code in CODES]
    saves = [f"i({source})" for source in SUPPLIES] + ["v(vref_source)"]
    text = converter.deck(conditions, inputs, "adc_power", view="gates", saves=saves)
    waves = converter.run(conditions, text, "adc_power")
    results = converter.conversions(waves, conditions.vdd)
    require(len(results) == len(CODES) and all(result.code >= 0 for result in results[1:]),
            f"the gate-level control converted {[result.code for result in results]}")
    print("codes: " + " ".join(f"{want}->{result.code}" for want, result in zip(CODES[1:], results[1:])))

    # AVERAGE OVER WHOLE PERIODS
    time = waves["time"]
    window = (time >= converter.PERIOD) & (time <= len(CODES) * converter.PERIOD)
    levels = {"vdda": conditions.vdd, "vddd": conditions.vdd, "vref": None}
    figures = {}
    for source in SUPPLIES:
        volts = waves["v(vref_source)"] if source == "vref" else numpy.full_like(time, levels[source])
        energy = -numpy.trapezoid(volts[window] * waves[f"i({source})"][window], time[window])
        figures[f"{source}_uw"] = energy / (time[window][-1] - time[window][0]) * 1e6
    figures["power_uw"] = sum(figures.values())
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError) as error:
        sys.exit(f"adc_power: {error}")
    finally:
        print_cpu_time()
