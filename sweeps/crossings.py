#!/usr/bin/env python3
"""Run each block's shortest bench at the crossing corners and write doc/crossings.md."""

import argparse
import json
import re
import subprocess
import sys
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
STORE = ROOT / "build" / "crossings"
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


def row_summary(folder):
    """[(row, worst, where, status)] of every measured row, from the table that the run leaves."""
    rows = []
    for line in (folder / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingError(f"{folder / 'table.md'}: unread line {line!r}")
        about, _, worst, unit, where, _, _, status = cells
        if not status.startswith("not measured"):
            rows.append((about, f"{worst} {unit}".strip(), where, status))
    return rows


def run_bench(bench, log):
    """One sign-off run of a bench at all of its crossings, which it runs side by side."""
    config, corners = PLAN[bench]
    command = ["signoff", "sim", config, deck_bench(bench), "--corner", ",".join(corners), "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}\n")
    folder = bench_folder(config, bench)
    result = {"corners": {}, "rows": [], "error": ""}
    for corner in corners:
        try:
            figures = printed_figures(folder, corner, deck_bench(bench))
        except CrossingError as error:
            result["corners"][corner] = {"error": str(error)}
            continue
        missing = [name for name in FIGURES[bench] if name not in figures]
        result["corners"][corner] = {"figures": figures, "error": f"not printed: {', '.join(missing)}" if missing else ""}
    try:
        result["rows"] = row_summary(folder)
    except (CrossingError, OSError) as error:
        result["error"] = str(error)
    STORE.mkdir(parents=True, exist_ok=True)
    (STORE / f"{bench}.json").write_text(json.dumps(result, indent=1))


def cell(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def write_page(path):
    lines = [
        "# Crossing runs",
        "",
        "Generated by `sweeps/crossings.py` (`make crossings`) from one `signoff sim` run of each bench over its",
        "crossings, at the corners of `sweeps/boule_crossings.toml`, outside CI. Do not edit by hand. Every figure",
        "is from the transistor benches with the drawn CDAC extracted (nominal metal) where sign-off simulates it,",
        "and the other blocks as schematics. The cdac_array entries run the drawn CDAC alone, extracted by",
        "`sweeps/extract_metal.py` with Magic's low- (lrlc) and high-capacitance (hrhc) metal styles, at the",
        "sign-off corners. Below each table, the rows are as the sign-off command judged them over that run.",
    ]
    for bench in PLAN:
        stored = STORE / f"{bench}.json"
        if not stored.exists():
            raise CrossingError(f"{stored} is missing: run sweeps/crossings.py --bench {bench}")
        result = json.loads(stored.read_text())
        names = FIGURES[bench]
        lines += ["", f"## {bench}", "", "| Crossing | Conditions | " + " | ".join(names) + " |",
                  "|---" * (len(names) + 2) + "|"]
        for corner, found in result["corners"].items():
            if "figures" not in found:
                lines.append(f"| {corner} | {CONDITIONS[corner]} | run failed: {found['error']} |" + " |" * (len(names) - 1))
                continue
            lines.append(f"| {corner} | {CONDITIONS[corner]} | "
                         + " | ".join(cell(found["figures"].get(name, "missing")) for name in names) + " |")
        lines.append("")
        if result["error"]:
            lines.append(f"The row table of this run could not be read: {result['error']}")
        for about, worst, where, status in result["rows"]:
            lines.append(f"- {about}: {status}, worst {worst} at {where}")
    lines += metal_weights()
    path.write_text("\n".join(lines) + "\n")


def metal_weights():
    """Bit weights of the finger capacitances in each extraction of the drawn CDAC, in LSB of the span."""
    sys.path[:0] = [str(ROOT), str(ROOT / "design")]
    import cdac_geometry
    from boule import weights

    extractions = {"nominal": ROOT / "build" / "extracted" / "boule_cdac.spice"}
    extractions.update({style: ROOT / "build" / "sweeps" / style / "boule_cdac.spice" for style in ("lrlc", "hrhc")})
    lines = ["", "## Weights of the drawn CDAC with metal corners", "",
             "Expected test-pin weights from the finger-to-top-plate capacitances of each extraction of the drawn",
             "CDAC (`signoff extract` for nominal metal, `sweeps/extract_metal.py` for the others), divided by the",
             "span of codes 32 to 992 as the weights bench divides its thresholds.", "",
             "| Extraction | " + " | ".join(f"bit {bit}" for bit in weights.TEST_BITS) + " |",
             "|---" * (len(weights.TEST_BITS) + 1) + "|"]
    for style, path in extractions.items():
        found = weights.expected_weights(path, "boule_cdac", cdac_geometry.ROW_UNITS)
        lines.append(f"| {style} | " + " | ".join(f"{found[bit]:.4f}" for bit in weights.TEST_BITS) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=sorted(PLAN), help="rerun only these benches")
    parser.add_argument("--page", action="store_true", help="write the page from the stored runs, running nothing")
    arguments = parser.parse_args()

    log_path = ROOT / "build" / "crossings.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "a") as log:
        for bench in [] if arguments.page else arguments.bench or PLAN:
            run_bench(bench, log)
    write_page(ROOT / "doc" / "crossings.md")

    failed = [f"{bench} at {corner}" for bench in PLAN
              for corner, found in json.loads((STORE / f"{bench}.json").read_text())["corners"].items() if found["error"]]
    if failed:
        sys.exit("crossing runs that failed: " + ", ".join(failed))


if __name__ == "__main__":
    main()
