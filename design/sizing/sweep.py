#!/usr/bin/env python3
"""Write the gm/ID and inverter-delay tables of doc/sizing from ngspice sweeps of the kit's devices."""

import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "doc" / "sizing"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# DEVICES AND LENGTHS
DEVICES = [
    ("nfet_01v8", 0.15), ("nfet_01v8", 0.5),
    ("pfet_01v8", 0.15), ("pfet_01v8", 0.5),
    ("nfet_01v8_lvt", 0.35), ("nfet_01v8_lvt", 0.5),
]
CORNERS = [("tt", 1.8, 27), ("ss", 1.62, -20), ("ff", 1.98, 85)]
LOADS_FF = [2, 5, 10, 20, 50, 100]
WIDTH = 1.0
STEP = 0.025

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "rror" in done.stdout:
        sys.exit(f"ngspice failed on {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


# GM/ID SWEEP
def sweep_device(device, length, folder):
    polarity = -1 if device.startswith("p") else 1
    inner = f"@m.xm.msky130_fd_pr__{device}"
    body = "vdd" if polarity < 0 else "0"
    deck = f"""* {device} L={length}
.lib {MODELS} tt
.temp 27
vdd vdd 0 1.8
vg g 0 0
vd d 0 0
xm d g 0 {body} sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}
.control
save i(vd) {inner}[gm] {inner}[gds] {inner}[cgg]
dc vg 0 {polarity * 1.8} {polarity * STEP}
wrdata {device}_{length}.txt i(vd) {inner}[gm] {inner}[gds] {inner}[cgg]
.endc
.end
"""
    if polarity < 0:  # source at vdd for the pfet, so sweep gate and drain below it
        deck = deck.replace("vg g 0 0", "vg g vdd 0").replace("vd d 0 0", "vd d vdd -0.9").replace("xm d g 0 vdd", "xm d g vdd vdd")
    else:
        deck = deck.replace("vd d 0 0", "vd d 0 0.9")
    run(deck, folder, f"{device}_{length}")
    rows = []
    for line in (folder / f"{device}_{length}.txt").read_text().split("\n"):
        words = line.split()
        if len(words) < 8:
            continue
        vgs, current = abs(float(words[0])), abs(float(words[1]))
        gm, gds, cgg = abs(float(words[3])), abs(float(words[5])), abs(float(words[7]))
        if current < 1e-12 or cgg <= 0:
            continue
        rows.append({
            "vgs_v": round(vgs, 4),
            "id_per_w_ua_um": current / WIDTH * 1e6,
            "gm_id_per_v": gm / current,
            "gain_vv": gm / gds if gds > 0 else math.inf,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
        })
    if len(rows) < 40:
        sys.exit(f"{device} L={length}: the sweep gave {len(rows)} points")
    return rows


# INVERTER DELAY
def inverter_delays(folder):
    rows = []
    for process, vdd, temp in CORNERS:
        for load in LOADS_FF:
            name = f"inv_{process}_{load}"
            deck = f"""* inverter into {load} fF
.lib {MODELS} {process}
.temp {temp}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 {junctions(0.84)}
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}
cload out 0 {load}f
.tran 5p 10n
.meas tran tphl trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1
.meas tran tplh trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1
.end
"""
            text = run(deck, folder, name)
            values = {}
            for line in text.split("\n"):
                words = line.split()
                if len(words) >= 3 and words[0] in ("tphl", "tplh") and words[1] == "=":
                    values[words[0]] = float(words[2])
            if set(values) != {"tphl", "tplh"}:
                sys.exit(f"{name}: a delay measure failed")
            rows.append({"corner": process, "vdd_v": vdd, "temp_c": temp, "load_ff": load,
                         "tphl_ps": values["tphl"] * 1e12, "tplh_ps": values["tplh"] * 1e12})
    return rows


def write(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR", "/tmp")) as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(SPICEINIT)
        for device, length in DEVICES:
            write(OUT / f"{device}_l{length}.csv", sweep_device(device, length, folder))
        write(OUT / "inverter_delay.csv", inverter_delays(folder))
    print(f"tables written to {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
