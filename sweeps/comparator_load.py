#!/usr/bin/env python3
"""Run the comparator's mismatch samples with the held array and with the lumped load, and print both seed by seed."""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boule.cost import read_cpu_seconds  # noqa: E402

CONFIG = "sweeps/boule_comparator_load.toml"
BENCHES = {"array": "comparator_array", "lumped": "comparator_lumped"}
SAMPLES = 30
FIGURES = ["offset_mv", "noise_uv", "residue_ok", "resolve_ns", "kickback_lsb", "lsb_mv"]
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)$", re.M)


def sample(folder):
    """(seed, {figure: value}, CPU seconds, analysis seconds) of one sample's folder."""
    log = folder / "command.log"
    if not log.exists():
        raise SystemExit(f"comparator_load: {log} is missing")
    text = log.read_text(errors="replace")
    found = {name: float(value) for name, value in PRINTED.findall(text)}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"comparator_load: {log} lacks {', '.join(missing)}")
    seed = re.search(r"(?m)^\.option seed=(\d+)", (folder / "header.spice").read_text())
    cpu = read_cpu_seconds(text)
    if not seed or cpu is None:
        raise SystemExit(f"comparator_load: no seed or CPU time in {folder}")
    analysis = sum(float(value) for path in folder.glob("*.log") if path.name != "command.log"
                   for value in ANALYSIS.findall(path.read_text(errors="replace")))
    return int(seed[1]), found, cpu, analysis


def runs(load):
    spec = ROOT / "build" / "signoff" / f"boule_comparator_load.sim.{BENCHES[load]}" / "spec" / BENCHES[load]
    return {seed: (found, cpu, analysis) for seed, found, cpu, analysis in
            (sample(spec / f"tt_sample_{index}") for index in range(1, SAMPLES + 1))}


def summary(values):
    return f"{statistics.mean(values):.3f}", f"{statistics.stdev(values):.3f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", action="store_true", help="print the table from the runs already in build")
    if not parser.parse_args().table:
        for bench in BENCHES.values():
            command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", str(SAMPLES)]
            print("$ " + " ".join(command), flush=True)
            subprocess.run(command, cwd=ROOT)

    array, lumped = runs("array"), runs("lumped")
    if sorted(array) != sorted(lumped):
        raise SystemExit("comparator_load: the two runs hold different seeds")
    print("| Seed | Offset, array (mV) | Offset, lumped (mV) | Difference (uV) | Noise, array (uV) | Noise, lumped (uV) "
          "| Residue, array | Residue, lumped |")
    print("|---|---|---|---|---|---|---|---|")
    for seed in sorted(array):
        first, second = array[seed][0], lumped[seed][0]
        print(f"| {seed} | {first['offset_mv']:.4f} | {second['offset_mv']:.4f} | {(second['offset_mv'] - first['offset_mv']) * 1e3:.1f} "
              f"| {first['noise_uv']:.2f} | {second['noise_uv']:.2f} | {first['residue_ok']:.0f} | {second['residue_ok']:.0f} |")
    print()
    print("| Load | Offset mean (mV) | Offset sigma (mV) | Noise mean (uV) | Residue right | LSB mean (mV) | CPU a sample (s) | ngspice analysis a sample (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, found in (("array", array), ("lumped", lumped)):
        mean, sigma = summary([value[0]["offset_mv"] for value in found.values()])
        print(f"| {name} | {mean} | {sigma} | {statistics.mean(value[0]['noise_uv'] for value in found.values()):.2f} "
              f"| {sum(value[0]['residue_ok'] == 1 for value in found.values())} of {len(found)} "
              f"| {statistics.mean(value[0]['lsb_mv'] for value in found.values()):.4f} "
              f"| {statistics.mean(value[1] for value in found.values()):.1f} | {statistics.mean(value[2] for value in found.values()):.1f} |")
    moved = [abs(lumped[seed][0]["offset_mv"] - array[seed][0]["offset_mv"]) * 1e3 for seed in array]
    print(f"\nlargest offset difference {max(moved):.1f} uV; {sum(value > 0.5 for value in moved)} of {len(moved)} samples moved")


if __name__ == "__main__":
    main()
