#!/usr/bin/env python3
"""Where the time points of a whole-converter run go: each accepted step charged to the block whose node moves fastest."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "boule.sim.adc_dc"
DECK = RUN / "spec" / "adc_dc" / "tt"
INCLUDED = ("header.spice", "cells.spice", "kit_cells.spice")
COMPARATOR = ROOT / "design" / "boule_comparator.spice"
TOP = ROOT / "design" / "boule_adc.spice"
CONVERSIONS = 17  # the discarded conversion and sixteen inputs
SUPPLIES = {"vdda", "vssa", "vddd", "vssd", "vref", "vrep"}

# A step in which no node moves faster than this is charged to no block.
FLOOR = 1e6  # V/s, 1 mV/ns

BLOCKS = ["loop clock stage", "comparator", "finger drivers and CDAC", "sample switches", "control ports",
          "VREF network", "bench sources", "below the floor"]

# ngspice's own counts, as 'rusage all' prints them
COUNTS = [
    ("time points", r"Transient timepoints\s*=\s*(\d+)"),
    ("accepted steps", r"Accepted timepoints\s*=\s*(\d+)"),
    ("rejected steps", r"Rejected timepoints\s*=\s*(\d+)"),
    ("iterations", r"Transient iterations\s*=\s*(\d+)"),
    ("analysis s", r"Total analysis time \(seconds\)\s*=\s*(\S+)"),
]


# RUN FOLDER
def prepare(source, folder):
    """Copy the bench's deck and its included files into the folder, with the includes pointing at the copies."""
    missing = [name for name in ("adc_dc.sp", *INCLUDED) if not (source / name).is_file()]
    if not (RUN / "spice" / ".spiceinit").is_file():
        missing.append(str(RUN / "spice" / ".spiceinit"))
    if missing:
        sys.exit(f"time_points: {', '.join(missing)} missing; run 'signoff sim signoff/boule.toml adc_dc --corner tt' first")
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "spice").mkdir(parents=True)
    shutil.copy(RUN / "spice" / ".spiceinit", folder / "spice" / ".spiceinit")
    text = (source / "adc_dc.sp").read_text()
    for name in INCLUDED:
        shutil.copy(source / name, folder / name)
        text = text.replace(f'"{source / name}"', f'"{folder / name}"')
    if str(source) in text:
        sys.exit(f"time_points: the deck still names {source} after the includes were moved")
    (folder / "adc_dc.sp").write_text(text)
    (folder / "boule_sar_ctrl.vvp").symlink_to(ROOT / "build" / "cosim" / "boule_sar_ctrl.vvp")
    return text


def with_control(text, lines, stop=None):
    """The deck with its control block replaced, and with the transient cut at stop where one is given."""
    head, found, _ = text.partition(".control")
    if not found:
        sys.exit("time_points: the deck has no .control block")
    if stop:
        head, count = re.subn(r"(?m)^(\.tran\s+\S+\s+)\S+", lambda match: f"{match[1]}{stop:.6g}", head)
        if count != 1:
            sys.exit("time_points: the deck has no single .tran line")
    return head + "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end"]) + "\n"


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"))
    before = os.times().children_user
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)|timestep too small|aborted", output):
        sys.exit(f"time_points: ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    return output, os.times().children_user - before


# RAW FILE
def read_raw(path):
    """Names and a (points, names) array of an ngspice binary raw file of real vectors."""
    with open(path, "rb") as handle:
        header = b""
        while not header.endswith(b"Binary:\n"):
            line = handle.readline()
            if not line:
                sys.exit(f"time_points: {path} is not a binary raw file")
            header += line
        offset = handle.tell()
    text = header.decode(errors="replace")
    variables = int(re.search(r"No\. Variables:\s*(\d+)", text)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", text)[1])
    if "complex" in re.search(r"Flags:\s*(.*)", text)[1]:
        sys.exit(f"time_points: {path} holds complex vectors")
    listing = text.split("Variables:\n", 1)[1].split("Binary:", 1)[0].splitlines()
    listed = [line.split() for line in listing if line.strip()]
    if len(listed) != variables:
        sys.exit(f"time_points: {path} lists {len(listed)} of its {variables} variables")
    data = numpy.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, variables))
    return [(node_name(fields[1].lower()), fields[2]) for fields in listed], data


def node_name(vector):
    match = re.fullmatch(r"v\((.*)\)", vector)
    return match[1] if match else vector


def circuit_nodes(vectors):
    """Node voltages of the circuit, without branch currents or the nodes inside device models (m.*)."""
    return [name for name, kind in vectors if kind == "voltage" and not name.startswith("m.") and "#branch" not in name]


# BLOCKS
def comparator_loop_parts():
    """{node: element} for the comparator's loop clock stage, under the node names of the whole converter.

    The stage is every kit cell of the comparator (ready's delay cells included) with its output and
    internal nodes, and every net that a device or load of the sections LOOP CLOCK STAGE and CLOCK GATE
    drives. A kit cell's internal nodes are returned as prefixes ending in a dot.
    """
    text = COMPARATOR.read_text()
    body = text[text.index(".subckt boule_comparator "):]
    body = body[:body.index(".ends")]
    ports = body.splitlines()[0].split()[2:]
    instance = next(line.split() for line in TOP.read_text().splitlines() if line.lower().startswith("xcomparator "))
    outside = dict(zip(ports, instance[1:-1]))
    parts, section = {}, ""
    for line in body.splitlines():
        fields = line.split()
        if re.fullmatch(r"\*\s+[A-Z][A-Z ]+", line.strip()):
            section = line.strip("* ").strip()
            continue
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if fields[-1].startswith("sky130_fd_sc_hd__"):
            label = f"{name} ({fields[-1].removeprefix('sky130_fd_sc_hd__')})"
            parts.setdefault(fields[-2], label)
            parts[f"{name}."] = label
        elif section in ("LOOP CLOCK STAGE", "CLOCK GATE") and name[0] in "xc":
            parts.setdefault(fields[1], f"net {fields[1]}")
    named = {}
    for net, label in parts.items():
        if net not in SUPPLIES:
            named[f"xadc.{outside[net]}" if net in outside else f"xadc.xcomparator.{net}"] = label
    return named


def classify(nodes):
    """The block of each node, and the element of the loop clock stage where it belongs to that stage."""
    loop = comparator_loop_parts()
    prefixes = tuple(node for node in loop if node.endswith("."))
    control = re.compile(r"xadc\.xcontrol\.|xadc\.dacn?\d$|xadc\.clkreq$|data\d$|eoc$|decision$")
    blocks, parts = [], []
    for node in nodes:
        part = loop.get(node) or next((loop[prefix] for prefix in prefixes if node.startswith(prefix)), None)
        parts.append(part)
        if part:
            blocks.append("loop clock stage")
        elif node.startswith("xadc.xcomparator.") or node == "xadc.comp":
            blocks.append("comparator")
        elif node.startswith("xadc.xcdac.") or node in ("xadc.topp", "xadc.topn"):
            blocks.append("finger drivers and CDAC")
        elif node.startswith("xadc.xswitch"):
            blocks.append("sample switches")
        elif control.match(node):
            blocks.append("control ports")
        elif node.startswith("xadc.xdecap.") or node in ("vref", "vref_wire", "vref_source", "xadc.vrep"):
            blocks.append("VREF network")
        elif not node.startswith("xadc."):
            blocks.append("bench sources")
        else:
            sys.exit(f"time_points: no block for node {node}")
    return blocks, parts


def fastest_nodes(names, data, columns, chunk=2000):
    """For each accepted step, the column index (into columns) of the fastest node and its speed in V/s."""
    timeline = numpy.asarray(data[:, names.index("time")])
    found, speeds = [], []
    for first in range(0, len(timeline) - 1, chunk):
        last = min(first + chunk, len(timeline) - 1)
        values = numpy.asarray(data[first:last + 1])[:, columns]
        steps = numpy.diff(timeline[first:last + 1])
        if numpy.any(steps <= 0):
            sys.exit("time_points: the raw file's time does not rise")
        speed = numpy.abs(numpy.diff(values, axis=0)) / steps[:, None]
        fastest = speed.argmax(axis=1)
        found.append(fastest)
        speeds.append(speed[numpy.arange(len(fastest)), fastest])
    return numpy.concatenate(found), numpy.concatenate(speeds)


def table(title, counts, steps, conversions):
    print(f"| {title} | Time points | Per conversion | Share |")
    print("|---|---|---|---|")
    for name, count in counts.items():
        print(f"| {name} | {count:,} | {count / conversions:,.0f} | {100 * count / steps:.1f}% |")


def totals(log):
    found = {}
    for name, pattern in COUNTS:
        values = re.findall(pattern, log)
        if not values:
            sys.exit(f"time_points: the log gives no {name}")
        found[name] = float(values[-1])
    return found


# MAIN
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=DECK, help="folder of the bench's adc_dc.sp and its files")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "time_points" / "adc_dc_tt", help="run folder")
    parser.add_argument("--stop", type=float, help="end of the transient in seconds (default: the deck's)")
    parser.add_argument("--reuse", action="store_true", help="read the run folder's last run again")
    options = parser.parse_args()
    folder = options.out.resolve()

    if options.reuse:
        text = (folder / "adc_dc.sp").read_text()
        output = (folder / "profile.log").read_text(errors="replace")
        user = None
    else:
        text = prepare(options.deck.resolve(), folder)
        # A 1 ns run with every vector saved gives the names.
        ngspice(folder, "probe", with_control(text, ["save all", "run", "display", "write probe.raw"], 1e-9))
    vectors, _ = read_raw(folder / "probe.raw")
    nodes = circuit_nodes(vectors)
    blocks, parts = classify(nodes)
    (folder / "nodes.txt").write_text("".join(f"{node} {block}\n" for node, block in zip(nodes, blocks)))
    if not options.reuse:
        saves = ["save " + " ".join(f"v({node})" for node in nodes[index:index + 50]) for index in range(0, len(nodes), 50)]
        output, user = ngspice(folder, "profile", with_control(text, [*saves, "run", "write profile.raw", "rusage all"], options.stop))

    vectors, data = read_raw(folder / "profile.raw")
    names = [name for name, _ in vectors]
    fastest, speed = fastest_nodes(names, data, [names.index(node) for node in nodes])
    moving = speed >= FLOOR
    counts = dict.fromkeys(BLOCKS, 0)
    elements = {}
    for index, fast in zip(fastest, moving):
        if not fast:
            counts["below the floor"] += 1
            continue
        counts[blocks[index]] += 1
        if parts[index]:
            elements[parts[index]] = elements.get(parts[index], 0) + 1
    steps = len(fastest)
    span = float(data[-1, names.index("time")])
    whole = float(re.search(r"(?m)^\.tran\s+\S+\s+(\S+)", text)[1])

    conversions = CONVERSIONS * span / whole
    print(f"Run {folder.relative_to(ROOT)}: {span * 1e9:.0f} ns, {len(nodes)} nodes saved, floor {FLOOR / 1e6:g} mV/ns")
    print()
    table("Block", counts, steps, conversions)
    print(f"| all steps | {steps:,} | {steps / conversions:,.0f} | |")
    print()
    order = list(dict.fromkeys(comparator_loop_parts().values()))
    table("Loop clock stage element", {part: elements.get(part, 0) for part in order}, steps, conversions)
    print()
    figures = totals(output)
    print("| ngspice | Whole run | Per conversion |")
    print("|---|---|---|")
    for name, value in figures.items():
        print(f"| {name} | {value:,.1f} | {value / conversions:,.1f} |" if name == "analysis s"
              else f"| {name} | {value:,.0f} | {value / conversions:,.0f} |")
    if user is not None:
        print(f"| ngspice user CPU s | {user:,.1f} | {user / conversions:,.1f} |")
    print(f"| conversions | {conversions:g} | |")


if __name__ == "__main__":
    main()
