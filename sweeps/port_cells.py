#!/usr/bin/env python3
"""The merged port cells of rtl/boule_port_cells.spice against the kit's own, one cell of each side by side."""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boule.jobs import side_by_side  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
MERGED = ROOT / "rtl" / "boule_port_cells.spice"

# Process, vddd and temperature of the sign-off corners
CORNERS = {"tt": ("tt", 1.80, 27), "ss_cold": ("ss", 1.62, -20), "ff_hot": ("ff", 1.98, 85)}
# Kit cell, merged cell, load: the dac line's driver gates and bus wiring, or clkreq's and2b_1
PAIRS = [
    ("sky130_fd_sc_hd__buf_4", "boule_buf_4_merged", "c{node} {node} 0 120f"),
    ("sky130_fd_sc_hd__buf_2", "boule_buf_2_merged",
     "x{node}_load vssd {node} vssd vssd {supply} {supply} {node}_arm sky130_fd_sc_hd__and2b_1\nc{node} {node} 0 3f"),
]
FIGURES = ("delay_rise", "delay_fall", "edge_rise", "edge_fall", "charge")


def deck(section, volts, degrees):
    low, half, high = 0.1 * volts, 0.5 * volts, 0.9 * volts
    lines = [
        "Merged and kit port cells",
        f".lib {MODELS} {section}",
        f".include {CELLS}",
        f".include {MERGED}",
        f".temp {degrees}",
        ".options reltol=1e-5",
        "vssd vssd 0 0",
        "* The output bridge's 50 ps ramp",
        f"vdrive drive 0 pwl(0 0 1n 0 1.05n {volts} 5n {volts} 5.05n 0)",
    ]
    measures = []
    for kit, merged, load in PAIRS:
        for cell, tag in ((kit, "kit"), (merged, "merged")):
            node = f"{tag}_{kit.split('__')[1]}"
            supply = f"vdd_{node}"
            lines += [f"v{supply} {supply} 0 {volts}", f"x{node} drive vssd vssd {supply} {supply} {node} {cell}",
                      load.format(node=node, supply=supply)]
            measures += [
                f"meas tran {node}_delay_rise trig v(drive) val={half} rise=1 targ v({node}) val={half} rise=1",
                f"meas tran {node}_delay_fall trig v(drive) val={half} fall=1 targ v({node}) val={half} fall=1",
                f"meas tran {node}_edge_rise trig v({node}) val={low} rise=1 targ v({node}) val={high} rise=1",
                f"meas tran {node}_edge_fall trig v({node}) val={high} fall=1 targ v({node}) val={low} fall=1",
                f"meas tran {node}_charge integ i(v{supply}) from=0.5n to=9n",
            ]
    lines += [
        ".control",
        "set num_threads=1",
        "tran 1p 9n",
        *measures,
        "print @m.xkit_buf_4.x0.msky130_fd_pr__nfet_01v8[m] @m.xmerged_buf_4.x0.msky130_fd_pr__nfet_01v8[m]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner):
    with tempfile.TemporaryDirectory(prefix=f"port_cells_{corner}_") as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        Path(folder, "deck.cir").write_text(deck(*CORNERS[corner]))
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    wanted = [f"{tag}_{kit.split('__')[1]}_{figure}" for kit, _, _ in PAIRS for tag in ("kit", "merged") for figure in FIGURES]
    missing = [name for name in wanted if name not in values]
    multipliers = re.findall(r"^@m\.x(\w+?)_buf_4\.x0\.msky130_fd_pr__nfet_01v8\[m\]\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if done.returncode != 0 or missing or len(multipliers) != 2:
        raise RuntimeError(f"ngspice at {corner}: missing {missing} or the device multipliers\n{log[-3000:]}")
    return corner, values, {tag.lower(): float(value) for tag, value in multipliers}


def main():
    with ThreadPoolExecutor(max_workers=side_by_side(len(CORNERS))) as pool:
        results = list(pool.map(run, CORNERS))
    print("| corner | cell | device m, kit and merged | figure | kit | merged | difference |")
    print("|---|---|---|---|---|---|---|")
    worst = 0.0
    for corner, values, multipliers in results:
        for kit, merged, _ in PAIRS:
            short = kit.split("__")[1]
            for figure in FIGURES:
                old, new = values[f"kit_{short}_{figure}"], values[f"merged_{short}_{figure}"]
                scale, unit = (1e15, "fC") if figure == "charge" else (1e12, "ps")
                shown = (f"{multipliers['kit']:.0f} and {multipliers['merged']:.0f}" if short == "buf_4" else "")
                print(f"| {corner} | {short} | {shown} | {figure} | {old * scale:.3f} {unit} | {new * scale:.3f} {unit} | "
                      f"{(new - old) * scale:+.2e} {unit} |")
                worst = max(worst, abs(new - old) / abs(old))
    print(f"largest relative difference {worst:.2e}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"port_cells: {error}")
