#!/usr/bin/env python3
"""adc_dc: the whole converter on sixteen DC inputs at 2 MS/s, with its conversion time, VREF droop and offset."""

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy  # noqa: E402

from boule import converter, linearity, model, top_plate  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.jobs import side_by_side  # noqa: E402
from boule.converter import Conditions, RunError, crossings, report, require, value_at  # noqa: E402
from boule.weights import estimate_attenuation, half_weights  # noqa: E402

sys.path.insert(0, str(converter.ROOT / "design"))
import cdac_geometry  # noqa: E402

# INPUT CODES
# Spread over full scale with varied low bits. Six sit 5 to 6 LSB from a quarter- or eighth-scale
# threshold on the side where a DAC that lags its step decides wrongly (just above 128, 256 and
# 640, just below 384, 768 and 896), because inputs at 32 + 64k are blind to an unsettled DAC.
CODES = [10, 57, 134, 200, 262, 379, 455, 520, 590, 645, 700, 762, 830, 891, 960, 1013]
DISCARDED = 512  # the first conversion after reset
CLOCK_LEAD = 20e-12  # top plates are read this long before each comparator clock edge


def nominal_lsb(vref):
    assignment = [(row, bit) for row, (kind, bit) in enumerate(cdac_geometry.ROW_UNITS["p"])]
    return 2 * vref * estimate_attenuation(converter.ROOT / "design" / "boule_cdac_estimate.spice", assignment) / 1024


def decision_plates(waves, result, vdd):
    """[(topp, topn, vref)] just before each of the ten comparator clock edges of a conversion."""
    time = waves["time"]
    edges = [edge for edge in crossings(time, waves["v(xadc.xcomparator.clk)"], vdd / 2) if result.start < edge < result.end]
    require(len(edges) == converter.BITS, f"{len(edges)} comparator clock edges in the conversion at {result.start * 1e9:.0f} ns")
    return [tuple(value_at(time, waves[name], edge - CLOCK_LEAD) for name in ("v(xadc.topp)", "v(xadc.topn)", "v(vref)"))
            for edge in edges]


def droops_at(waves, results, vdd):
    """[[VREF just before each of the ten comparator clock edges] for each conversion]."""
    return [[vref for _, _, vref in decision_plates(waves, result, vdd)] for result in results]


def model_agreement(conditions, waves, results, steps):
    """The model on the held top plates of these conversions, against their codes.

    The model's top-plate curves, VREF and common mode come from the code-step run, and its weights
    from the simulated netlist. Transient runs are noiseless, so the model runs with no noise, kT/C
    or offset. The curves are also fitted to the top-plate steps of the same searches, for the log only.
    """
    halves = half_weights(conditions.netlist, "boule_cdac", cdac_geometry.ROW_UNITS)
    weights = {half: [halves[half][bit] for bit in range(converter.BITS)] for half in halves}
    plates = [decision_plates(waves, result, conditions.vdda) for result in results]
    curves = top_plate.fit_curves(steps, weights)
    print("\n".join(top_plate.curve_lines(steps, curves)))
    top_plate.check_curves(steps, curves)
    require(conditions.temperature is not None, "SIGNOFF_TEMP is unset")
    parameters = model.Parameters(weights["p"], weights["n"], vref=steps.quiet, temperature=conditions.temperature,
                                  sampling_noise=False, common=steps.common, **top_plate.model_terms(curves))

    held = [first[0] - first[1] for first, *_ in plates]
    folder = conditions.folder / "model"
    folder.mkdir(exist_ok=True)
    codes = model.convert(folder, parameters, held, "agreement")

    # FIT ON THE SEARCHES
    # The same curve fitted to the steps of the searches that the row judges, at the VREF and
    # common mode that the plates held at the first decision: a diagnostic, never a parameter.
    quiet = float(numpy.mean([first[2] for first, *_ in plates]))
    common = float(numpy.mean([(first[0] + first[1]) / 2 for first, *_ in plates]))
    searched, lines, search_steps = {}, {}, {}
    for index, half in enumerate(("p", "n")):
        search_steps[half] = [(trial, first[index], later[index], later[2]) for result, (first, *rest) in zip(results, plates)
                              for trial, later in zip(model.trial_codes(result.code)[1:], rest)]
        searched[half] = model.fit_top_curve(search_steps[half], weights[half], half, quiet, common)
        straight = model.fit_top_capacitance([(code, now - held, vref) for code, held, now, vref in search_steps[half]],
                                             weights[half], half, quiet)
        lines[half] = (straight, 0.0, 0.0)
    block = {half: parameters.curve(half) for half in ("p", "n")}
    return {"agree_lsb": max(abs(modelled - result.code) for modelled, result in zip(codes, results)),
            "codes": codes, "parameters": parameters, "plates": plates, "curves": curves, "searched": searched,
            "search_common": common, "search_vref": quiet,
            "departure_lsb": model.curve_departure(search_steps, weights, searched, lines, quiet, common) / parameters.lsb(),
            "block_departure_lsb": model.curve_departure(search_steps, weights, block, searched, quiet, steps.common,
                                                         line_common=common) / parameters.lsb()}


def main():
    conditions = Conditions.from_environment()
    lsb = nominal_lsb(conditions.vref)
    inputs = [linearity.ideal_input(code, lsb) for code in CODES]
    saves = ["v(xadc.ready)", "v(xadc.topp)", "v(xadc.topn)", "v(xadc.xcomparator.clk)"]
    text = converter.deck(conditions, [linearity.ideal_input(DISCARDED, lsb), *inputs], "adc_dc", saves=saves)
    with concurrent.futures.ThreadPoolExecutor(max_workers=side_by_side(2)) as pool:
        steps = pool.submit(top_plate.step_run, conditions)
        waves = pool.submit(converter.run, conditions, text, "adc_dc")
        steps, waves = steps.result(), waves.result()
    results = converter.conversions(waves, conditions.vddd)[1:]

    require(len(results) == len(CODES), f"{len(results)} conversions for {len(CODES)} inputs")
    unfinished = [CODES[index] for index, result in enumerate(results) if result.code < 0]
    require(not unfinished, f"no end of conversion for the inputs at codes {unfinished}")
    codes = [result.code for result in results]
    print("codes: " + " ".join(f"{want}->{got}" for want, got in zip(CODES, codes)))
    seconds = converter.analysis_seconds(conditions, "adc_dc")
    print(f"ngspice analysis time {seconds:.0f} s for {len(CODES) + 1} conversions, {seconds / (len(CODES) + 1):.1f} s each")

    # VREF AT THE DECISIONS
    # The comparator starts to evaluate the top plates at each rising edge of its clock, so VREF,
    # which the bottom plates follow, is read just before each of those edges, against VREF at
    # the sampling edge of the same conversion. Ready rises only once the latch holds its decision.
    time = waves["time"]
    droops = [abs(value_at(time, waves["v(vref)"], result.start) - vref)
              for result, plates in zip(results, droops_at(waves, results, conditions.vdda)) for vref in plates]
    readies = crossings(time, waves["v(xadc.ready)"], conditions.vdda / 2)
    late = [abs(value_at(time, waves["v(vref)"], result.start - 1e-9) - value_at(time, waves["v(vref)"], when))
            for result in results for when in readies if result.start < when <= result.end]
    require(len(late) >= 10 * len(results), f"{len(late)} ready edges found in {len(results)} conversions")
    lsb_vref = conditions.vref / 1024
    print(f"VREF against the sampling edge: up to {max(droops) / lsb_vref:.4f} LSB just before the comparator clock edges, "
          f"up to {max(late) / lsb_vref:.4f} LSB at the rising edges of ready (log only)")

    agreement = model_agreement(conditions, waves, results, steps)
    parameters, searched = agreement["parameters"], agreement["searched"]
    print(f"ngspice analysis time {steps.seconds:.0f} s for the code steps ({steps.cpu_seconds:.1f} CPU s)")
    print("model codes: " + " ".join(f"{got}->{modelled}" for got, modelled in zip(codes, agreement["codes"])))
    print(f"fit on the searches (log only): vc1 {searched['p'][1]:.4g} and {searched['n'][1]:.4g} /V, vc2 {searched['p'][2]:.4g} "
          f"and {searched['n'][2]:.4g} /V2 (P and N) about {agreement['search_common']:.4f} V at VREF "
          f"{agreement['search_vref']:.5f} V, departing from straight lines by up to {agreement['departure_lsb']:.3f} LSB of "
          f"residue and from the code-step run's curves by up to {agreement['block_departure_lsb']:.3f} LSB")
    transistor = [result.code for result in results]
    for got, modelled, decision, residue in model.parting_residues(transistor, agreement["codes"], agreement["plates"],
                                                                   parameters.lsb()):
        print(f"model {modelled} against transistors {got}: the searches part at decision {decision}, "
              f"where the transistors' residue was {residue:+.3f} LSB")

    report({
        "agree_lsb": agreement["agree_lsb"],
        "model_full_scale_v": parameters.full_scale(),
        **top_plate.curve_figures(steps, agreement["curves"]),
        "code_err_lsb": linearity.endpoint_error(inputs, codes),
        "conv_ns": max(result.time_ns for result in results),
        "vref_droop_lsb": max(droops) / lsb_vref,
        "offset_lsb": linearity.offset_lsb(inputs, codes, lsb),
        "lsb_mv": lsb * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (RunError, model.ModelError, ValueError) as error:
        sys.exit(f"adc_dc: {error}")
    finally:
        print_cpu_time()
