#!/usr/bin/env python3
"""Extract the drawn CDAC with Magic's low- and high-capacitance metal styles into build/sweeps/STYLE/boule_cdac.spice."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "boule_cdac.gds"
STYLES = ("lrlc", "hrhc")


def schematic_ports():
    """Port order of the LVS schematic, joined over its continuation lines."""
    text = re.sub(r"\n\+", " ", (ROOT / "design" / "boule_cdac.spice").read_text())
    header = re.search(r"(?im)^\.subckt\s+boule_cdac\s+(.*)$", text)
    if not header:
        raise SystemExit("extract_metal: no .subckt boule_cdac in design/boule_cdac.spice")
    return header[1].split()


def flat_gds(folder):
    """The drawn core flattened, because Magic extracts the driver cell alone without its wells."""
    import gdstk

    library = gdstk.read_gds(str(GDS))
    tops = [cell for cell in library.top_level() if cell.name == "boule_cdac"]
    if len(tops) != 1:
        raise SystemExit(f"extract_metal: {GDS} has no top cell boule_cdac")
    flat = gdstk.Library(unit=library.unit, precision=library.precision)
    flat.add(tops[0].flatten())
    path = folder / "flat.gds"
    flat.write_gds(str(path))
    return path


def extract(style, ports):
    folder = ROOT / "build" / "sweeps" / style
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "magic.spice"
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, BOULE_GDS=str(flat_gds(folder)), BOULE_STYLE=style, BOULE_OUT=str(raw))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with open(folder / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "sweeps" / "extract_metal.tcl")],
                              cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode or not raw.exists():
        raise SystemExit(f"extract_metal: Magic failed for {style}; see {folder / 'magic.log'}")
    if f"ngspice({style})" not in (folder / "magic.log").read_text(errors="replace"):
        raise SystemExit(f"extract_metal: Magic did not take the style ngspice({style})")

    # Magic leaves the top cell without ports; its nets carry the labels, so the schematic's order is given.
    text = raw.read_text()
    text, count = re.subn(r"(?im)^\.subckt\s+boule_cdac\s*$", ".subckt boule_cdac " + " ".join(ports), text)
    if count != 1:
        raise SystemExit(f"extract_metal: {raw} has no bare .subckt boule_cdac line")
    missing = [port for port in ports if not re.search(rf"\s{port}\s", text.split("\n", 3)[-1])]
    if missing:
        raise SystemExit(f"extract_metal: nets {missing} are absent from the {style} extraction")
    (folder / "boule_cdac.spice").write_text(f"* Magic extraction, style ngspice({style}), by sweeps/extract_metal.py\n" + text)


def main():
    if not GDS.exists():
        sys.exit(f"extract_metal: {GDS} is missing: run 'make layout'")
    ports = schematic_ports()
    for style in STYLES:
        extract(style, ports)


if __name__ == "__main__":
    main()
