#!/usr/bin/env python3
import concurrent.futures
import csv
import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy  # noqa: E402

from boule import converter, density, linearity, model, sampling, top_plate  # noqa: E402
from boule import comparator as comparator_deck  # noqa: E402
from boule.jobs import side_by_side  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.converter import Conditions, RunError, crossings, report, require  # noqa: E402
from boule.weights import half_weights  # noqa: E402

sys.path.insert(0, str(converter.ROOT / "design"))
import cdac_geometry  # noqa: E402

# RECORD PLAN
# The code-step run goes first. Its full scale over the sampling network's gain is the input
# span that fills the converter, on which the sine's level and the ramp are planned. The
# sine's held amplitude is then judged against the full scale.
LEVEL_DBFS = -0.5
LEVEL_TOLERANCE_DB = 0.1
COMMON = top_plate.COMMON
RATE = 1 / converter.PERIOD  # 2 MS/s
TRACK = converter.TRACK
EDGE = converter.EDGE
COUNT = 64
CYCLES = 31  # at 2 MS/s
FREQUENCY = CYCLES / COUNT * RATE
SINE_PARTS = 2
RAMP_COUNT = 17
READ_DELAY = 20e-9  # after the sampling edge, once the wells have returned to the rails
CHECK_DELAY = 60e-9

# SHORTENED HOLD
# Every period tracks for 200 ns as at 2 MS/s, but holds only until just after the check. The
# period is the shortest that keeps the 64 samples coherent (17 cycles, 274.2 ns), and such a
# record takes the same 64 phases of the input as 31 cycles at 2 MS/s, only in another order.
RECORD_CYCLES, PERIOD = sampling.record_period(FREQUENCY, COUNT, TRACK + CHECK_DELAY + 10e-9)
# The ramp keeps the slope of one that crosses full scale in sixteen 2 MS/s periods, so each
# sample tracks the input it tracked at 2 MS/s. The source steps on to the next sample's line
# during the hold, after the check and before tracking starts.
RAMP_STEP_LEAD = 5e-9

# MODEL RUNS
SINE_SEED = 1
DENSITY_SEED = 2
# The quantization of 64 ideal samples folds onto the harmonics near -71 dBc, so the curve
# alone also converts a long record of the same level and frequency, where straight plates
# leave the harmonics below -90 dBc.
LONG_COUNT = 4096
LONG_CYCLES = 1983


def amplitude(span):
    """Differential peak of the sine at LEVEL_DBFS of the input span."""
    return span / 2 * 10 ** (LEVEL_DBFS / 20)


def sampling_edge(index, period=PERIOD):
    return TRACK + index * period + EDGE / 2


def held_samples(waves, vdd, count):
    """Differential top plate read after each sampling edge, with the edges found in the run, and its largest drift by the check."""
    time = waves["time"]
    edges = crossings(time, waves["v(sample)"], vdd / 2, rising=False)
    require(len(edges) >= count + 1, f"{len(edges)} sampling edges for {count + 1} periods")
    edges = edges[1:count + 1]
    planned = [sampling_edge(index) for index in range(1, count + 1)]
    require(max(abs(found - want) for found, want in zip(edges, planned)) < 1e-9, "the sampling edges are off their plan")
    difference = waves["v(topp)"] - waves["v(topn)"]
    held = numpy.interp([edge + READ_DELAY for edge in edges], time, difference)
    later = numpy.interp([edge + CHECK_DELAY for edge in edges], time, difference)
    return numpy.asarray(edges), held, float(numpy.max(numpy.abs(later - held)))


def sine_record(conditions, part, peak):
    """One of the record's parts, each a run of its own that starts with a tracking period and is shifted on by whole periods."""
    count = COUNT // SINE_PARTS
    shift = part * count * PERIOD
    phase = 360 * FREQUENCY * shift % 360
    positive = f"sin({COMMON} {peak / 2:.6g} {FREQUENCY:.9g} 0 0 {phase:.6g})"
    negative = f"sin({COMMON} {-peak / 2:.6g} {FREQUENCY:.9g} 0 0 {phase:.6g})"
    stop = sampling_edge(count) + CHECK_DELAY + 5e-9
    text = top_plate.deck(conditions, f"model: near-Nyquist record of the sampling network, part {part + 1} of {SINE_PARTS}",
                          positive, negative, stop, ["v(sample)", "v(topp)", "v(topn)"],
                          top_plate.sample_pulses(conditions.vddd, PERIOD))
    waves, seconds = top_plate.run(conditions, f"sine{part + 1}", text)
    edges, held, drift = held_samples(waves, conditions.vddd, count)
    edges = edges + shift
    inputs = peak * numpy.sin(2 * math.pi * FREQUENCY * edges)
    return edges, inputs, held, drift, seconds


def ramp_slope(span):
    return span / ((RAMP_COUNT - 1) * converter.PERIOD)


def ramp_level(index, span):
    """The differential input that ramp sample index (1 to RAMP_COUNT) is taken at; sample 0 only starts the run."""
    return -span / 2 + (index - 1) * ramp_slope(span) * converter.PERIOD


def ramp_line(stop, span):
    """[(time, differential input)]: each sample's stretch of the ramp, stepping to the next one just before it tracks."""
    def level(index, time):
        return ramp_level(index, span) + ramp_slope(span) * (time - sampling_edge(index))

    points = [(0.0, level(0, 0.0))]
    for index in range(1, RAMP_COUNT + 1):
        step = index * PERIOD - RAMP_STEP_LEAD
        points += [(step, level(index - 1, step)), (step + EDGE, level(index, step + EDGE))]
    return points + [(stop, level(RAMP_COUNT, stop))]


def ramp_record(conditions, span):
    stop = sampling_edge(RAMP_COUNT) + CHECK_DELAY + 5e-9
    line = ramp_line(stop, span)

    def source(sign):
        return "pwl(" + " ".join(f"{time:.12g} {COMMON + sign * value / 2:.9g}" for time, value in line) + ")"

    text = top_plate.deck(conditions, "model: slow ramp through the sampling network", source(1), source(-1), stop,
                          ["v(sample)", "v(topp)", "v(topn)"], top_plate.sample_pulses(conditions.vddd, PERIOD, RAMP_COUNT + 1))
    waves, seconds = top_plate.run(conditions, "ramp", text)
    edges, held, drift = held_samples(waves, conditions.vddd, RAMP_COUNT)
    inputs = numpy.array([ramp_level(index, span) + ramp_slope(span) * (edge - sampling_edge(index))
                          for index, edge in enumerate(edges, start=1)])
    return edges, inputs, held, drift, seconds


# COMPARATOR
def comparator_run(conditions):
    """Offset and .noise estimate of the comparator at the corner, on the lumped top-plate load of its sign-off deck."""
    folder = conditions.folder / "comparator"
    folder.mkdir(exist_ok=True)
    figures, _ = comparator_deck.run(folder, conditions.header, conditions.netlist, "lumped", comparator_deck.OFFSET_AND_NOISE)
    return figures


# MODEL
def parameters(conditions, weights, steps, curves, comparator, seed):
    """The model at the corner: the extracted weights, the code-step run's curves, VREF and common mode, and the comparator run."""
    require(conditions.temperature is not None, "SIGNOFF_TEMP is unset, so kT/C has no temperature")
    # The comparator decides up above its trip point, so the model's offset is the trip point negated.
    return model.Parameters(weights["p"], weights["n"], vref=steps.quiet, temperature=conditions.temperature,
                            offset=-comparator["offset_mv"] * 1e-3, noise_rms=comparator["noise_uv"] * 1e-6, seed=seed,
                            common=steps.common, **top_plate.model_terms(curves))


def extended(points, values, at):
    """Linear interpolation through (points, values), carried on along the end segments."""
    inside = numpy.interp(at, points, values)
    low = values[0] + (at - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    high = values[-1] + (at - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return numpy.where(at < points[0], low, numpy.where(at > points[-1], high, inside))


def density_inputs(inputs, held, full_scale):
    """A slow ramp of inputs, sampled through the static transfer, that overdrives both ends of the model's full scale.

    The transfer is the ramp record's seventeen held samples, interpolated and carried on past its ends.
    """
    order = numpy.argsort(inputs)
    inputs, held = numpy.asarray(inputs)[order], numpy.asarray(held)[order]
    ends = extended(held, inputs, numpy.array([-1, 1]) * density.OVERDRIVE * full_scale / 2)
    return extended(inputs, held, density.ramp(ends[0], ends[1]))


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    conditions = Conditions.from_environment()
    halves = half_weights(conditions.netlist, "boule_cdac", cdac_geometry.ROW_UNITS)
    weights = {half: [halves[half][bit] for bit in range(converter.BITS)] for half in halves}

    # CODE STEPS, THEN THE RECORDS
    # The comparator run needs nothing from the others, so it runs beside them throughout.
    with concurrent.futures.ThreadPoolExecutor(max_workers=side_by_side(SINE_PARTS + 2)) as pool:
        steps = pool.submit(top_plate.step_run, conditions)
        comparator = pool.submit(comparator_run, conditions)
        steps = steps.result()
        full_scale = steps.full_scale()
        span = full_scale / steps.gain
        peak = amplitude(span)
        parts = [pool.submit(sine_record, conditions, part, peak) for part in range(SINE_PARTS)]
        ramp = pool.submit(ramp_record, conditions, span)
        comparator = comparator.result()
        parts, ramp = [part.result() for part in parts], ramp.result()
    edges, inputs, held = (numpy.concatenate([part[index] for part in parts]) for index in range(3))
    sine_drift, sine_seconds = max(part[3] for part in parts), sum(part[4] for part in parts)
    ramp_edges, ramp_inputs, ramp_held, ramp_drift, ramp_seconds = ramp
    print(f"sine record of {COUNT} samples at a {PERIOD * 1e9:.2f} ns period, {RECORD_CYCLES} cycles of {FREQUENCY / 1e3:.2f} kHz")
    print(f"ngspice analysis time {steps.seconds:.0f} s for the code steps ({steps.cpu_seconds:.1f} CPU s), "
          f"{sine_seconds:.0f} s for the sine record, {ramp_seconds:.0f} s for the ramp")

    # TOP-PLATE CURVES
    curves = top_plate.fit_curves(steps, weights)
    print("\n".join(top_plate.curve_lines(steps, curves)))
    top_plate.check_curves(steps, curves)

    # 2 MS/S ORDER
    # Put back in the order that 2 MS/s takes them, the samples make the record of 31 cycles.
    order = sampling.phase_order(edges, FREQUENCY, sampling_edge(1, converter.PERIOD), CYCLES, COUNT)
    edges, inputs, held = edges[order], inputs[order], held[order]
    write_table(conditions.folder / "sampling_records.csv", ["record", "index", "edge_s", "input_v", "held_v"],
                [[name, index, f"{edge:.12g}", f"{value:.9g}", f"{sample:.9g}"]
                 for name, record in (("sine", (edges, inputs, held)), ("ramp", (ramp_edges, ramp_inputs, ramp_held)))
                 for index, (edge, value, sample) in enumerate(zip(*record))])

    # LEVEL
    # The sine was planned on the code steps' full scale, and its held samples must come out at that level.
    lsb = full_scale / 2 ** converter.BITS
    held_peak = sampling.fitted_amplitude(held, CYCLES)
    print(f"full scale {full_scale:.4f} V from the code steps, {span:.4f} V at the inputs through the gain of {steps.gain:.5f}; "
          f"sine of {2 * peak:.4f} V peak to peak at the inputs, held at {2 * held_peak:.4f} V, "
          f"{sampling.level_dbfs(held_peak, full_scale):.3f} dBFS")
    level = sampling.checked_level(held_peak, full_scale, LEVEL_DBFS, LEVEL_TOLERANCE_DB)
    drift = max(sine_drift, ramp_drift)
    require(drift < 0.1 * lsb, f"the held top plates still move by {drift * 1e3:.3f} mV after the read")

    # MODEL ON THE RECORDS
    folder = conditions.folder / "model"
    folder.mkdir(exist_ok=True)
    model.compile_model(folder)
    sine_parameters = parameters(conditions, weights, steps, curves, comparator, SINE_SEED)
    density_parameters = dataclasses.replace(sine_parameters, seed=DENSITY_SEED)
    model_full_scale = sine_parameters.full_scale()
    sine_codes = model.convert(folder, sine_parameters, held, "sine")
    density_codes = model.convert(folder, density_parameters, density_inputs(ramp_inputs, ramp_held, model_full_scale), "density")
    dnl, inl, missing = linearity.code_density(density_codes)
    hits = numpy.bincount(density_codes, minlength=2 ** converter.BITS)
    write_table(conditions.folder / "model_sine.csv", ["index", "held_v", "code"],
                [[index, f"{value:.9g}", code] for index, (value, code) in enumerate(zip(held, sine_codes))])
    write_table(conditions.folder / "model_density.csv", ["code", "hits", "dnl_lsb", "inl_lsb"],
                [[code, hits[code], f"{dnl[code - 1]:.5f}", f"{inl[code - 1]:.5f}"] for code in range(1, 2 ** converter.BITS - 1)])
    sndr = sampling.sndr_db(sine_codes, CYCLES)

    # CURVE ALONE
    # The sine's ideal samples through the model with the curve and nothing else, beside straight plates.
    quiet = dataclasses.replace(sine_parameters, offset=0.0, noise_rms=0.0, sampling_noise=False)
    curve_codes = model.convert(folder, quiet, inputs, "curve")
    straight = dataclasses.replace(quiet, vc1_p=0.0, vc2_p=0.0, vc1_n=0.0, vc2_n=0.0, table_p=(), table_n=())
    straight_codes = model.convert(folder, straight, inputs, "straight")
    long_inputs = peak * numpy.sin(2 * math.pi * LONG_CYCLES * numpy.arange(LONG_COUNT) / LONG_COUNT)
    long_codes = model.convert(folder, quiet, long_inputs, "curve_long")
    print(f"ideal samples of the sine through the model without noise or offset: SNDR "
          f"{sampling.sndr_db(curve_codes, CYCLES):.2f} dB with the top-plate curves, {sampling.sndr_db(straight_codes, CYCLES):.2f} dB "
          f"with straight plates; largest harmonic {sampling.largest_harmonic_dbc(curve_codes, CYCLES):.2f} and "
          f"{sampling.largest_harmonic_dbc(straight_codes, CYCLES):.2f} dBc")
    print(f"with the curves in {LONG_COUNT} samples of {LONG_CYCLES} cycles: SNDR {sampling.sndr_db(long_codes, LONG_CYCLES):.2f} dB, "
          f"largest harmonic {sampling.largest_harmonic_dbc(long_codes, LONG_CYCLES):.2f} dBc")

    kelvin = conditions.temperature + 273.15
    ktc = math.sqrt(1.380649e-23 * kelvin * (1 / sine_parameters.ctop_p + 1 / sine_parameters.ctop_n))
    print("model parameters: " + ", ".join(f"{line}" for line in sine_parameters.lines()))
    report({
        "full_scale_v": full_scale,
        "level_dbfs": level,
        "sampling_sndr_db": sampling.sndr_db(held, CYCLES),
        "sampling_harmonic_dbc": sampling.largest_harmonic_dbc(held, CYCLES),
        "sampling_inl_lsb": sampling.static_nonlinearity_lsb(ramp_inputs, ramp_held, lsb),
        "sampling_gain": (ramp_held[-1] - ramp_held[0]) / (ramp_inputs[-1] - ramp_inputs[0]),
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "dnl_lsb": float(numpy.max(numpy.abs(dnl))),
        "inl_lsb": float(numpy.max(numpy.abs(inl))),
        "missing_codes": missing,
        "density_hits_per_code": float(hits[1:-1].mean()),
        "model_full_scale_v": model_full_scale,
        "ctop_p_ff": sine_parameters.ctop_p * 1e15,
        "ctop_n_ff": sine_parameters.ctop_n * 1e15,
        **top_plate.curve_figures(steps, curves),
        "curve_sndr_db": sampling.sndr_db(curve_codes, CYCLES),
        "curve_harmonic_dbc": sampling.largest_harmonic_dbc(curve_codes, CYCLES),
        "curve_long_harmonic_dbc": sampling.largest_harmonic_dbc(long_codes, LONG_CYCLES),
        "comparator_offset_mv": comparator["offset_mv"],
        "comparator_noise_uv": comparator["noise_uv"],
        "ktc_uv": ktc * 1e6,
    })


if __name__ == "__main__":
    try:
        main()
    except (RunError, model.ModelError, ValueError) as error:
        sys.exit(f"model: {error}")
    finally:
        print_cpu_time()
