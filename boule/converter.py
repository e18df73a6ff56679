"""Whole-converter transient runs in ngspice, and the codes read from them."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from .linearity import MeasurementError
from .pin_cells import EDGE, LOAD as PIN_LOAD, OHMS as PIN_OHMS

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 500e-9  # 2 MS/s
TRACK = 200e-9  # sample high, leaving 300 ns to convert
RESET_END = 20e-9
BITS = 10

# Errors that void a run, besides a non-zero exit.
_FATAL = re.compile(r"^\s*(error\b|error:|fatal)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"could not find a valid modelname|unable to open", re.I | re.M)


class RunError(RuntimeError):
    """ngspice failed, or its output lacks what the bench reads."""


@dataclasses.dataclass
class Conditions:
    """Where a run stands: the corner and its files, from the sign-off environment."""

    corner: str
    vdd: float
    vref: float
    header: Path
    netlist: Path
    folder: Path
    vdda: float = None  # split supplies, where a corner sets them
    vddd: float = None
    temperature: float = None

    def __post_init__(self):
        self.vdda = self.vdd if self.vdda is None else self.vdda
        self.vddd = self.vdd if self.vddd is None else self.vddd

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise RunError(f"not run by the sign-off command: {', '.join(missing)} unset")
        supply = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdda", "vddd") if os.environ.get(f"SIGNOFF_{name.upper()}")}
        if os.environ.get("SIGNOFF_TEMP"):
            supply["temperature"] = float(os.environ["SIGNOFF_TEMP"])
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.5")),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]), **supply)


def delays_file(corner):
    path = ROOT / "build" / "cosim" / f"delays_{corner}.spice"
    if not path.exists():
        raise RunError(f"{path.relative_to(ROOT)} is missing: run 'make delays'")
    return path


def control_view(kind):
    """The control's view: the co-simulated RTL or the synthesized kit-cell netlist."""
    if kind == "cosim":
        path = ROOT / "rtl" / "boule_sar_ctrl_cosim.spice"
    elif kind == "gates":
        path = ROOT / "build" / "synth" / "boule_sar_ctrl_gates.spice"
    else:
        raise ValueError(kind)
    if not path.exists():
        raise RunError(f"{path.relative_to(ROOT)} is missing: run 'make cosim synth'")
    return path


PORT_CELLS = ROOT / "rtl" / "boule_port_cells.spice"


def view_files(kind):
    """Files that define the control's view: the co-simulated view also needs the merged port cells."""
    if kind != "cosim":
        return [control_view(kind)]
    if not PORT_CELLS.exists():
        raise RunError(f"{PORT_CELLS.relative_to(ROOT)} is missing: run 'python3 rtl/gen_port_cells.py'")
    return [PORT_CELLS, control_view(kind)]


def link_vvp(folder):
    """ngspice lowers the case of sim_args paths, so the compiled control is linked into the run folder."""
    built = ROOT / "build" / "cosim" / "boule_sar_ctrl.vvp"
    if not built.exists():
        raise RunError("build/cosim/boule_sar_ctrl.vvp is missing: run 'make cosim'")
    place = folder / "boule_sar_ctrl.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(built)


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cells(folder, needed_by, defined):
    """Write the kit cells that the files use and the sign-off netlist lacks, taken from the kit's own netlist."""
    used = set()
    for path in needed_by:
        used |= {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", path.read_text())}
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", defined.read_text())}
    texts = {}
    for part in re.split(r"(?im)^(?=\.subckt\s)", KIT_CELLS.read_text()):
        words = part.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            texts[words[1].lower()] = part.split(".ends")[0] + ".ends\n"
    missing = sorted(used - have)
    absent = [name for name in missing if name not in texts]
    if absent:
        raise RunError(f"the kit has no cells {absent}")
    path = folder / "kit_cells.spice"
    path.write_text("* Kit cells used by the control's view\n" + "".join(texts[name] for name in missing))
    return path


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def input_steps(differential, common=0.75, period=PERIOD):
    """PWL points of vinp and vinn holding each differential input for one period, changing early in tracking."""
    positive, negative = [], []
    for index, value in enumerate(differential):
        start = index * period + (2e-9 if index else 0)
        for points, sign in ((positive, 1), (negative, -1)):
            level = common + sign * value / 2
            if index:
                points.append((start, points[-1][1]))
            points.append((start + (1e-9 if index else 0), level))
    return positive, negative


def logic_steps(levels, period=PERIOD):
    """A logic pin that takes one level a period, changing with the inputs early in tracking."""
    points = [(0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        start = index * period + 2e-9
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return pwl(points)


def supply(name, node, level, ripple=None):
    """A supply source, with an optional (amplitude, frequency, delay) sine added."""
    if ripple:
        amplitude, frequency, delay = ripple
        return f"{name} {node} 0 sin({level} {amplitude} {frequency} {delay})"
    return f"{name} {node} 0 {level}"


def top_netlists(folder, cdac):
    """Files that define boule_adc with the named CDAC: the drawn boule_cdac, or its estimate stand-in."""
    top = ROOT / "design" / "boule_adc.spice"
    if cdac == "boule_cdac":
        return [top]
    if cdac != "boule_cdac_estimate":
        raise ValueError(cdac)
    text, count = re.subn(r"\bboule_cdac$", cdac, top.read_text(), flags=re.M)
    if count != 1:
        raise RunError(f"{top} holds {count} boule_cdac instances")
    copy = folder / "boule_adc_estimate.spice"
    copy.write_text(text)
    return [ROOT / "design" / "boule_cdac_estimate.spice", copy]


def deck(conditions, differential, title, view="cosim", ripple=None, force_codes=None, test=False, saves=(), stop=None,
         options="", vdda=None, vddd=None, period=PERIOD, track=TRACK, cdac="boule_cdac"):
    """A whole-converter deck: bench sources through their impedances, the top netlist, and a transient."""
    vdda = conditions.vdda if vdda is None else vdda
    vddd = conditions.vddd if vddd is None else vddd
    stop = stop or len(differential) * period
    positive, negative = input_steps(differential, period=period)
    extra = kit_cells(conditions.folder, [control_view(view), ROOT / "design" / "boule_adc.spice"], conditions.netlist)
    force_codes = force_codes or [0] * len(differential)
    lines = [
        f"* {title}",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        f'.include "{extra}"',
        *(f'.include "{path}"' for path in view_files(view)),
        *(f'.include "{path}"' for path in top_netlists(conditions.folder, cdac)),
        f'.include "{delays_file(conditions.corner)}"',
        f".param vddd_level={vddd}",
        ".options klu",
        # ngspice lowers trtol to 1 for the XSPICE bridges of the co-simulated view. The gate-level
        # view has none, and at the default of 7 it stepped about 120 ps through the comparator's
        # edges, five times the co-simulated steps, which cut some ready pulses short.
        ".options trtol=1",
        options,
        "",
        "* SUPPLIES",
        supply("vdda", "vdda", vdda, ripple),
        supply("vddd", "vddd", vddd, ripple),
        "vssa vssa 0 0",
        "vssd vssd 0 0",
        "",
        "* VREF THROUGH THE BOND WIRE",
        "vref vref_source 0 {vref}",
        "rbond vref_source vref_wire 5",
        "lbond vref_wire vref 2n",
        "cpad vref 0 1p",
        "",
        "* INPUTS",
        f"vinp_source vinp_source 0 {pwl(positive)}",
        "rinp vinp_source vinp 500",
        "cinp vinp 0 0.5p",
        f"vinn_source vinn_source 0 {pwl(negative)}",
        "rinn vinn_source vinn 500",
        "cinn vinn 0 0.5p",
        "",
        "* LOGIC PINS",
        f"vsample sample_source 0 pulse({vddd} 0 {track:.6g} {EDGE} {EDGE} {period - track - EDGE:.6g} {period:.6g})",
        f"rsample sample_source sample {PIN_OHMS}",
        f"vrst rst_source 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + EDGE:.6g} {vddd})",
        f"rrst rst_source rst_n {PIN_OHMS}",
        f"vtest test_source 0 {vddd if test else 0}",
        f"rtest test_source test {PIN_OHMS}",
    ]
    for bit in range(BITS):
        levels = [vddd if code >> bit & 1 else 0 for code in force_codes]
        lines += [f"vforce{bit} force{bit}_source 0 {logic_steps(levels, period)}", f"rforce{bit} force{bit}_source force{bit} {PIN_OHMS}"]
    pins = " ".join(f"force{bit}" for bit in range(BITS)) + " " + " ".join(f"data{bit}" for bit in range(BITS))
    lines += [
        "",
        "* CONVERTER",
        f"xadc vinp vinn vref vdda vssa vddd vssd sample rst_n test {pins} eoc decision boule_adc",
        *(f"cdata{bit} data{bit} 0 {PIN_LOAD:g}" for bit in range(BITS)),
        f"ceoc eoc 0 {PIN_LOAD:g}",
        f"cdecision decision 0 {PIN_LOAD:g}",
        "",
        # A 20 ns ceiling lets the quiet time after each conversion pass in long steps.
        f".tran 0.1n {stop:.6g} 0 20n",
        ".control",
        # One thread a run: the kit's transistors load in two OpenMP threads by default, which gave
        # the same waveforms for 30% more CPU time, and the benches already run side by side.
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(["v(sample)", "v(eoc)", "v(decision)", "v(vref)", *(f"v(data{bit})" for bit in range(BITS)), *saves]),
        "run",
        "wrdata waves.txt " + " ".join(["v(sample)", "v(eoc)", "v(decision)", "v(vref)", *(f"v(data{bit})" for bit in range(BITS)), *saves]),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CPU_LINE = re.compile(r"^ngspice cpu time \(seconds\) = (\S+)$", re.M)


def run_deck(folder, text, name):
    """Run one deck in batch mode in the folder, and return its log once it has passed every check.

    The run's own CPU time goes on the last line of its log.
    """
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(folder / f"{name}.log", "a") as log:
        log.write(f"\nngspice cpu time (seconds) = {usage.ru_utime + usage.ru_stime:.2f}\n")
    output = (folder / f"{name}.log").read_text(errors="replace")
    fatal = _FATAL.search(output)
    if process.returncode != 0 or fatal:
        raise RunError(f"ngspice failed ({fatal[0].strip() if fatal else f'exit {process.returncode}'}); see {folder / (name + '.log')}")
    return output


def cpu_seconds(folder, name):
    """The CPU time of a finished run in the folder, from the line that run_deck adds to its log."""
    found = CPU_LINE.findall((Path(folder) / f"{name}.log").read_text(errors="replace"))
    if not found:
        raise RunError(f"{name}.log gives no CPU time")
    return float(found[-1])


def run(conditions, text, name="converter"):
    """Run one deck in the run folder and return its waveforms as {vector: array}."""
    folder = conditions.folder
    link_vvp(folder)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    run_deck(folder, text, name)
    return read_waves(waves)


def analysis_seconds(conditions, name):
    """ngspice's own count of the transient's analysis time in a finished run."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", (conditions.folder / f"{name}.log").read_text(errors="replace"))
    if not found:
        raise RunError(f"{name}.log gives no analysis time")
    return float(found[-1])


def read_waves(path):
    if not path.exists():
        raise RunError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise RunError(f"{path} holds {data.shape} values for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    edges = numpy.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return [float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])) for i in edges]


def value_at(time, signal, when):
    return float(numpy.interp(when, time, signal))


@dataclasses.dataclass
class Conversion:
    start: float  # sampling edge
    end: float  # eoc rise, or nan where the conversion did not end
    code: int

    @property
    def time_ns(self):
        return (self.end - self.start) * 1e9


def conversions(waves, vddd, track=TRACK):
    """One entry per sampling edge: its eoc and the code that data holds after it."""
    time = waves["time"]
    half = vddd / 2
    starts = crossings(time, waves["v(sample)"], half, rising=False)
    ends = crossings(time, waves["v(eoc)"], half, rising=True)
    found = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] - track if index + 1 < len(starts) else time[-1]
        inside = [end for end in ends if start < end < stop]
        if not inside:
            found.append(Conversion(start, float("nan"), -1))
            continue
        when = inside[0] + 5e-9
        code = sum((value_at(time, waves[f"v(data{bit})"], when) > half) << bit for bit in range(BITS))
        found.append(Conversion(start, inside[0], code))
    return found


def residue_at_clock(waves, start, end, vdd, lead=20e-12):
    """topp - topn just before the one rising comparator clock edge between start and end."""
    time = waves["time"]
    edges = [edge for edge in crossings(time, waves["v(xadc.xcomparator.clk)"], vdd / 2) if start < edge < end]
    require(len(edges) == 1, f"{len(edges)} comparator clock edges between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    before = edges[0] - lead
    return value_at(time, waves["v(xadc.topp)"], before) - value_at(time, waves["v(xadc.topn)"], before)


def report(figures):
    """Print figures as 'name = value' lines for the sign-off command."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def require(condition, message):
    if not condition:
        raise MeasurementError(message)
