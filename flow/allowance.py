#!/usr/bin/env python3
"""Loop times of the comparator that bound the routed control, and the co-simulated port cells.

The comparator's loop clock stage copies the routed control's path from ready to a finger,
cell for cell, with a delay cell of margin. Its digital part, from arm rising to the port
cell's output drive falling, is the allowance: the time that the routed control may take
from ready rising to a dac port or clkreq. It is timed in openroad with the same Liberty
file, the same 5% derate (early, since it is a bound) and the same rules as the routed
control, so the two figures come from one view. The chain is read from the comparator
file's LOOP CLOCK STAGE section, so the timed chain is the one in the circuit; its MIM loads
and the transistor gates on its nets become net loads.

A run of the whole comparator in ngspice, free-running on a large input that flips sign,
gives the other times of the constraints: the shortest ready period and pulse, the
decision's lead over ready, and the start time from clkreq rising to the first ready rise.
It runs with the kit cells as transistors at the process, supply and temperature of each
Liberty file. The port cells of the co-simulated control (buf_1 on ready, buf_4 on a dac
line, buf_2 on clkreq) are measured in ngspice at the co-simulation corners, for the
comparison of the bridge delays with the routed timing. So are the kit cells of the pins that
only the bench sees, whose delays the control's view carries on its bridges instead.

Writes build/flow/allowance.tcl for the constraints and build/flow/allowance.json.
"""

import json
import re
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boule import pin_cells  # noqa: E402
from boule.jobs import side_by_side  # noqa: E402

OUT = ROOT / "build" / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
COMPARATOR = ROOT / "design" / "boule_comparator.spice"
VREF = 1.5

# Liberty files that the flow and the flow bench time: process section, volts, degrees
LIBERTY = {
    "ss_n40C_1v60": ("ss", 1.60, -40),
    "ss_100C_1v60": ("ss", 1.60, 100),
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
# Flips in the loop run. With six, the decision changed fewer than twice after power-up at
# ss_n40C_1v60, where the ready period of 7.7 ns nearly matches the flips.
RUN_FLIPS = 10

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


# Kit figures for the replica's net loads: MIM capacitance per area at the nominal corner
# (sw_cap_mim_ca, with sw_cap_mim_dw added to each side) and the gate capacitance per area of
# the 1.8 V devices (a 4.15 nm oxide). The gate loads are about 1 fF per net against tens of
# femtofarads of MIM.
MIM_PER_UM2 = 2.0e-15
MIM_GROWTH_UM = 0.15
GATE_PER_UM2 = 8.3e-15
DERATE_EARLY = 0.95
OPENROAD_LIB = KIT / "libs.ref" / "sky130_fd_sc_hd" / "lib"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


def cell_pins():
    """Pin order of each kit cell, from the kit's cell netlists."""
    pins = {}
    for line in CELLS.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            name, *order = line.split()[1:]
            pins[name] = order
    return pins


def parameter(fields, name):
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() == name:
            return float(value)
    raise ValueError(f"no {name} in {' '.join(fields)}")


def replica_chain():
    """Cells, net loads in farads and free inputs of the comparator's loop clock stage."""
    text = COMPARATOR.read_text()
    body = text[text.index(".subckt boule_comparator "):]
    body = body[:body.index(".ends")]
    stage = body[body.index("* LOOP CLOCK STAGE"):body.index("* CLOCK GATE")]
    order = cell_pins()
    cells, loads = [], {}
    for line in stage.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        if fields[-1].startswith("sky130_fd_sc_hd__"):
            pins = order[fields[-1]]
            nets = fields[1:-1]
            if len(nets) != len(pins):
                raise ValueError(f"{fields[0]} has {len(nets)} nets for the {len(pins)} pins of {fields[-1]}")
            cells.append((fields[0], fields[-1], {pin: net for pin, net in zip(pins, nets) if pin not in SUPPLY_PINS}))
        elif fields[3].startswith("sky130_fd_pr__cap_mim"):
            width, length = parameter(fields, "w"), parameter(fields, "l")
            loads[fields[1]] = loads.get(fields[1], 0) + MIM_PER_UM2 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)
    nets = {net for _, _, pins in cells for net in pins.values()}
    loads = {net: value for net, value in loads.items() if net in nets}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and "fet" in fields[5] and fields[2] in nets:
            loads[fields[2]] = loads.get(fields[2], 0) + GATE_PER_UM2 * parameter(fields, "w") * parameter(fields, "l")
    driven = {pins[pin] for _, cell, pins in cells for pin in pins if pin in ("X", "Y", "Q")}
    inputs = sorted(nets - driven)
    if set(inputs) != {"ready", "clkreq", "vddd", "vssd"} or "drive" not in driven or "arm" not in driven:
        raise ValueError(f"the loop clock stage has free inputs {inputs}; it should start at ready and clkreq and end at drive")
    return cells, loads, inputs


def replica_timing(chains):
    """Allowance per Liberty file: the replica's early arrival from arm rising to drive falling."""
    cells, loads, inputs = chains
    wires = sorted({net for _, _, pins in cells for net in pins.values()} - set(inputs) - {"drive"})
    verilog = [f"module replica({', '.join(inputs)}, drive);",
               f"  input {', '.join(inputs)};", "  output drive;"]
    verilog += [f"  wire {net};" for net in wires]
    for name, cell, pins in cells:
        verilog.append(f"  {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
    verilog.append("endmodule")
    scripts = {}
    for corner in LIBERTY:
        tcl = [
            f"read_liberty {OPENROAD_LIB / f'sky130_fd_sc_hd__{corner}.lib'}",
            "read_verilog replica.v",
            "link_design replica",
            "# Ready falls out of the comparator's delay cell, so arm rises.",
            "set_driving_cell -lib_cell sky130_fd_sc_hd__dlygate4sd1_1 -pin X [get_ports ready]",
            "set_case_analysis 1 [get_ports clkreq]",
            "set_case_analysis 1 [get_ports vddd]",
            "set_case_analysis 0 [get_ports vssd]",
            "create_clock -name ready -period 20 -waveform {10 20} [get_ports ready]",
            "set_propagated_clock [all_clocks]",
            "set_output_delay 0 -clock ready [get_ports drive]",
        ]
        tcl += [f"set_load {value * 1e12:.5f} [get_{'ports' if net == 'drive' else 'nets'} {net}]"
                for net, value in sorted(loads.items())]
        tcl += [
            f"set_timing_derate -early {DERATE_EARLY}",
            "report_checks -path_delay min -fall_to [get_ports drive] -format full_clock_expanded -fields {slew cap} -digits 4",
        ]
        scripts[corner] = tcl
    found, logs = {}, []
    with tempfile.TemporaryDirectory(prefix="allowance_replica_") as folder:
        Path(folder, "replica.v").write_text("\n".join(verilog) + "\n")
        for corner, tcl in scripts.items():
            Path(folder, f"{corner}.tcl").write_text("\n".join(tcl) + "\n")
            done = subprocess.run(["sta", "-no_splash", "-threads", "1", "-exit", f"{corner}.tcl"],
                                  cwd=folder, capture_output=True, text=True, timeout=600)
            log = done.stdout + done.stderr
            logs.append(log)
            # The clock network carries arm, so its arrival is a line of the clock-expanded path.
            start = re.findall(r"^\s+(?:[-0-9.]+\s+){3}([-0-9.]+) \^ xarm/X ", done.stdout, re.MULTILINE)
            end = re.findall(r"^\s+([-0-9.]+)\s+data arrival time", done.stdout, re.MULTILINE)
            if done.returncode != 0 or "Error" in log or len(start) != 1 or not end:
                raise RuntimeError(f"sta failed to time the replica at {corner}:\n{log[-2000:]}")
            found[corner] = float(end[0]) - float(start[0])
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "replica_sta.log").write_text("\n".join(logs))
    return found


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
        f"tran 5p {RUN_FLIPS * FLIP}",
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
        *pin_cells.lines(volts),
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
    deck = {"loop": loop_deck, "ports": ports_deck}[kind]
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
                if name.strip() in ("in_rise", "in_fall", "out_rise", "out_fall",
                                    "request_rise", "request_fall", *pin_cells.NAMES):
                    values[name.strip()] = float(rest.split()[0])
            if len(values) != 6 + len(pin_cells.NAMES):
                raise RuntimeError(f"a measure failed on the {kind} deck at {corner}:\n{log[-2000:]}")
    for name, value in values.items():
        # The decision and ready cross within picoseconds of each other, so a lead may be negative.
        if not (-1e-9 if name == "lead" else 10e-12) < value < 20e-9:
            raise RuntimeError(f"{name} = {value} s out of range on the {kind} deck at {corner}")
    return kind, corner, {name: round(value * 1e9, 4) for name, value in values.items()}


def main():
    jobs = [("loop", corner, *pvt) for corner, pvt in LIBERTY.items()]
    jobs += [("ports", corner, *pvt) for corner, pvt in COSIM.items()]
    try:
        allowance = replica_timing(replica_chain())
        with ThreadPoolExecutor(max_workers=min(5, side_by_side(len(jobs)))) as pool:
            results = list(pool.map(simulate, jobs))
    except (RuntimeError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"allowance: {error}")

    figures = {"liberty_ns": {corner: {} for corner in LIBERTY}, "port_cells_ns": {}}
    for kind, corner, values in results:
        (figures["port_cells_ns"].setdefault(corner, {}) if kind == "ports"
         else figures["liberty_ns"][corner]).update(values)
    for corner, value in allowance.items():
        if not 0.1 < value < 20:
            raise SystemExit(f"allowance: the replica's {value} ns at {corner} is out of range")
        figures["liberty_ns"][corner]["allowance"] = round(value, 4)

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
