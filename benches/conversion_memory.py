#!/usr/bin/env python3
"""Memory between back-to-back test conversions: thresholds in a sequence against the same codes alone."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boule import converter, linearity  # noqa: E402
from boule.jobs import side_by_side  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.converter import Conditions, RunError, report, require, value_at  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_dc import nominal_lsb  # noqa: E402
from weights import OPTIONS, PERIOD, TRACK  # noqa: E402

# Full-scale swings between the span codes, then small steps near mid-scale. The offsets put each
# input near its code's threshold (LSB from the nominal one), as a search would.
SEQUENCE = [992, 32, 992, 516, 32, 516, 512, 544]
OFFSETS = {992: 11.4, 32: -11.4, 516: 0.1, 512: 0.0, 544: 0.7}
LONG_TRACK = 400e-9
PROBES = ["v(xadc.topp)", "v(xadc.topn)", "v(xadc.xcomparator.clk)", "v(xadc.xcomparator.tail)"]


def sequence(conditions, codes, inputs, name, period, track):
    """Per test conversion: (input threshold estimate, VREF at the sampling edge, comparator tail at it)."""
    conditions.folder.mkdir(parents=True, exist_ok=True)
    text = converter.deck(conditions, inputs, name, force_codes=codes, test=True, options=OPTIONS,
                          period=period, track=track, saves=PROBES)
    waves = converter.run(conditions, text, name)
    results = converter.conversions(waves, conditions.vdd, track=track)
    require(len(results) == len(codes) and all(result.code >= 0 for result in results), f"{name}: a test conversion gave no eoc")
    time = waves["time"]
    rest = value_at(time, waves["v(vref)"], track - 1e-9)
    found = []
    for result, differential in zip(results, inputs):
        residue = converter.residue_at_clock(waves, result.start, result.end, conditions.vdd)
        found.append((differential - residue, value_at(time, waves["v(vref)"], result.start) - rest,
                      value_at(time, waves["v(xadc.xcomparator.tail)"], result.start - 50e-12)))
    return found


def main():
    conditions = Conditions.from_environment()
    lsb = nominal_lsb(conditions.vref)
    inputs = [linearity.ideal_input(code, lsb) + (OFFSETS[code] - 0.5) * lsb for code in SEQUENCE]
    alone = sorted(set(SEQUENCE))

    # RUNS
    # Each code alone straight after reset, then the sequence at the tester's period and with
    # tracking lengthened by 300 ns.
    jobs = [(f"alone_{code}", [code], [inputs[SEQUENCE.index(code)]], PERIOD, TRACK) for code in alone]
    jobs += [("sequence", SEQUENCE, inputs, PERIOD, TRACK),
             ("long_track", SEQUENCE, inputs, PERIOD + LONG_TRACK - TRACK, LONG_TRACK)]
    with ThreadPoolExecutor(max_workers=side_by_side(len(jobs))) as pool:
        futures = [pool.submit(sequence, dataclasses.replace(conditions, folder=conditions.folder / name), codes, values, name, period, track)
                   for name, codes, values, period, track in jobs]
        answers = {job[0]: future.result() for job, future in zip(jobs, futures)}
    reference = {code: answers[f"alone_{code}"][0][0] for code in alone}

    # SHIFT AGAINST EACH CODE ALONE
    figures = {}
    print(f"{'run':10s} {'code':>5s} {'shift (LSB)':>12s} {'VREF (uV)':>10s} {'tail (V)':>9s}")
    for code in alone:
        threshold, vref, tail = answers[f"alone_{code}"][0]
        print(f"{'alone':10s} {code:5d} {0:12.4f} {vref * 1e6:10.1f} {tail:9.3f}")
    for name in ("sequence", "long_track"):
        shifts = []
        for code, (threshold, vref, tail) in zip(SEQUENCE, answers[name]):
            shifts.append((threshold - reference[code]) / lsb)
            print(f"{name:10s} {code:5d} {shifts[-1]:12.4f} {vref * 1e6:10.1f} {tail:9.3f}")
        figures[f"{name}_shift_lsb"] = max(abs(shift) for shift in shifts)
        figures[f"{name}_vref_uv"] = max(abs(vref) for threshold, vref, tail in answers[name]) * 1e6
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError) as error:
        sys.exit(f"conversion_memory: {error}")
    finally:
        print_cpu_time()
