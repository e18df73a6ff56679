#!/usr/bin/env python3
"""Loop times of the comparator that bound the routed control, and the co-simulated port cells.

The comparator's loop clock stage copies the control's path from ready to a finger. Its
digital part, from arm rising to the buf_2 output drive falling, is the allowance: the
time that the routed control may take from ready rising to a dac port or clkreq. A run of
the whole comparator, free-running on a large input that flips sign, gives the other
times of the constraints: the shortest ready period and pulse, the decision's lead over
ready, and the start time from clkreq rising to the first ready rise.

Each is measured with the kit cells as transistors at the process, supply and temperature
of each Liberty file that the flow and the flow bench time. The port cells of the
co-simulated control (buf_1 on ready, buf_4 on a dac line, buf_2 on clkreq) are
measured at the co-simulation corners, for the comparison of the bridge delays with the routed timing.

Writes build/flow/allowance.tcl for the constraints and build/flow/allowance.json.
"""

import json
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
COMPARATOR = ROOT / "design" / "boule_comparator.spice"
VREF = 1.5

# Liberty files that the flow and the flow bench time: process section, volts, degrees
LIBERTY = {
    "ss_n40C_1v60": ("ss", 1.60, -40),
    "ff_n40C_1v95": ("ff", 1.95, -40),
    "tt_025C_1v80": ("tt", 1.80, 25),
    "ff_100C_1v95": ("ff", 1.95, 100),
}
# Co-simulation corners of rtl/cosim_delays.py
COSIM = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -20),
    "ff_hot": ("ff", 1.98, 85),
}
DAC_LOAD = 120e-15   # driver gates and bus wiring of one dac line in the drawn array
RESIDUE = 0.4        # differential input of the loop run, volts each way
FLIP = 7e-9          # time between sign flips of that input

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
CELL = "vssd vssd vddd vddd"


def fet(name, drain, gate, source, bulk, width):
    """One device with the junction areas of the comparator file (0.29 um of diffusion)."""
    kind = NFET if bulk == "vssa" else PFET
    area = width * 0.29
    return (f"{name} {drain} {gate} {source} {bulk} {kind} w={width} l=0.15 "
            f"ad={area:.4g} as={area:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")


def header(title, section, volts, degrees):
    return [
        title,
        f".lib {MODELS} {section}",
        f".include {CELLS}",
        f".temp {degrees}",
        f"vdd vddd 0 {volts}",
        f"vdda vdda 0 {volts}",
        f"vref vref 0 {VREF}",
        "vssd vssd 0 0",
        "vssa vssa 0 0",
    ]


def replica_deck(section, volts, degrees):
    half = volts / 2
    return header("Loop clock replica, arm rise to drive", section, volts, degrees) + [
        "* Ready comes from the comparator's output stage and falls at 3 ns, so arm rises.",
        f"vdiffer differb 0 pwl(0 0 3n 0 3.1n {volts})",
        fet("xrp2", "ready", "differb", "vdda", "vdda", 1.68),
        fet("xrn2", "ready", "differb", "vssa", "vssa", 0.84),
        f"vclkreq clkreq 0 {volts}",
        "",
        "* REPLICA PATH",
        f"xarm ready clkreq {CELL} arm sky130_fd_sc_hd__and2b_1",
        f"xlate arm {CELL} armlate sky130_fd_sc_hd__buf_1",
        f"xreg armlate vddd arm {CELL} started sky130_fd_sc_hd__dfrtp_1",
        f"xmux started vssd vssd {CELL} pick sky130_fd_sc_hd__mux2i_1",
        f"xport pick {CELL} drive sky130_fd_sc_hd__buf_2",
        "",
        "* LOADS: finger driver and its level check, then the clock gate's arm and started devices",
        fet("xfp", "finger", "drive", "vref", "vref", 0.42),
        fet("xfn", "finger", "drive", "vssa", "vssa", 0.42),
        "cfinger finger vssa 6f",
        fet("xcp1", "low", "finger", "vdda", "vdda", 0.42),
        fet("xcn1", "low", "finger", "vssa", "vssa", 0.42),
        "vsettled settled 0 0",
        fet("xgp1", "clkb", "arm", "vdda", "vdda", 0.42),
        fet("xgp2", "clkb", "started", "vdda", "vdda", 0.42),
        fet("xgp3", "clkb", "settled", "vdda", "vdda", 0.42),
        fet("xgn1", "clkb", "arm", "g1", "vssa", 1.26),
        fet("xgn2", "g1", "started", "g2", "vssa", 1.26),
        fet("xgn3", "g2", "settled", "vssa", "vssa", 1.26),
        "",
        ".tran 2p 8n",
        f".meas tran allowance trig v(arm) val={half} rise=1 targ v(drive) val={half} fall=1",
        ".end",
    ]


def loop_deck(section, volts, degrees):
    return header("Comparator loop, free-running", section, volts, degrees) + [
        f".include {COMPARATOR}",
        "* The input flips sign every FLIP, out of step with the loop, so some decisions change.",
        f"vinp inp 0 pulse({0.75 + RESIDUE} {0.75 - RESIDUE} 0 50p 50p {FLIP} {2 * FLIP})",
        "vinn inn 0 0.75",
        "* clkreq through a kit cell, as from the control; the control's input cells as load",
        f"vrequest requestsrc 0 pwl(0 0 0.3n 0 0.4n {volts})",
        f"xrequest requestsrc {CELL} clkreq sky130_fd_sc_hd__buf_1",
        "xcomp inp inn clkreq ready decision vdda vssa vddd vssd vref boule_comparator",
        f"xreadyload ready {CELL} readyin sky130_fd_sc_hd__buf_1",
        f"xdecisionload decision {CELL} decisionin sky130_fd_sc_hd__buf_1",
        ".control",
        f"tran 5p {6 * FLIP}",
        "wrdata loop.txt v(ready) v(decision) v(clkreq) v(xcomp.arm)",
        ".endc",
        ".end",
    ]


def ports_deck(section, volts, degrees):
    half = volts / 2
    return header("Port cells of the co-simulated control", section, volts, degrees) + [
        "* buf_1 on ready, driven by the comparator's output stage, into the bridge alone",
        f"vdiffer differb 0 pwl(0 {volts} 1n {volts} 1.1n 0 5n 0 5.1n {volts})",
        fet("xrp2", "ready", "differb", "vdda", "vdda", 1.68),
        fet("xrn2", "ready", "differb", "vssa", "vssa", 0.84),
        f"xin ready {CELL} ready_cell sky130_fd_sc_hd__buf_1",
        "* buf_4 on a dac line, from the bridge's 50 ps ramp",
        f"vdrive dac_drive 0 pwl(0 0 1n 0 1.05n {volts} 5n {volts} 5.05n 0)",
        f"xout dac_drive {CELL} dac sky130_fd_sc_hd__buf_4",
        f"cdac dac 0 {DAC_LOAD}",
        "* buf_2 on clkreq into the comparator's and2b_1 and its wire",
        f"xrequest dac_drive {CELL} clkreq sky130_fd_sc_hd__buf_2",
        f"xarm vssd clkreq {CELL} arm sky130_fd_sc_hd__and2b_1",
        "crequest clkreq 0 3f",
        "",
        ".tran 2p 9n",
        f".meas tran in_rise trig v(ready) val={half} rise=1 targ v(ready_cell) val={half} rise=1",
        f".meas tran in_fall trig v(ready) val={half} fall=1 targ v(ready_cell) val={half} fall=1",
        f".meas tran out_rise trig v(dac_drive) val={half} rise=1 targ v(dac) val={half} rise=1",
        f".meas tran out_fall trig v(dac_drive) val={half} fall=1 targ v(dac) val={half} fall=1",
        f".meas tran request_rise trig v(dac_drive) val={half} rise=1 targ v(clkreq) val={half} rise=1",
        f".meas tran request_fall trig v(dac_drive) val={half} fall=1 targ v(clkreq) val={half} fall=1",
        ".end",
    ]


def edges(times, values, level):
    """(time, rising) of every crossing of level, interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after > 0))
    return found


def loop_times(table, volts):
    """Shortest period and pulse of ready, decision lead and start time, in seconds."""
    times = [row[0] for row in table]
    ready, decision, request, arm = (edges(times, [row[column] for row in table], volts / 2)
                                     for column in (1, 3, 5, 7))
    rises = [time for time, rising in ready if rising]
    falls = [time for time, rising in ready if not rising]
    if len(rises) < 4:
        raise RuntimeError(f"the loop gave {len(rises)} ready pulses")
    leads = []
    for time, _ in decision[1:]:          # the first is the latch settling from power-up
        later = [rise for rise in rises if rise > time - 0.5e-9]
        if later and later[0] - time < 1e-9:
            leads.append(later[0] - time)
    if len(leads) < 2:
        raise RuntimeError("the decision changed fewer than twice in the loop run")
    arm_rises = [time for time, rising in arm if rising]
    to_ready = [min(rise for rise in rises if rise > time) - time
                for time in arm_rises if time < rises[-1]]
    return {
        "period": min(later - earlier for earlier, later in zip(rises, rises[1:])),
        "high": min(min(fall for fall in falls if fall > rise) - rise for rise in rises if rise < falls[-1]),
        "lead": min(leads),
        "start": arm_rises[0] - request[0][0] + min(to_ready),
    }


def simulate(job):
    kind, corner, section, volts, degrees = job
    deck = {"replica": replica_deck, "loop": loop_deck, "ports": ports_deck}[kind]
    with tempfile.TemporaryDirectory(prefix=f"allowance_{kind}_{corner}_") as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
        Path(folder, "deck.cir").write_text("\n".join(deck(section, volts, degrees)) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                              capture_output=True, text=True, timeout=600)
        log = done.stdout + done.stderr
        if done.returncode != 0:
            raise RuntimeError(f"ngspice stopped on the {kind} deck at {corner}:\n{log[-2000:]}")
        if kind == "loop":
            table = [[float(field) for field in line.split()]
                     for line in Path(folder, "loop.txt").read_text().splitlines() if line.strip()]
            values = loop_times(table, volts)
        else:
            values = {}
            for line in log.splitlines():
                name, _, rest = line.partition("=")
                if name.strip() in ("allowance", "in_rise", "in_fall", "out_rise", "out_fall",
                                    "request_rise", "request_fall"):
                    values[name.strip()] = float(rest.split()[0])
            if len(values) != (1 if kind == "replica" else 6):
                raise RuntimeError(f"a measure failed on the {kind} deck at {corner}:\n{log[-2000:]}")
    for name, value in values.items():
        # The decision and ready cross within picoseconds of each other, so a lead may be negative.
        if not (-1e-9 if name == "lead" else 10e-12) < value < 20e-9:
            raise RuntimeError(f"{name} = {value} s out of range on the {kind} deck at {corner}")
    return kind, corner, {name: round(value * 1e9, 4) for name, value in values.items()}


def main():
    jobs = [(kind, corner, *pvt) for corner, pvt in LIBERTY.items() for kind in ("loop", "replica")]
    jobs += [("ports", corner, *pvt) for corner, pvt in COSIM.items()]
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(simulate, jobs))
    except (RuntimeError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"allowance: {error}")

    figures = {"liberty_ns": {corner: {} for corner in LIBERTY}, "port_cells_ns": {}}
    for kind, corner, values in results:
        (figures["port_cells_ns"].setdefault(corner, {}) if kind == "ports"
         else figures["liberty_ns"][corner]).update(values)

    OUT.mkdir(parents=True, exist_ok=True)
    tcl = ["# Loop times per Liberty file in ns, written by flow/allowance.py."]
    for corner, values in figures["liberty_ns"].items():
        tcl += [f"set boule_{name}_ns({corner}) {value}" for name, value in sorted(values.items())]
        print(f"{corner}: " + ", ".join(f"{name} {value * 1000:.0f} ps" for name, value in values.items()))
    for corner, values in figures["port_cells_ns"].items():
        print(f"port cells at {corner}: " + ", ".join(f"{name} {value * 1000:.0f} ps" for name, value in values.items()))
    (OUT / "allowance.tcl").write_text("\n".join(tcl) + "\n")
    (OUT / "allowance.json").write_text(json.dumps(figures, indent=1) + "\n")


if __name__ == "__main__":
    main()
