#!/usr/bin/env python3
import concurrent.futures
import csv
import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy  # noqa: E402

from boule import converter, sampling  # noqa: E402
from boule.converter import Conditions, RunError, crossings, report, require  # noqa: E402

# RECORD PLAN
# Full scale is taken as the cdac bench's 1.913 V differential at tt on the drawn array with the
# switched-well switch, so -0.5 dBFS is 0.903 V peak differential. It scales the stimulus and the LSB.
FULL_SCALE = 1.913
LSB = FULL_SCALE / 1024
COMMON = 0.75
PERIOD = converter.PERIOD
TRACK = converter.TRACK
EDGE = converter.EDGE
COUNT = 64
CYCLES = 31
AMPLITUDE = FULL_SCALE / 2 * 10 ** (-0.5 / 20)
RAMP_COUNT = 17
READ_DELAY = 20e-9  # after the sampling edge, once the wells have returned to the rails
CHECK_DELAY = 60e-9
# A held sample must hold to about 0.1 LSB (0.2 mV), which the default reltol does not promise.
OPTIONS = ".options reltol=1e-4 abstol=1e-11"


def sampling_edge(index):
    return TRACK + index * PERIOD + EDGE / 2


def top_plate_load(code=512):
    """Both halves of the drawn CDAC, as sign-off simulates it, with their drivers holding a code through kit buffers on vddd."""
    lines = []
    for bit in range(converter.BITS):
        high = code >> bit & 1
        lines.append(f"xdac{bit} {'vddd' if high else 'vssd'} vssd vssd vddd vddd dac{bit} sky130_fd_sc_hd__buf_2")
        lines.append(f"xdacn{bit} {'vssd' if high else 'vddd'} vssd vssd vddd vddd dacn{bit} sky130_fd_sc_hd__buf_2")
    bits = " ".join(f"dac{bit}" for bit in range(converter.BITS))
    complements = " ".join(f"dacn{bit}" for bit in range(converter.BITS))
    lines.append(f"xcdac topp topn {bits} {complements} vref vssa boule_cdac")
    return lines


def deck(conditions, title, positive, negative, stop, saves):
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
        f"vsample sample_source 0 pulse({vddd} 0 {TRACK:.6g} {EDGE} {EDGE} {PERIOD - TRACK - EDGE:.6g} {PERIOD:.6g})",
        "rsample sample_source sample 50",
        "",
        "* SAMPLE SWITCHES",
        "xswitchp vinp topp sample vdda vssa boule_sample_switch",
        "xswitchn vinn topn sample vdda vssa boule_sample_switch",
        "",
        "* TOP-PLATE LOAD",
        *top_plate_load(),
        "",
        "* COMPARATOR IN RESET",
        "rclock clkreq vssd 50",
        "xcomparator topp topn clkreq ready decision vdda vssa vddd vssd vref boule_comparator",
        "",
        f".tran 0.1n {stop:.6g} 0 2n",
        ".control",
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
    """Differential top plate read after each sampling edge, with the edges found in the run."""
    time = waves["time"]
    edges = crossings(time, waves["v(sample)"], vdd / 2, rising=False)
    require(len(edges) >= count + 1, f"{len(edges)} sampling edges for {count + 1} periods")
    edges = edges[1:count + 1]
    planned = [sampling_edge(index) for index in range(1, count + 1)]
    require(max(abs(found - want) for found, want in zip(edges, planned)) < 1e-9, "the sampling edges are off their plan")
    difference = waves["v(topp)"] - waves["v(topn)"]
    held = numpy.interp([edge + READ_DELAY for edge in edges], time, difference)
    later = numpy.interp([edge + CHECK_DELAY for edge in edges], time, difference)
    drift = numpy.max(numpy.abs(later - held))
    require(drift < 0.1 * LSB, f"the held top plates still move by {drift * 1e3:.3f} mV after the read")
    return numpy.asarray(edges), held


def sine_record(conditions):
    frequency = CYCLES / COUNT / PERIOD
    sampling.coherent_cycles(frequency, 1 / PERIOD, COUNT)
    positive = f"sin({COMMON} {AMPLITUDE / 2:.6g} {frequency:.9g})"
    negative = f"sin({COMMON} {-AMPLITUDE / 2:.6g} {frequency:.9g})"
    stop = sampling_edge(COUNT) + CHECK_DELAY + 5e-9
    text = deck(conditions, "model: near-Nyquist record of the sampling network", positive, negative, stop,
                ["v(sample)", "v(topp)", "v(topn)"])
    waves, seconds = run(conditions, "sine", text)
    edges, held = held_samples(waves, conditions.vddd, COUNT)
    inputs = AMPLITUDE * numpy.sin(2 * math.pi * frequency * edges)
    return edges, inputs, held, seconds


def ramp_record(conditions):
    first, last = sampling_edge(1), sampling_edge(RAMP_COUNT)
    slope = FULL_SCALE / (last - first)
    stop = last + CHECK_DELAY + 5e-9

    def line(sign):
        return converter.pwl([(0, COMMON + sign * (-FULL_SCALE / 2 - slope * first) / 2),
                              (stop, COMMON + sign * (-FULL_SCALE / 2 + slope * (stop - first)) / 2)])

    text = deck(conditions, "model: slow ramp through the sampling network", line(1), line(-1), stop,
                ["v(sample)", "v(topp)", "v(topn)"])
    waves, seconds = run(conditions, "ramp", text)
    edges, held = held_samples(waves, conditions.vddd, RAMP_COUNT)
    inputs = -FULL_SCALE / 2 + slope * (edges - first)
    return edges, inputs, held, seconds


def write_records(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["record", "index", "edge_s", "input_v", "held_v"])
        for name, (edges, inputs, held, _) in records.items():
            for index, (edge, value, sample) in enumerate(zip(edges, inputs, held)):
                writer.writerow([name, index, f"{edge:.12g}", f"{value:.9g}", f"{sample:.9g}"])


def main():
    conditions = Conditions.from_environment()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        sine = pool.submit(sine_record, conditions)
        ramp = pool.submit(ramp_record, conditions)
        records = {"sine": sine.result(), "ramp": ramp.result()}
    write_records(conditions.folder / "sampling_records.csv", records)

    _, _, held, sine_seconds = records["sine"]
    _, inputs, ramp_held, ramp_seconds = records["ramp"]
    print(f"ngspice analysis time {sine_seconds:.0f} s for the sine record, {ramp_seconds:.0f} s for the ramp")
    report({
        "sampling_sndr_db": sampling.sndr_db(held, CYCLES),
        "sampling_harmonic_dbc": sampling.largest_harmonic_dbc(held, CYCLES),
        "sampling_inl_lsb": sampling.static_nonlinearity_lsb(inputs, ramp_held, LSB),
        "sampling_gain": (ramp_held[-1] - ramp_held[0]) / (inputs[-1] - inputs[0]),
    })


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError) as error:
        sys.exit(f"model: {error}")
