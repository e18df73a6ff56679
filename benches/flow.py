#!/usr/bin/env python3
"""flow: routing checks and timing of the control's ORFS run, which 'make flow' leaves in build/flow.

Each Liberty file is loaded alone in its own openroad session on the final database with the
flow's parasitics and that file's loop times (flow/timing.tcl). The slow files at -40 C and
100 C, the fast one at -40 C and the files nearest the co-simulation corners give the slacks,
the pulse checks and the electrical counts; the files nearest the co-simulation corners also
give the routed delays that the bridge delays of flow/bridge_delays.py must cover.
"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boule.cost import print_cpu_time  # noqa: E402

FLOW = ROOT / "build" / "flow"
RUN = "sky130hd/boule_sar_ctrl/base"
SLOW, FAST = "ss_n40C_1v60", "ff_n40C_1v95"
SLOW_HOT = "ss_100C_1v60"
# Co-simulation corner and the Liberty file nearest it
NEAREST = {"tt": "tt_025C_1v80", "ss_cold": "ss_n40C_1v60", "ff_hot": "ff_100C_1v95"}
SOURCES = ["rtl/boule_sar_ctrl.sv", "design/boule_comparator.spice", "flow/config.mk", "flow/pins.tcl",
           "flow/boule_sar_ctrl.sdc", "flow/allowance.py", "flow/run.sh"]
DELAY_SOURCES = ["flow/bridge_delays.py", "flow/timing.tcl"]


class BenchError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)} is missing; run 'make flow'")
    return path


def routing_violations():
    """Violations that the detailed router left, from its report and its last iteration."""
    report = need(FLOW / "reports" / RUN / "5_route_drc.rpt").read_text()
    counts = re.findall(r"Number of violations = (\d+)", need(FLOW / "logs" / RUN / "5_2_route.log").read_text())
    if not counts:
        raise BenchError("the detailed router's log gives no violation count")
    return max(int(counts[-1]), len(re.findall(r"violation type", report)))


def timing(corner, folder):
    results = FLOW / "results" / RUN
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, BOULE_CORNER=corner, BOULE_DIR=str(folder),
                       BOULE_TIMES=str(need(FLOW / "allowance.tcl")), BOULE_SDC=str(ROOT / "flow" / "boule_sar_ctrl.sdc"),
                       BOULE_ODB=str(need(results / "6_final.odb")), BOULE_SPEF=str(need(results / "6_final.spef")))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        done = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / "timing.tcl")],
                              env=environment, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"openroad timed out at {corner}")
    (folder / "openroad.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        raise BenchError(f"openroad failed at {corner}, see {folder / 'openroad.log'}")
    figures = {}
    for name, value in re.findall(r"^(\w+(?: \S+ \w+)?) = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE):
        figures[name] = float(value)
    expected = ["loop_cuts", "check_setup_lines", "setup_slack", "clock_latency", "hold_slack", "slew_violations", "cap_violations",
                "pulse_slack", "last_pulse", "last_pulse_required", "antenna_nets"]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"openroad printed no {missing} at {corner}")
    if figures["loop_cuts"] or figures["check_setup_lines"]:
        raise BenchError(f"the constraints leave loops or unconstrained paths at {corner}, see {folder}")
    return corner, figures


def bridge_delays(corner, cells):
    """Ready pin to port delays of the co-simulated control, per port kind and edge, in ns."""
    text = need(ROOT / "build" / "cosim" / f"delays_{corner}.spice").read_text()
    params = {name: float(value) * 1e9 for name, value in re.findall(r"\.param (\w+)=([-+0-9.eE]+)", text)}
    inner = params["ctrl_in_delay"] + params["ctrl_gate_delay"]
    return {(kind, edge): cells["in_rise"] + inner + params[f"ctrl_out_{edge}"] + cells[f"{port_cell}_{edge}"]
            for kind, port_cell in (("dac", "out"), ("clkreq", "request")) for edge in ("rise", "fall")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", FLOW / "bench"))
    odb = need(FLOW / "results" / RUN / "6_final.odb")
    stale = [source for source in SOURCES if (ROOT / source).stat().st_mtime > odb.stat().st_mtime]
    if stale:
        raise BenchError(f"the flow's database is older than {stale}; run 'make flow'")
    loop = json.loads(need(FLOW / "allowance.json").read_text())
    allowance = {corner: values["allowance"] for corner, values in loop["liberty_ns"].items()}

    for corner in NEAREST:
        delays = need(ROOT / "build" / "cosim" / f"delays_{corner}.spice")
        stale = [source for source in DELAY_SOURCES if (ROOT / source).stat().st_mtime > delays.stat().st_mtime]
        if delays.stat().st_mtime < odb.stat().st_mtime or stale:
            raise BenchError(f"{delays.relative_to(ROOT)} is older than the flow's database or {stale}; run 'make delays'")

    corners = [SLOW, SLOW_HOT, FAST] + [name for name in NEAREST.values() if name not in (SLOW, FAST)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(pool.map(lambda corner: timing(corner, folder / corner), corners))

    # ROUTED DELAYS AGAINST THE ALLOWANCE
    for corner in corners:
        worst = {}
        for name, value in runs[corner].items():
            if name.startswith("arrival "):
                group = name.split()[1].split("[")[0]
                worst[group] = max(worst.get(group, 0), value)
        print(f"ready to the ports at {corner}: dac {worst['dac']:.3f} ns, dac_n {worst['dac_n']:.3f} ns, "
              f"clkreq {worst['clkreq']:.3f} ns, allowance {allowance[corner]:.3f} ns")
    for corner in corners:
        figures = runs[corner]
        print(f"pulses at {corner}: register pulse-width slack {figures['pulse_slack']:.3f} ns; last step "
              f"{figures['last_pulse']:.3f} ns against {figures['last_pulse_required']:.3f} ns")

    # BRIDGE DELAYS AGAINST THE ROUTED DELAYS
    cover = []
    for corner, liberty in NEAREST.items():
        bridge = bridge_delays(corner, loop["port_cells_ns"][corner])
        for name, routed in runs[liberty].items():
            if name.startswith("arrival "):
                _, port, edge = name.split()
                kind = "clkreq" if port == "clkreq" else "dac"
                cover.append((bridge[kind, edge] - routed, corner, port, edge, bridge[kind, edge], routed))
    for corner, liberty in NEAREST.items():
        least = min(entry for entry in cover if entry[1] == corner)
        print(f"bridge at {corner} against {liberty}: least cover {least[0]:.3f} ns at {least[2]} ({least[3]}), "
              f"bridge {least[4]:.3f} ns, routed {least[5]:.3f} ns")
    low = min(cover)

    drc = routing_violations()
    electrical = sum(runs[corner][name] for corner in corners for name in ("slew_violations", "cap_violations"))
    short = sum(1 for corner in corners if runs[corner]["pulse_slack"] < 0
                or runs[corner]["last_pulse"] < runs[corner]["last_pulse_required"])
    for corner in corners:
        print(f"slacks at {corner}: setup {runs[corner]['setup_slack']:.3f} ns, hold {runs[corner]['hold_slack']:.3f} ns, "
              f"clock latency {runs[corner]['clock_latency']:.3f} ns")
    print(f"corners where a register's pulse or the last step's pulse is short: {short}")
    print(f"routing violations {drc}, antenna nets {runs[SLOW]['antenna_nets']:.0f}, slew and capacitance {electrical:.0f}")
    print(f"violations = {drc + runs[SLOW]['antenna_nets'] + electrical:.0f}")
    print(f"setup_slack_ns = {min(runs[corner]['setup_slack'] for corner in corners):.4f}")
    print(f"hold_slack_ns = {min(runs[corner]['hold_slack'] for corner in corners):.4f}")
    print(f"allowance_slow_ns = {allowance[SLOW]:.4f}")
    print(f"allowance_fast_ns = {allowance[FAST]:.4f}")
    print(f"bridge_cover_ns = {low[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"flow: {error}")
    finally:
        print_cpu_time()
