#!/usr/bin/env python3
"""Bridge delays of the co-simulated control, taken from the routed control's timing.

The co-simulated control (rtl/boule_sar_ctrl_cosim.spice) runs the RTL between kit port
cells simulated as transistors: buf_1 on ready, buf_4 on each dac line and buf_2 on clkreq.
Between them sit three delays: ctrl_in_delay on every input bridge, ctrl_gate_delay on the
ready bridge (the conv gate and the clock tree up to the registers) and ctrl_out_rise or
ctrl_out_fall on each output (register, logic and wiring up to the port cell's input).

For each co-simulation corner, flow/timing.tcl times the routed database in the kit's
Liberty file nearest that corner, with the flow's parasitics and its 5% late derate:

  ctrl_gate_delay = latest clock arrival at a register - ready's input cell - ctrl_in_delay
  ctrl_out_edge   = max over the dac, dac_n and clkreq ports of
                    (routed arrival on that edge - latest clock arrival - port cell's edge)

so the bridge from ready to each port, input cell, bridge, gate, output delay and port cell,
is no shorter than the routed arrival at any port; the flow bench prints the least cover.
The port cells' delays are ngspice runs at the co-simulation corner (flow/allowance.py), and
so are the delays of the kit cells that the view leaves out on the pins that only the bench
drives or loads (buf_1 in, buf_2 out), which it carries on those pins' bridges.
The nearest file for ss_cold (ss, 1.62 V, -20 C) is ss_n40C_1v60, colder and lower, so its
bridge is slower than the control at that corner; for ff_hot (ff, 1.98 V, 85 C) it is
ff_100C_1v95.

Writes build/cosim/delays_{corner}.spice. rtl/cosim_delays.py, which estimates the same
delays from a transistor run of a register path with estimated wiring, stays for the
crossings outside CI, which have no Liberty file of their own.
"""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from boule import pin_cells  # noqa: E402

FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "sky130hd" / "boule_sar_ctrl" / "base"
OUTPUT = ROOT / "build" / "cosim"
# Co-simulation corner and the Liberty file nearest it
NEAREST = {"tt": "tt_025C_1v80", "ss_cold": "ss_n40C_1v60", "ff_hot": "ff_100C_1v95"}
INPUT_DELAY = 0.010  # ns, adc_bridge delay on every input, stated rather than measured


def need(path):
    if not path.is_file():
        sys.exit(f"bridge_delays: {path.relative_to(ROOT)} is missing; run 'make flow'")
    return path


def routed(liberty):
    """Clock latency and per-port arrivals of the routed control in one Liberty file, in ns."""
    folder = FLOW / "bridge" / liberty
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, BOULE_CORNER=liberty, BOULE_DIR=str(folder),
                       BOULE_TIMES=str(need(FLOW / "allowance.tcl")),
                       BOULE_SDC=str(ROOT / "flow" / "boule_sar_ctrl.sdc"),
                       BOULE_ODB=str(need(RESULTS / "6_final.odb")),
                       BOULE_SPEF=str(need(RESULTS / "6_final.spef")))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit",
                           str(ROOT / "flow" / "timing.tcl")],
                          env=environment, capture_output=True, text=True, timeout=600)
    (folder / "openroad.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        raise RuntimeError(f"openroad failed at {liberty}, see {folder / 'openroad.log'}")
    latency = re.findall(r"^clock_latency = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)
    arrivals = [(port, edge, float(value)) for port, edge, value in
                re.findall(r"^arrival (\S+) (rise|fall) = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)]
    ports = {port for port, _, _ in arrivals}
    if len(latency) != 1 or len(ports) != 21:
        raise RuntimeError(f"openroad printed {len(latency)} latencies and {len(ports)} ports at {liberty}")
    return liberty, float(latency[0]), arrivals


def main():
    cells = json.loads(need(FLOW / "allowance.json").read_text())["port_cells_ns"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        timing = {liberty: (latency, arrivals)
                  for liberty, latency, arrivals in pool.map(routed, NEAREST.values())}
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for corner, liberty in NEAREST.items():
        latency, arrivals = timing[liberty]
        cell = cells[corner]
        gate = latency - cell["in_rise"] - INPUT_DELAY
        out = {}
        for edge in ("rise", "fall"):
            out[edge] = max(value - latency - cell[("request" if port == "clkreq" else "out") + "_" + edge]
                            for port, kind, value in arrivals if kind == edge)
        # Whole picoseconds, rounded up so that rounding never shortens the bridge
        gate, rise, fall = (math.ceil(value * 1000) for value in (gate, out["rise"], out["fall"]))
        if min(gate, rise, fall) <= 25:
            raise SystemExit(f"bridge_delays: a delay of {min(gate, rise, fall)} ps at {corner} is below the "
                             f"output bridge's 25 ps ramp correction")
        text = (
            f"* Bridge delays of the co-simulated control at {corner}, from the routed control timed in\n"
            f"* sky130_fd_sc_hd__{liberty} with the flow's parasitics; generated by flow/bridge_delays.py.\n"
            f".param ctrl_gate_delay={gate}e-12\n"
            f".param ctrl_out_rise={rise}e-12\n"
            f".param ctrl_out_fall={fall}e-12\n"
            f".param ctrl_in_delay={INPUT_DELAY * 1000:.0f}e-12\n"
        )
        text += "\n".join(pin_cells.params({name: cell[name] * 1e-9 for name in pin_cells.NAMES},
                                           f"from ngspice runs of the kit cells at {corner} in flow/allowance.py")) + "\n"
        (OUTPUT / f"delays_{corner}.spice").write_text(text)
        print(f"{corner} from {liberty}: clock latency {latency * 1000:.0f} ps, ctrl_gate_delay {gate} ps, "
              f"ctrl_out_rise {rise} ps, ctrl_out_fall {fall} ps; bench pins "
              + ", ".join(f"{name} {cell[name] * 1000:.1f} ps" for name in pin_cells.NAMES))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"bridge_delays: {error}")
