#!/usr/bin/env python3
import concurrent.futures
import csv
import dataclasses
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy  # noqa: E402

from boule import converter, density, linearity, model, sampling  # noqa: E402
from boule import comparator as comparator_deck  # noqa: E402
from boule.jobs import side_by_side  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.converter import Conditions, RunError, crossings, report, require, value_at  # noqa: E402
from boule.weights import half_weights  # noqa: E402

sys.path.insert(0, str(converter.ROOT / "design"))
import cdac_geometry  # noqa: E402

# RECORD PLAN
# The records start before the bench has measured anything, so their level is planned on the
# cdac bench's 1.913 V at tt. The ramp's code steps then give the full scale that the level is
# judged against and that sets the LSB of the sampling rows.
PLANNED_FULL_SCALE = 1.913
LEVEL_DBFS = -0.5
LEVEL_TOLERANCE_DB = 0.1
AMPLITUDE = PLANNED_FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
COMMON = 0.75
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
# A held sample must hold to about 0.1 LSB (0.2 mV), which the default reltol does not promise.
OPTIONS = ".options reltol=1e-4 abstol=1e-11 klu"

# SHORTENED HOLD
# Every period tracks for 200 ns as at 2 MS/s, but holds only until just after the check. The
# period is the shortest that keeps the 64 samples coherent (17 cycles, 274.2 ns), and such a
# record takes the same 64 phases of the input as 31 cycles at 2 MS/s, only in another order.
RECORD_CYCLES, PERIOD = sampling.record_period(FREQUENCY, COUNT, TRACK + CHECK_DELAY + 10e-9)
# The ramp keeps the slope of one that crosses full scale in sixteen 2 MS/s periods, so each
# sample tracks the input it tracked at 2 MS/s. The source steps on to the next sample's line
# during the hold, after the check and before tracking starts.
RAMP_SLOPE = PLANNED_FULL_SCALE / ((RAMP_COUNT - 1) * converter.PERIOD)
RAMP_STEP_LEAD = 5e-9

# CODE STEPS AFTER THE RAMP
# Once the last ramp sample has been read, its held top plates are stepped to codes 0 and 1023
# and read 40 ns after each step, which gives each half's whole top-plate capacitance.
STEP_CODES = (0, 1023)
STEP_START = CHECK_DELAY + 10e-9
STEP_SPACING = 50e-9
STEP_READ = 40e-9

# MODEL RUNS
SINE_SEED = 1
DENSITY_SEED = 2
COMPARATOR_DECK = converter.ROOT / "benches" / "comparator.sp"


def sampling_edge(index, period=PERIOD):
    return TRACK + index * period + EDGE / 2


def held_levels(points):
    """PWL text of a level that changes at each (time, level) after the first, with 100 ps edges."""
    line = [points[0]]
    for time, level in points[1:]:
        line += [(time, line[-1][1]), (time + EDGE, level)]
    return converter.pwl(line)


def top_plate_load(vddd, steps=((0.0, 512),)):
    """Both halves of the drawn CDAC, as sign-off simulates it, driven by kit buf_4 port cells on vddd.

    steps is [(time, code)], starting at time zero.
    """
    lines = []
    for bit in range(converter.BITS):
        for name, complement in ((f"dac{bit}", False), (f"dacn{bit}", True)):
            levels = [(time, vddd if (code >> bit & 1) != complement else 0) for time, code in steps]
            lines.append(f"v{name} {name}_in 0 {held_levels(levels)}")
            lines.append(f"x{name} {name}_in vssd vssd vddd vddd {name} sky130_fd_sc_hd__buf_4")
    bits = " ".join(f"dac{bit}" for bit in range(converter.BITS))
    complements = " ".join(f"dacn{bit}" for bit in range(converter.BITS))
    lines.append(f"xcdac topp topn {bits} {complements} vref vssa boule_cdac")
    return lines


def sample_pulses(vddd, count=None):
    """The sample pin's source: a pulse each period, or only count of them, after which it holds."""
    if count is None:
        return f"pulse({vddd} 0 {TRACK:.12g} {EDGE} {EDGE} {PERIOD - TRACK - EDGE:.12g} {PERIOD:.12g})"
    points = [(0, vddd)]
    for index in range(count):
        fall = TRACK + index * PERIOD
        points += [(fall, vddd), (fall + EDGE, 0)]
        if index + 1 < count:
            points += [((index + 1) * PERIOD, 0), ((index + 1) * PERIOD + EDGE, vddd)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def deck(conditions, title, positive, negative, stop, saves, steps=((0.0, 512),), sample=None):
    vdda, vddd = conditions.vdda, conditions.vddd
    lines = [
        f"* {title}",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        '.include "kit_cells.spice"',
        OPTIONS,
        "",
        "* SUPPLIES",
        f"vdda vdda 0 {vdda}",
        f"vddd vddd 0 {vddd}",
        "vssa vssa 0 0",
        "vssd vssd 0 0",
        "",
        "* VREF THROUGH THE BOND WIRE",
        f"vref vref_source 0 {conditions.vref}",
        "rbond vref_source vref_wire 5",
        "lbond vref_wire vref 2n",
        "cpad vref 0 1p",
        "xdecap vref vssa boule_vref_decap",
        "",
        "* INPUTS",
        f"vinp_source vinp_source 0 {positive}",
        "rinp vinp_source vinp 500",
        "cinp vinp 0 0.5p",
        f"vinn_source vinn_source 0 {negative}",
        "rinn vinn_source vinn 500",
        "cinn vinn 0 0.5p",
        "",
        "* SAMPLE",
        f"vsample sample_source 0 {sample or sample_pulses(vddd)}",
        "rsample sample_source sample 50",
        "",
        "* SAMPLE SWITCHES",
        "xswitchp vinp topp sample vdda vssa boule_sample_switch",
        "xswitchn vinn topn sample vdda vssa boule_sample_switch",
        "",
        "* TOP-PLATE LOAD",
        *top_plate_load(vddd, steps),
        "",
        "* COMPARATOR IN RESET",
        "rclock clkreq vssd 50",
        "xcomparator topp topn clkreq ready decision vdda vssa vddd vssd vref boule_comparator",
        "",
        f".tran 0.1n {stop:.6g} 0 2n",
        ".control",
        "set num_threads=1",  # one thread a run, as in boule/converter.py
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        "run",
        "wrdata waves.txt " + " ".join(saves),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(conditions, name, text):
    """One ngspice run in a folder of its own, returning its waveforms and analysis time."""
    own = dataclasses.replace(conditions, folder=conditions.folder / name)
    own.folder.mkdir(exist_ok=True)
    deck_path = own.folder / f"{name}.sp"
    deck_path.write_text(text)
    converter.kit_cells(own.folder, [deck_path], conditions.netlist)
    waves = converter.run(own, text, name)
    return waves, converter.analysis_seconds(own, name)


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


def sine_record(conditions, part):
    """One of the record's parts, each a run of its own that starts with a tracking period and is shifted on by whole periods."""
    count = COUNT // SINE_PARTS
    shift = part * count * PERIOD
    phase = 360 * FREQUENCY * shift % 360
    positive = f"sin({COMMON} {AMPLITUDE / 2:.6g} {FREQUENCY:.9g} 0 0 {phase:.6g})"
    negative = f"sin({COMMON} {-AMPLITUDE / 2:.6g} {FREQUENCY:.9g} 0 0 {phase:.6g})"
    stop = sampling_edge(count) + CHECK_DELAY + 5e-9
    text = deck(conditions, f"model: near-Nyquist record of the sampling network, part {part + 1} of {SINE_PARTS}",
                positive, negative, stop, ["v(sample)", "v(topp)", "v(topn)"])
    waves, seconds = run(conditions, f"sine{part + 1}", text)
    edges, held, drift = held_samples(waves, conditions.vddd, count)
    edges = edges + shift
    inputs = AMPLITUDE * numpy.sin(2 * math.pi * FREQUENCY * edges)
    return edges, inputs, held, drift, seconds


def ramp_level(index):
    """The differential input that ramp sample index (1 to RAMP_COUNT) is taken at; sample 0 only starts the run."""
    return -PLANNED_FULL_SCALE / 2 + (index - 1) * RAMP_SLOPE * converter.PERIOD


def ramp_line(stop):
    """[(time, differential input)]: each sample's stretch of the ramp, stepping to the next one just before it tracks."""
    def level(index, time):
        return ramp_level(index) + RAMP_SLOPE * (time - sampling_edge(index))

    points = [(0.0, level(0, 0.0))]
    for index in range(1, RAMP_COUNT + 1):
        step = index * PERIOD - RAMP_STEP_LEAD
        points += [(step, level(index - 1, step)), (step + EDGE, level(index, step + EDGE))]
    return points + [(stop, level(RAMP_COUNT, stop))]


def ramp_record(conditions):
    last = sampling_edge(RAMP_COUNT)
    step_times = [last + STEP_START + index * STEP_SPACING for index in range(len(STEP_CODES))]
    stop = step_times[-1] + STEP_SPACING
    line = ramp_line(stop)

    def source(sign):
        return "pwl(" + " ".join(f"{time:.12g} {COMMON + sign * value / 2:.9g}" for time, value in line) + ")"

    text = deck(conditions, "model: slow ramp through the sampling network, then code steps", source(1), source(-1), stop,
                ["v(sample)", "v(topp)", "v(topn)", "v(vref)"], steps=[(0.0, 512), *zip(step_times, STEP_CODES)],
                sample=sample_pulses(conditions.vddd, RAMP_COUNT + 1))
    waves, seconds = run(conditions, "ramp", text)
    edges, held, drift = held_samples(waves, conditions.vddd, RAMP_COUNT)
    inputs = numpy.array([ramp_level(index) + RAMP_SLOPE * (edge - sampling_edge(index))
                          for index, edge in enumerate(edges, start=1)])

    # TOP-PLATE STEPS
    time = waves["time"]
    before = step_times[0] - 5e-9
    steps = {}
    for half in ("p", "n"):
        top = waves[f"v(top{half})"]
        steps[half] = [(code, value_at(time, top, when + STEP_READ) - value_at(time, top, before),
                        value_at(time, waves["v(vref)"], when + STEP_READ)) for code, when in zip(STEP_CODES, step_times)]
    quiet = value_at(time, waves["v(vref)"], before)
    return edges, inputs, held, drift, seconds, steps, quiet


# COMPARATOR
def comparator_run(conditions):
    """Offset and .noise estimate of the comparator at the corner, on the lumped top-plate load of its sign-off deck."""
    folder = conditions.folder / "comparator"
    folder.mkdir(exist_ok=True)
    figures, _ = comparator_deck.run(folder, conditions.header, conditions.netlist, "lumped", comparator_deck.OFFSET_AND_NOISE)
    return figures


# MODEL
def parameters(conditions, steps, quiet, comparator, seed):
    halves = half_weights(conditions.netlist, "boule_cdac", cdac_geometry.ROW_UNITS)
    weights = {half: [halves[half][bit] for bit in range(converter.BITS)] for half in halves}
    capacitance = {half: model.fit_top_capacitance(steps[half], weights[half], half, quiet) for half in halves}
    require(conditions.temperature is not None, "SIGNOFF_TEMP is unset, so kT/C has no temperature")
    # The comparator decides up above its trip point, so the model's offset is the trip point negated.
    return model.Parameters(weights["p"], weights["n"], capacitance["p"], capacitance["n"], conditions.vref,
                            conditions.temperature, offset=-comparator["offset_mv"] * 1e-3,
                            noise_rms=comparator["noise_uv"] * 1e-6, seed=seed)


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
    with concurrent.futures.ThreadPoolExecutor(max_workers=side_by_side(SINE_PARTS + 2)) as pool:
        parts = [pool.submit(sine_record, conditions, part) for part in range(SINE_PARTS)]
        ramp = pool.submit(ramp_record, conditions)
        comparator = pool.submit(comparator_run, conditions).result()
        parts, ramp = [part.result() for part in parts], ramp.result()
    edges, inputs, held = (numpy.concatenate([part[index] for part in parts]) for index in range(3))
    sine_drift, sine_seconds = max(part[3] for part in parts), sum(part[4] for part in parts)
    ramp_edges, ramp_inputs, ramp_held, ramp_drift, ramp_seconds, steps, quiet = ramp
    print(f"sine record of {COUNT} samples at a {PERIOD * 1e9:.2f} ns period, {RECORD_CYCLES} cycles of {FREQUENCY / 1e3:.2f} kHz")
    print(f"ngspice analysis time {sine_seconds:.0f} s for the sine record, {ramp_seconds:.0f} s for the ramp")

    # FULL SCALE AND LEVEL
    full_scale = sampling.full_scale_from_steps(steps, STEP_CODES)
    lsb = full_scale / 2 ** converter.BITS
    print(f"full scale {full_scale:.4f} V from the code steps, sine record at {sampling.level_dbfs(AMPLITUDE, full_scale):.3f} dBFS "
          f"({2 * AMPLITUDE:.4f} V peak to peak, planned on {PLANNED_FULL_SCALE} V)")
    level = sampling.checked_level(AMPLITUDE, full_scale, LEVEL_DBFS, LEVEL_TOLERANCE_DB)
    drift = max(sine_drift, ramp_drift)
    require(drift < 0.1 * lsb, f"the held top plates still move by {drift * 1e3:.3f} mV after the read")

    # 2 MS/S ORDER
    # Put back in the order that 2 MS/s takes them, the samples make the record of 31 cycles.
    order = sampling.phase_order(edges, FREQUENCY, sampling_edge(1, converter.PERIOD), CYCLES, COUNT)
    edges, inputs, held = edges[order], inputs[order], held[order]
    write_table(conditions.folder / "sampling_records.csv", ["record", "index", "edge_s", "input_v", "held_v"],
                [[name, index, f"{edge:.12g}", f"{value:.9g}", f"{sample:.9g}"]
                 for name, record in (("sine", (edges, inputs, held)), ("ramp", (ramp_edges, ramp_inputs, ramp_held)))
                 for index, (edge, value, sample) in enumerate(zip(*record))])

    # MODEL ON THE RECORDS
    folder = conditions.folder / "model"
    folder.mkdir(exist_ok=True)
    model.compile_model(folder)
    sine_parameters = parameters(conditions, steps, quiet, comparator, SINE_SEED)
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
