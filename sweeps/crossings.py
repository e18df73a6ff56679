#!/usr/bin/env python3
"""Run each block's shortest bench at the crossing corners and write doc/crossings.md."""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/boule_crossings.toml"

DEVICE_CROSSINGS = ["sf_cold", "sf_hot", "fs_cold", "fs_hot", "ss_hot", "ff_cold"]
PASSIVE_CROSSINGS = ["tt_rc_high", "tt_rc_low"]
SUPPLY_CROSSINGS = ["ss_cold_high", "ss_cold_vdda_high", "ss_cold_vddd_high"]
SIGNOFF_CORNERS = ["tt", "ss_cold", "ff_hot"]

# BENCHES AND THEIR CROSSINGS
# The decks take one supply, so only the whole converter runs at split supplies. The drawn CDAC
# is also extracted with the metal's low- and high-capacitance styles and run at the sign-off corners.
PLAN = {
    "comparator": (CONFIG, DEVICE_CROSSINGS + PASSIVE_CROSSINGS + ["ss_cold_high"]),
    "cdac": (CONFIG, DEVICE_CROSSINGS + PASSIVE_CROSSINGS + ["ss_cold_high"]),
    "model": (CONFIG, DEVICE_CROSSINGS + PASSIVE_CROSSINGS + SUPPLY_CROSSINGS),
    "adc_dc": (CONFIG, SUPPLY_CROSSINGS),
    "cdac_array_lrlc": ("sweeps/boule_cdac_lrlc.toml", SIGNOFF_CORNERS),
    "cdac_array_hrhc": ("sweeps/boule_cdac_hrhc.toml", SIGNOFF_CORNERS),
}
FIGURES = {
    "comparator": ["offset_mv", "clock_delay_ns", "resolve_ns", "residue_ok", "kickback_lsb", "noise_uv"],
    "cdac": ["full_scale_v", "csample_ff"],
    "model": ["sampling_sndr_db", "sampling_inl_lsb"],
    "adc_dc": ["code_err_lsb", "conv_ns", "vref_droop_lsb", "offset_lsb"],
    "cdac_array_lrlc": ["full_scale_v"],
    "cdac_array_hrhc": ["full_scale_v"],
}
CONDITIONS = {
    "tt": "tt, 27 C, 1.8 V",
    "ss_cold": "ss, -20 C, 1.62 V, high R and C",
    "ff_hot": "ff, 85 C, 1.98 V, low R and C",
    "sf_cold": "sf, -20 C, 1.62 V",
    "sf_hot": "sf, 85 C, 1.62 V",
    "fs_cold": "fs, -20 C, 1.62 V",
    "fs_hot": "fs, 85 C, 1.62 V",
    "ss_hot": "ss, 85 C, 1.62 V, high R and C",
    "ff_cold": "ff, -20 C, 1.62 V, low R and C",
    "ss_cold_high": "ss, -20 C, 1.98 V, high R and C",
    "ss_cold_vdda_high": "ss, -20 C, vdda 1.98 V, vddd 1.62 V, high R and C",
    "ss_cold_vddd_high": "ss, -20 C, vdda 1.62 V, vddd 1.98 V, high R and C",
    "tt_rc_high": "tt, 27 C, 1.8 V, high R and C",
    "tt_rc_low": "tt, 27 C, 1.8 V, low R and C",
}
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class CrossingError(RuntimeError):
    """A crossing run failed or left no figures."""


def deck_bench(bench):
    """The sign-off bench behind a plan entry; the metal-style entries run cdac_array."""
    return "cdac_array" if bench.startswith("cdac_array") else bench


def bench_folder(config, bench):
    name = Path(config).name.removesuffix(".toml")
    return ROOT / "build" / "signoff" / f"{name}.sim.{deck_bench(bench)}" / "spec"


def printed_figures(folder, corner, bench):
    """The figures that the bench itself printed in its log at this corner."""
    for log in ("command.log", "run.log"):
        path = folder / bench / corner / log
        if path.exists():
            return {name: float(value) for name, value in PRINTED.findall(path.read_text(errors="replace"))}
    raise CrossingError(f"{bench} at {corner}: no log in {folder / bench / corner}")


def row_status(folder):
    """(row, value, status) for every row of the run, from the tables that the run leaves."""
    with open(folder / "values.csv", newline="") as handle:
        values = list(csv.DictReader(handle))
    statuses = [line.split("|")[-2].strip() for line in (folder / "table.md").read_text().splitlines()[2:] if line.startswith("|")]
    if len(statuses) != len(values):
        raise CrossingError(f"{folder}: {len(values)} values for {len(statuses)} table rows")
    return [(value["row"], float(value["value"]), status) for value, status in zip(values, statuses)]


def run_bench(bench, log):
    """Run one bench at its crossings in turn, since each run empties the bench's folder."""
    config, corners = PLAN[bench]
    results = {}
    for corner in corners:
        command = ["signoff", "sim", config, deck_bench(bench), "--corner", corner, "--samples", "0"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}\n")
        folder = bench_folder(config, bench)
        try:
            figures = printed_figures(folder, corner, deck_bench(bench))
            rows = row_status(folder)
        except (CrossingError, OSError, ValueError) as error:
            results[corner] = {"error": f"exit {done.returncode}: {error}"}
            continue
        missing = [name for name in FIGURES[bench] if name not in figures]
        results[corner] = {"figures": figures, "rows": rows,
                           "error": f"figures not printed: {', '.join(missing)}" if missing else ""}
    return bench, results


def cell(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def write_page(results, path):
    lines = [
        "# Crossing runs",
        "",
        "Generated by `sweeps/crossings.py` (`make crossings`) from `signoff sim` runs of the project's benches at the",
        "corners of `sweeps/boule_crossings.toml`, outside CI. Do not edit by hand. Every figure is from the",
        "transistor benches as they stand when the page was written, with the drawn CDAC extracted (nominal",
        "metal) where sign-off simulates it. The cdac_array entries run the drawn CDAC alone, extracted by",
        "`sweeps/extract_metal.py` with Magic's low- (lrlc) and high-capacitance (hrhc) metal styles, at the",
        "sign-off corners. The row status is the one that the sign-off command printed for that run.",
    ]
    for bench, corners in results.items():
        names = FIGURES[bench]
        lines += ["", f"## {bench}", "", "| Crossing | Conditions | " + " | ".join(names) + " | Rows |",
                  "|---" * (len(names) + 3) + "|"]
        for corner, result in corners.items():
            if result.get("error") and "figures" not in result:
                lines.append(f"| {corner} | {CONDITIONS[corner]} | " + " | ".join("failed" for _ in names)
                             + f" | run failed: {result['error']} |")
                continue
            figures = result["figures"]
            missed = [f"{row} {cell(value)} {status}" for row, value, status in result["rows"] if not status.startswith(("met", "measured"))]
            summary = "; ".join(missed) if missed else "all met"
            if result["error"]:
                summary += f"; {result['error']}"
            lines.append(f"| {corner} | {CONDITIONS[corner]} | " + " | ".join(cell(figures.get(name, "missing")) for name in names)
                         + f" | {summary} |")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=sorted(PLAN), help="run only these benches")
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args()
    benches = arguments.bench or list(PLAN)

    log_path = ROOT / "build" / "crossings.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log, ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        done = dict(pool.map(lambda bench: run_bench(bench, log), benches))
    results = {bench: done[bench] for bench in benches}
    # A partial run leaves the committed page alone.
    write_page(results, ROOT / "doc" / "crossings.md" if not arguments.bench else log_path.with_suffix(".md"))

    failed = [f"{bench} at {corner}" for bench, corners in results.items() for corner, result in corners.items() if result["error"]]
    if failed:
        sys.exit("crossing runs that failed: " + ", ".join(failed))


if __name__ == "__main__":
    main()
