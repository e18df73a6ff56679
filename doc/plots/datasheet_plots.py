"""Datasheet plots, drawn from the run folders of a sign-off run of signoff/boule.toml."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CYCLES = 31
CONVERSION = 2  # the second recorded conversion of adc_dc, after the discarded one
PERIOD = 500e-9


def table(path):
    if not path.exists():
        sys.exit(f"{path} is missing: run the bench first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def waves(path):
    if not path.exists():
        sys.exit(f"{path} is missing: run the bench first")
    with open(path) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def printed(path, name):
    """A figure that a command bench printed as 'name = value' in its log."""
    if not path.exists():
        sys.exit(f"{path} is missing: run the bench first")
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        sys.exit(f"{path} prints {name} {len(found)} times")
    return float(found[0])


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUTPUT / name, dpi=100)
    plt.close(figure)
    print(f"wrote doc/plots/{name}")


# MODEL SPECTRUM
def spectrum(runs):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        codes = numpy.array([float(row["code"]) for row in table(runs / "model" / corner / "model_sine.csv")])
        power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
        power[1:] *= 2
        level = 10 * numpy.log10(numpy.maximum(power / power[CYCLES], 1e-12))
        bins = numpy.arange(len(power)) / len(codes)
        axis.vlines(bins[1:], -120, level[1:], colors=COLOURS[corner], linewidth=1.2)
        axis.set_ylim(-100, 5)
        axis.set_title(corner)
        axis.set_xlabel("frequency / fs")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dBc")
    figure.suptitle("Model, 64 held samples of a -0.5 dBFS sine at 31/64 fs", fontsize=10)
    save(figure, "model_spectrum.png")


# DNL AND INL
def linearity(runs):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.8), sharex=True)
    for corner in CORNERS:
        rows = table(runs / "model" / corner / "model_density.csv")
        codes = [int(row["code"]) for row in rows]
        top.plot(codes, [float(row["dnl_lsb"]) for row in rows], color=COLOURS[corner], linewidth=0.6, label=corner)
        bottom.plot(codes, [float(row["inl_lsb"]) for row in rows], color=COLOURS[corner], linewidth=0.8, label=corner)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, ncol=3, loc="upper right")
    figure.suptitle("Model code density, extracted weights and the sampled transfer", fontsize=10)
    save(figure, "model_dnl_inl.png")


# SAMPLED TRANSFER
def transfer(runs):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        rows = [row for row in table(runs / "model" / corner / "sampling_records.csv") if row["record"] == "ramp"]
        inputs = numpy.array([float(row["input_v"]) for row in rows])
        held = numpy.array([float(row["held_v"]) for row in rows])
        lsb = printed(runs / "model" / corner / "command.log", "full_scale_v") / 1024
        slope = (held[-1] - held[0]) / (inputs[-1] - inputs[0])
        error = (held - (held[0] + slope * (inputs - inputs[0]))) / slope / lsb
        axis.plot(inputs, error, "o-", color=COLOURS[corner], markersize=3, label=corner)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("held error after endpoint fit (LSB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Sampling network, held samples of a slow ramp (transistors)", fontsize=10)
    save(figure, "sampled_transfer.png")


# ONE CONVERSION
def conversion(runs):
    recorded = waves(runs / "adc_dc" / "tt" / "waves.txt")
    time = recorded["time"]
    sampling = CONVERSION * PERIOD + 200e-9
    start = sampling - 5e-9
    inside = (time >= start) & (time <= start + 100e-9)
    figure, (plates, ready, droop) = plt.subplots(3, 1, figsize=(7, 5.6), sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 1, 1.2]})
    nanoseconds = (time[inside] - start) * 1e9
    plates.plot(nanoseconds, recorded["v(xadc.topp)"][inside], label="topp")
    plates.plot(nanoseconds, recorded["v(xadc.topn)"][inside], label="topn")
    plates.set_ylabel("V")
    plates.legend(fontsize=8)
    plates.grid(alpha=0.3)
    ready.plot(nanoseconds, recorded["v(xadc.ready)"][inside], color="tab:purple", label="ready")
    ready.plot(nanoseconds, recorded["v(eoc)"][inside], color="tab:gray", label="eoc")
    ready.plot(nanoseconds, recorded["v(sample)"][inside], color="tab:olive", linewidth=0.8, label="sample")
    ready.set_ylabel("V")
    ready.legend(fontsize=8, ncol=3)
    ready.grid(alpha=0.3)
    # VREF against its value at the sampling edge, in LSB of VREF/1024, with the rising comparator
    # clock edges marked: the droop row reads VREF just before each of them.
    vref = recorded["v(vref)"]
    lsb = float(numpy.interp(sampling, time, vref)) / 1024
    deviation = (vref - numpy.interp(sampling, time, vref)) / lsb
    droop.plot(nanoseconds, deviation[inside], color="tab:brown", linewidth=0.8, label="VREF")
    clock = recorded["v(xadc.xcomparator.clk)"]
    high = clock > clock.max() / 2
    edges = [index for index in numpy.nonzero(~high[:-1] & high[1:])[0] if inside[index]]
    droop.plot((time[edges] - start) * 1e9, deviation[edges], "v", color="black", markersize=4,
               label="comparator clock edges")
    droop.axhline(-0.25, color="tab:red", linewidth=0.8, linestyle="--", label="limit at the clock edges")
    droop.set_ylim(-1.5, 1.0)
    droop.set_xlabel("ns from 5 ns before the sampling edge")
    droop.set_ylabel("LSB")
    droop.legend(fontsize=8, ncol=3, loc="lower right")
    droop.grid(alpha=0.3)
    figure.suptitle("One conversion at tt, whole converter with the extracted CDAC (adc_dc)", fontsize=10)
    save(figure, "conversion_tt.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the spec folder of the run, for example build/signoff/boule/spec")
    runs = parser.parse_args().runs
    OUTPUT.mkdir(parents=True, exist_ok=True)
    spectrum(runs)
    linearity(runs)
    transfer(runs)
    conversion(runs)


if __name__ == "__main__":
    main()
