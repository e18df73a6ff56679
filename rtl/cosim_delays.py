#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boule import pin_cells  # noqa: E402

OUTPUT = ROOT / "build" / "cosim"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# Process, vddd and temperature of the sign-off corners, then of the crossings outside CI
CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -20),
    "ff_hot": ("ff", 1.98, 85),
    "sf_cold": ("sf", 1.62, -20),
    "sf_hot": ("sf", 1.62, 85),
    "fs_cold": ("fs", 1.62, -20),
    "fs_hot": ("fs", 1.62, 85),
    "ss_hot": ("ss", 1.62, 85),
    "ff_cold": ("ff", 1.62, -20),
    "ss_cold_high": ("ss", 1.98, -20),
    "ss_cold_vdda_high": ("ss", 1.62, -20),
    "ss_cold_vddd_high": ("ss", 1.98, -20),
    "tt_rc_high": ("tt", 1.80, 27),
    "tt_rc_low": ("tt", 1.80, 27),
}

CLOCK_SINKS = 22        # flops on the gated ready in the synthesized netlist
WIRE_PER_SINK = 1e-15   # estimated route per pin before layout
INPUT_DELAY = 10e-12    # adc_bridge delay, stated rather than measured

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


def deck(section, supply, temperature):
    lines = [
        "Control register clock-to-output path",
        f".lib {MODELS} {section}",
        f".include {CELLS}",
        f".temp {temperature}",
        f"vddd vddd 0 {supply}",
        "vssd vssd 0 0",
        "",
        "* READY THROUGH ITS INPUT CELL",
        f"vready ready_source 0 pulse(0 {supply} 1n 100p 100p 4n 10n)",
        "rready ready_source ready 50",
        "xinput ready vssd vssd vddd vddd ready_cell sky130_fd_sc_hd__buf_1",
        "",
        "* CONV GATING AND REGISTER",
        "* D is high at the first clock and low at the second, so Q rises and then falls.",
        f"vdata d 0 pwl(0 {supply} 6n {supply} 6.1n 0)",
        "xgate ready_cell vddd vssd vssd vddd vddd step sky130_fd_sc_hd__and2_1",
        "* The register starts reset, since a flop can power up holding a one.",
        f"vreset reset_b 0 pwl(0 0 0.5n 0 0.6n {supply})",
        "xflop step d reset_b vssd vssd vddd vddd q sky130_fd_sc_hd__dfrtp_1",
    ]
    for index in range(CLOCK_SINKS - 1):
        lines.append(f"xsink{index} step vssd vddd vssd vssd vddd vddd q_sink{index} sky130_fd_sc_hd__dfrtp_1")
    lines += [
        f"cstep step 0 {CLOCK_SINKS * WIRE_PER_SINK}",
        "",
        "* NEXT-STATE LOGIC AND FORCE_CODE MUX",
        "xnext q vssd vssd vddd vddd next sky130_fd_sc_hd__inv_1",
        "xmux q vssd vssd vssd vssd vddd vddd out sky130_fd_sc_hd__mux2_1",
        f"cq q 0 {2 * WIRE_PER_SINK}",
        "",
        "* PORT CELL AND COMPLEMENT",
        "xport out vssd vssd vddd vddd port sky130_fd_sc_hd__buf_4",
        "xcomplement out vssd vssd vddd vddd port_n sky130_fd_sc_hd__inv_1",
        f"cout out 0 {2 * WIRE_PER_SINK}",
        "",
        *pin_cells.lines(supply),
        "",
        ".tran 2p 16n",
        f".meas tran out_rise trig v(ready_cell) val={supply / 2} rise=1 targ v(out) val={supply / 2} rise=1",
        f".meas tran out_fall trig v(ready_cell) val={supply / 2} rise=2 targ v(out) val={supply / 2} fall=1",
        f".meas tran gate trig v(ready_cell) val={supply / 2} rise=1 targ v(step) val={supply / 2} rise=1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(corner):
    section, supply, temperature = CORNERS[corner]
    with tempfile.TemporaryDirectory(prefix=f"delays_{corner}_") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "delays.cir").write_text(deck(section, supply, temperature))
        run = subprocess.run(
            ["ngspice", "-b", "delays.cir"], cwd=folder,
            capture_output=True, text=True, timeout=600,
        )
    log = run.stdout + run.stderr
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}:\n{log[-3000:]}")

    figures = {}
    for name in ("out_rise", "out_fall", "gate", *pin_cells.NAMES):
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"measurement {name} missing at {corner}:\n{log[-3000:]}")
        value = float(found[0])
        if not 20e-12 < value < 5e-9:
            raise RuntimeError(f"measurement {name} = {value} out of range at {corner}")
        figures[name] = value
    return corner, figures


def write(corner, figures):
    section, supply, temperature = CORNERS[corner]
    text = (
        f"* From ngspice runs of the kit's and2_1, dfrtp_1 and mux2_1 cells as transistors\n"
        f"* at {corner} ({section}, {supply:.2f} V, {temperature} C), written by rtl/cosim_delays.py.\n"
        f".param ctrl_gate_delay={figures['gate']:.4e}\n"
        f".param ctrl_out_rise={figures['out_rise'] - figures['gate']:.4e}\n"
        f".param ctrl_out_fall={figures['out_fall'] - figures['gate']:.4e}\n"
        f".param ctrl_in_delay={INPUT_DELAY:.4e}\n"
    )
    text += "\n".join(pin_cells.params(figures, "from the same run")) + "\n"
    (OUTPUT / f"delays_{corner}.spice").write_text(text)


def main():
    corners = sys.argv[1:] or list(CORNERS)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"unknown corner {unknown}")
    OUTPUT.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(measure, corners))

    for corner, figures in results:
        write(corner, figures)
        print(f"{corner}: ctrl_gate_delay = {figures['gate'] * 1e12:.0f} ps, "
              f"ctrl_out_rise = {(figures['out_rise'] - figures['gate']) * 1e12:.0f} ps, "
              f"ctrl_out_fall = {(figures['out_fall'] - figures['gate']) * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
