#!/usr/bin/env python3
"""Write doc/cdac_extraction.md, the estimate netlist against the extracted CDAC."""

import csv
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import cdac_geometry as geometry  # noqa: E402
import gen_cdac  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "boule_cdac.spice"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "boule_cdac" / "spec" / "values.csv"
SIGNOFF_REPORT = ROOT / "build" / "signoff" / "boule_cdac" / "report.json"
OUTPUT = ROOT / "doc" / "cdac_extraction.md"
FINGER = re.compile(r"^[pn]\d\d[ab]$")
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "": 1.0}


def value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)", word.lower())
    if not match:
        raise SystemExit(f"unreadable capacitance {word!r} in {EXTRACTED.name}")
    return float(match[1]) * SCALE[match[2]]


def read_extraction():
    """Capacitances in fF as {net: {other net: C}}, and the drain area and perimeter on each finger."""
    if not EXTRACTED.exists():
        raise SystemExit(f"{EXTRACTED.relative_to(ROOT)} is missing: run 'signoff extract signoff/boule_cdac.toml boule_cdac'")
    couplings = defaultdict(lambda: defaultdict(float))
    drains = defaultdict(lambda: [0.0, 0.0])
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "cC":
            first, second, capacitance = words[1], words[2], value(words[3]) * 1e15
            couplings[first][second] += capacitance
            couplings[second][first] += capacitance
        elif words[0][0] in "xX" and FINGER.match(words[1]):
            sizes = dict(word.split("=") for word in words if "=" in word)
            drains[words[1]][0] += float(sizes["ad"])
            drains[words[1]][1] += float(sizes["pd"])
    if not couplings["topp"] or len(drains) != 4 * geometry.ROWS:
        raise SystemExit(f"{EXTRACTED.relative_to(ROOT)} lacks top-plate capacitors or finger drivers")
    return couplings, drains


def extracted_half(couplings, half):
    top = couplings[f"top{half}"]
    rows = geometry.ROW_UNITS[half]

    def finger(row, side):
        return top.get(f"{half}{row:02d}{side}", 0.0)

    unary = [row for row, (kind, bit) in enumerate(rows) if kind == "unary"]
    lsb = next(row for row, (kind, bit) in enumerate(rows) if kind == "binary" and bit == 0)
    dummies = [row for row, (kind, _) in enumerate(rows) if kind == "dummy"]
    fingers = sum(c for net, c in top.items() if FINGER.match(net))
    weights = sum(finger(row, "a") - finger(row, "b") for row, (kind, _) in enumerate(rows) if kind != "dummy")
    ground = sum(c for row in unary for net, c in couplings[f"{half}{row:02d}a"].items() if net != f"top{half}") / len(unary)
    return {
        "weights": weights,
        "array": sum(top.values()),
        "unary_weight": sum(finger(row, "a") - finger(row, "b") for row in unary) / len(unary),
        "lsb_weight": finger(lsb, "a") - finger(lsb, "b"),
        "unit_pair": sum(finger(row, "a") + finger(row, "b") for row in unary) / len(unary),
        "dummies": sum(finger(row, side) for row in dummies for side in "ab"),
        "comb": sum(c for net, c in top.items() if not FINGER.match(net)),
        "fingers": fingers,
        "finger_ground": ground,
    }


def estimated_half():
    coefficients = gen_cdac.COEFFICIENTS["nominal"]
    rows = gen_cdac.half_table(coefficients, "p")
    unary = [r for r in rows if r[1] == "unary"]
    lsb = next(r for r in rows if r[1] == "binary" and r[2] == 0)
    comb = gen_cdac.comb_to_substrate(coefficients) / 1000 + gen_cdac.WIRING_FF
    fingers = sum(r[3] + r[4] for r in rows) / 1000
    return {
        "weights": sum(r[3] - r[4] for r in rows if r[1] != "dummy") / 1000,
        "array": fingers + comb,
        "unary_weight": sum(r[3] - r[4] for r in unary) / len(unary) / 1000,
        "lsb_weight": (lsb[3] - lsb[4]) / 1000,
        "unit_pair": sum(r[3] + r[4] for r in unary) / len(unary) / 1000,
        "dummies": sum(r[3] + r[4] for r in rows if r[1] == "dummy") / 1000,
        "comb": comb,
        "fingers": fingers,
        "finger_ground": sum(r[5] for r in unary) / len(unary) / 1000,
    }


def signed_off_full_scale():
    if not SIGNOFF_VALUES.exists():
        raise SystemExit(f"{SIGNOFF_VALUES.relative_to(ROOT)} is missing: run 'signoff run signoff/boule_cdac.toml'")
    with SIGNOFF_VALUES.open() as handle:
        rows = {row["where"]: float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "full_scale"}
    if set(rows) != {"tt", "ss_cold", "ff_hot"}:
        raise SystemExit(f"{SIGNOFF_VALUES.relative_to(ROOT)} lacks a corner of full_scale")
    return rows


def signed_off_area():
    report = json.loads(SIGNOFF_REPORT.read_text())
    if report.get("verdict") != "PASS":
        raise SystemExit(f"{SIGNOFF_REPORT.relative_to(ROOT)} is not a passing sign-off")
    return report["figures"]["boule_cdac.area_um2"]


def main():
    couplings, drains = read_extraction()
    estimate = estimated_half()
    drawn = {half: extracted_half(couplings, half) for half in geometry.HALVES}
    load = gen_cdac.SWITCH_FF["tt"] + gen_cdac.COMPARATOR_FF
    full_scale = signed_off_full_scale()
    area = signed_off_area()

    def attenuation(half):
        return half["weights"] / (half["array"] + load)

    nfet = 0.29 * gen_cdac.DRIVER_N_WIDTH, 2 * (gen_cdac.DRIVER_N_WIDTH + 0.29)
    pfet = 0.29 * gen_cdac.DRIVER_P_WIDTH, 2 * (gen_cdac.DRIVER_P_WIDTH + 0.29)
    unary_finger = next(f"p{row:02d}a" for row, (kind, _) in enumerate(geometry.ROW_UNITS["p"]) if kind == "unary")
    rows = [
        ("Attenuation at tt", f"{attenuation(estimate):.4f}", f"{attenuation(drawn['p']):.4f}", f"{attenuation(drawn['n']):.4f}"),
        ("Sum of weights (fF)", f"{estimate['weights']:.2f}", f"{drawn['p']['weights']:.2f}", f"{drawn['n']['weights']:.2f}"),
        ("Unary unit weight (fF)", f"{estimate['unary_weight']:.3f}", f"{drawn['p']['unary_weight']:.3f}",
         f"{drawn['n']['unary_weight']:.3f}"),
        ("LSB unit weight (fF)", f"{estimate['lsb_weight']:.4f}", f"{drawn['p']['lsb_weight']:.4f}", f"{drawn['n']['lsb_weight']:.4f}"),
        ("Unary pair to the top plate (fF)", f"{estimate['unit_pair']:.3f}", f"{drawn['p']['unit_pair']:.3f}",
         f"{drawn['n']['unit_pair']:.3f}"),
        ("Unary weight over pair", f"{estimate['unary_weight'] / estimate['unit_pair']:.3f}",
         f"{drawn['p']['unary_weight'] / drawn['p']['unit_pair']:.3f}", f"{drawn['n']['unary_weight'] / drawn['n']['unit_pair']:.3f}"),
        ("All fingers to the top plate (fF)", f"{estimate['fingers']:.2f}", f"{drawn['p']['fingers']:.2f}", f"{drawn['n']['fingers']:.2f}"),
        ("End-dummy rows to the top plate (fF)", f"{estimate['dummies']:.2f}", f"{drawn['p']['dummies']:.2f}",
         f"{drawn['n']['dummies']:.2f}"),
        ("Comb, spines and wiring to other nets (fF)", f"{estimate['comb']:.2f}", f"{drawn['p']['comb']:.2f}", f"{drawn['n']['comb']:.2f}"),
        ("Top plate of the array (fF)", f"{estimate['array']:.2f}", f"{drawn['p']['array']:.2f}", f"{drawn['n']['array']:.2f}"),
        ("Unary finger a to every net but the top plate (fF)", f"{estimate['finger_ground']:.3f}", f"{drawn['p']['finger_ground']:.3f}",
         f"{drawn['n']['finger_ground']:.3f}"),
        ("Drain area on a finger, nfet plus pfet (um2)", f"{nfet[0] + pfet[0]:.4f}", f"{drains[unary_finger][0]:.4f}",
         f"{drains['n' + unary_finger[1:]][0]:.4f}"),
        ("Drain perimeter on a finger (um)", f"{nfet[1] + pfet[1]:.2f}", f"{drains[unary_finger][1]:.2f}",
         f"{drains['n' + unary_finger[1:]][1]:.2f}"),
    ]
    lines = [
        "# CDAC extraction against the estimate",
        "",
        "Generated by `layout/extraction_table.py` through `make cdac-table`; edit the script, not this file.",
        "",
        "The estimate column is the estimate netlist written by `design/gen_cdac.py` (nominal metal, P half). "
        "The extracted columns come from the Magic extraction of the drawn core that `signoff extract "
        "signoff/boule_cdac.toml boule_cdac` writes (nominal metal). Attenuation divides the sum of weights by the "
        f"array's top plate plus {load:.1f} fF of switch and comparator load at tt, the same load for both. "
        "The estimate's comb term includes its 1 fF of wiring to the switch and comparator, which is not drawn.",
        "",
        "| Quantity | Estimate | Extracted, P half | Extracted, N half |",
        "|---|---|---|---|",
        *(f"| {name} | {a} | {b} | {c} |" for name, a, b, c in rows),
        "",
        "Full scale of the extracted core from the cdac_array bench of `signoff run signoff/boule_cdac.toml` "
        "(extracted layout, switch and comparator as schematics):",
        "",
        "| Corner | Full scale |",
        "|---|---|",
        *(f"| {corner} | {full_scale[corner]:.4f} V |" for corner in ("tt", "ss_cold", "ff_hot")),
        "",
    ]
    lines += [f"The drawn core, both halves with their drivers and buses, covers {area:.0f} um2 "
              f"({area / 1e6:.5f} mm2), from the same run.", ""]
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
