"""The comparator's sign-off deck, written for one top-plate load and a choice of its runs."""

import re
import sys

from .converter import ROOT, RunError, kit_cells, run_deck
from .linearity import MeasurementError
from .weights import capacitors, half_weights, net_capacitance

sys.path.insert(0, str(ROOT / "design"))
import cdac_geometry  # noqa: E402

TEMPLATE = ROOT / "benches" / "comparator.sp"
CDAC = "boule_cdac"
BITS = 10

# RUNS
# Each is a section of the template's control block, in the template's order.
SEARCH = "OFFSET SEARCH"
LOOP = "LOOP AT 1 LSB"
INTEGRATION = "INTEGRATION TIME"
RESIDUE = "RESIDUE"
NOISE = "NOISE"
TIME = "ANALYSIS TIME"
SIGN_OFF = (SEARCH, LOOP, RESIDUE, NOISE, TIME)
OFFSET_ONLY = (SEARCH,)  # each search run prints its own analysis time
OFFSET_AND_NOISE = (SEARCH, INTEGRATION, NOISE, TIME)

FIGURES = {
    SEARCH: ["offset_mv"],
    LOOP: ["resolve_ns", "clock_delay_ns", "kickback_lsb"],
    INTEGRATION: [],
    RESIDUE: ["residue_ok", "residue_delay_ns"],
    NOISE: ["noise_uv"],
    TIME: [],
}

# CODE STEP
# The LSB is a 1024th of the full scale that a code step of the run's own load gives at the
# corner, with the switches holding and the comparator in reset as in the cdac bench. It
# includes the extracted array with its drivers (or the lumped load with the netlist's weights)
# and the switches' and comparator's capacitance on the top plates. It leaves out the VREF
# decap and the dac port cells: ideal sources drive the driver inputs, and each read comes
# after VREF has rung down through its bond wire. Code 512 while the top plates track, code 0
# from 2 ns and code 1023 from 12 ns, each read 9.9 ns after its step.
STEP_TIMES = (2e-9, 12e-9)
READ_DELAY = 9.9e-9
STEP_EDGE = 0.1e-9

_HEADING = re.compile(r"^\* ([A-Z][A-Z0-9 .-]*)$")


def mismatch_sample(header_text, seed):
    """Whether the sign-off command drew mismatch for a run: its seed and its header must agree."""
    switch = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\d)\s*$", header_text)
    if len(switch) != 1:
        raise RunError(f"the header sets MC_MM_SWITCH {len(switch)} times")
    seeded = bool((seed or "").strip())
    if seeded != (switch[0] == "1"):
        raise RunError(f"the seed is {seed!r} but the header has MC_MM_SWITCH={switch[0]}")
    return seeded


# TEMPLATE
def template_parts(text=None):
    """(title, netlist lines, preamble of the control block, {section: lines}) of the template."""
    text = TEMPLATE.read_text() if text is None else text
    lines = text.splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise RunError(f"{TEMPLATE} has no control block")
    start, end = lines.index(".control"), lines.index(".endc")
    netlist = [line for line in lines[1:start] if not line.lower().startswith((".lib ", ".include "))]
    preamble, sections, current = [], {}, None
    for line in lines[start + 1:end]:
        heading = _HEADING.match(line)
        if heading:
            current = heading[1]
            if current in sections:
                raise RunError(f"{TEMPLATE} has two {current} sections")
            sections[current] = []
        (sections[current] if current else preamble).append(line)
    missing = [name for name in FIGURES if name not in sections]
    if missing:
        raise RunError(f"{TEMPLATE} lacks the sections {', '.join(missing)}")
    return lines[0], netlist, preamble, sections


def replace_instance(netlist, name, lines):
    """The netlist with one instance (and its continuation lines) replaced by the given lines."""
    found = [index for index, line in enumerate(netlist) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise RunError(f"{TEMPLATE} holds {len(found)} instances named {name}")
    start = end = found[0]
    while end + 1 < len(netlist) and netlist[end + 1].startswith("+"):
        end += 1
    return netlist[:start] + list(lines) + netlist[end + 1:]


# LOADS
def lumped_loads(netlist, subcircuit=CDAC):
    """({half: farads} of every extracted capacitor on each top plate, farads between the plates).

    A capacitor from one top plate to the other stays between them, so neither half counts it.
    """
    between = sum(value for first, second, value in capacitors(netlist, subcircuit) if {first, second} == {"topp", "topn"})
    loads = {half: net_capacitance(netlist, subcircuit, f"top{half}") - between for half in "pn"}
    for half, value in loads.items():
        if value <= 0:
            raise MeasurementError(f"{subcircuit} has no capacitance from top{half} to anything but the other plate")
    return loads, between


def weight_sums(netlist, subcircuit=CDAC):
    """{half: farads}, the sum of Ca - Cb over every unit of the half."""
    halves = half_weights(netlist, subcircuit, cdac_geometry.ROW_UNITS)
    return {half: sum(halves[half].values()) for half in "pn"}


def lumped_lines(netlist, code_step=False):
    """One capacitor on each top plate in place of the array.

    For a code step, the weights' share of each capacitor goes to a node of its own, which
    steps as the array's fingers would: the N node is the P node's mirror about VREF/2.
    """
    loads, between = lumped_loads(netlist)
    lines = []
    if not code_step:
        lines += [f"cloadp inp 0 {loads['p']:.6e}", f"cloadn inn 0 {loads['n']:.6e}"]
    else:
        weights = weight_sums(netlist)
        levels = {"p": ("0", "{vref}"), "n": ("{vref}", "0")}
        for half, node in (("p", "inp"), ("n", "inn")):
            if not 0 < weights[half] < loads[half]:
                raise MeasurementError(f"the weights of the {half} half ({weights[half]:.4g} F) do not fit on its top plate ({loads[half]:.4g} F)")
            lines += [f"cload{half} {node} 0 {loads[half] - weights[half]:.6e}",
                      f"cweight{half} {node} weight{half} {weights[half]:.6e}",
                      f"vweight{half} weight{half} 0 {pwl(step_levels('{vref/2}', *levels[half]))}"]
    if between:
        lines.append(f"cbetween inp inn {between:.6e}")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def step_levels(track, code0, code1023):
    """PWL points of a line that holds one level while tracking and steps at each code change."""
    first, second = STEP_TIMES
    return [(0, track), (first, track), (first + STEP_EDGE, code0), (second, code0), (second + STEP_EDGE, code1023)]


def array_step_lines():
    """The held array with its driver inputs stepped from code 512 to 0 to 1023, as the cdac bench does."""
    lines = []
    for bit in range(BITS):
        track = "{vdd}" if bit == BITS - 1 else "0"
        complement = "0" if bit == BITS - 1 else "{vdd}"
        lines += [f"vdac{bit} dac{bit} 0 {pwl(step_levels(track, '0', '{vdd}'))}",
                  f"vdacn{bit} dacn{bit} 0 {pwl(step_levels(complement, '{vdd}', '0'))}"]
    ports = " ".join(f"dac{bit}" for bit in range(BITS)) + " " + " ".join(f"dacn{bit}" for bit in range(BITS))
    return lines + [f"xcdac inp inn {ports} vref 0 {CDAC}"]


def load_lines(load, netlist, code_step=False):
    if load == "array":
        return array_step_lines() if code_step else None
    if load == "lumped":
        return lumped_lines(netlist, code_step)
    raise ValueError(load)


# DECKS
def netlist_lines(load, netlist, code_step=False):
    """The template's circuit with its load; the array of the template stays as it is unless stepped."""
    title, lines, _, _ = template_parts()
    replaced = load_lines(load, netlist, code_step)
    if replaced is not None:
        lines = replace_instance(lines, "xcdac", replaced)
    if code_step:
        lines = replace_instance(lines, "vrequest", ["vrequest requestsrc 0 0"])
    return title, lines


def includes(header, netlist, kit):
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"']


def step_deck(load, header, netlist, kit):
    """The comparator held in reset while the load steps from code 512 to 0 and to 1023."""
    title, lines = netlist_lines(load, netlist, code_step=True)
    reads = [(f"code{code}{side}", f"v({node})", when + READ_DELAY)
             for code, when in zip((0, 1023), STEP_TIMES) for side, node in (("p", "inp"), ("n", "inn"))]
    control = [".control", "set num_threads=1", f"tran 10p {STEP_TIMES[1] + READ_DELAY + 0.1e-9:.6g} 0 100p", "rusage time"]
    for name, vector, when in reads:
        control += [f"let {name} = -1", f"meas tran {name} find {vector} at={when:.6g}"]
    control += [
        "if " + " or ".join(f"{name} < 0" for name, _, _ in reads),
        '  echo "error: code step not measured"',
        "  quit 1",
        "end",
        "let full_scale_v = abs(code0p - code0n - code1023p + code1023n)",
        "print full_scale_v",
        ".endc",
        ".end",
    ]
    return "\n".join([f"{title} (code step)", *includes(header, netlist, kit), *lines, *control]) + "\n"


def deck(load, runs, header, netlist, kit, lsb=None):
    """The sign-off deck with the chosen load and runs, in the template's order."""
    title, lines = netlist_lines(load, netlist)
    _, _, preamble, sections = template_parts()
    unknown = [name for name in runs if name not in sections]
    if unknown:
        raise ValueError(f"no runs named {unknown}")
    if (LOOP in runs or INTEGRATION in runs) and lsb is None:
        raise ValueError("the loop and integration runs need an LSB")
    setting = [index for index, line in enumerate(preamble) if line.startswith("let lsb = ")]
    if len(setting) != 1:
        raise RunError(f"{TEMPLATE} sets the LSB {len(setting)} times")
    if lsb is not None:
        preamble = list(preamble)
        preamble[setting[0]] = f"let lsb = {lsb:.6e}"
    control = [line for name, body in sections.items() if name in runs for line in body]
    return "\n".join([title, *includes(header, netlist, kit), *lines, ".control", *preamble, *control, ".endc", ".end"]) + "\n"


# RUNS
def printed(log, names):
    """{name: value} of figures that the log prints exactly once each."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise RunError(f"the comparator run printed {name} {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise RunError(f"the comparator run printed {name} = {found[0]}") from None
    return figures


def analysis_seconds(log):
    return sum(float(value) for value in re.findall(r"^Total analysis time \(seconds\) = (\S+)$", log, re.M))


def run(folder, header, netlist, load, runs):
    """Figures of the chosen runs on the chosen load, with lsb_mv where a run needs the LSB.

    Also returns ngspice's analysis seconds of each deck that ran.
    """
    kit = kit_cells(folder, [TEMPLATE], netlist)
    seconds, lsb, figures = {}, None, {}
    if LOOP in runs or INTEGRATION in runs:
        log = run_deck(folder, step_deck(load, header, netlist, kit), "code_step")
        seconds["code step"] = analysis_seconds(log)
        full_scale = printed(log, ["full_scale_v"])["full_scale_v"]
        if not 0 < full_scale < 3:
            raise RunError(f"the code step gives a full scale of {full_scale} V")
        lsb = full_scale / 2 ** BITS
        figures["lsb_mv"] = lsb * 1e3
    log = run_deck(folder, deck(load, runs, header, netlist, kit, lsb), "comparator")
    seconds["comparator"] = analysis_seconds(log)
    figures |= printed(log, [name for section in runs for name in FIGURES[section]])
    if NOISE in runs and not figures["noise_uv"] > 0:
        raise RunError("the comparator run gives no noise")
    if RESIDUE in runs and figures["residue_ok"] not in (0, 1):
        raise RunError(f"residue_ok reads {figures['residue_ok']}")
    return figures, seconds
