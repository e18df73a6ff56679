"""The real-number model in Icarus: its parameters, its runs, and the top-plate fit that feeds it."""

import dataclasses
import math
import subprocess
from pathlib import Path

import numpy

from .linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "boule_sar_ctrl.sv", ROOT / "model" / "boule_adc_model.sv", ROOT / "model" / "model_run.sv"]
BITS = 10
TRACKING_CODE = 512


class ModelError(RuntimeError):
    """Icarus failed, or the model's output is not what was asked for."""


@dataclasses.dataclass
class Parameters:
    """Everything the model takes from the block runs at one corner, in SI units."""

    weight_p: list  # Ca - Cb of each bit, P half
    weight_n: list
    ctop_p: float  # whole top-plate capacitance of each half
    ctop_n: float
    vref: float
    temperature: float
    offset: float = 0.0  # comparator, input-referred
    noise_rms: float = 0.0  # comparator, .noise estimate
    sampling_noise: bool = True  # kT/C on each top plate
    seed: int = 1
    # Top-plate charge curve: C(v) = ctop (1 + vc1 (v - common) + vc2 (v - common)^2). Zeros
    # make the top plates straight capacitors.
    vc1_p: float = 0.0  # 1/V
    vc2_p: float = 0.0  # 1/V^2
    vc1_n: float = 0.0
    vc2_n: float = 0.0
    common: float = 0.75  # held common mode of the top plates, V
    # A table of (V from the common mode, charge) knots replaces a half's curve where three
    # terms cannot follow it. Its vc1 and vc2 must then be zero; ctop stays for kT/C.
    table_p: tuple = ()
    table_n: tuple = ()

    def __post_init__(self):
        for name in ("weight_p", "weight_n"):
            values = getattr(self, name)
            if len(values) != BITS:
                raise MeasurementError(f"{name} holds {len(values)} weights, not {BITS}")
            for value in values:
                _finite(value, name)
        for name in ("ctop_p", "ctop_n", "vref"):
            if not _finite(getattr(self, name), name) > 0:
                raise MeasurementError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("temperature", "offset", "noise_rms", "vc1_p", "vc2_p", "vc1_n", "vc2_n", "common"):
            _finite(getattr(self, name), name)
        if self.noise_rms < 0:
            raise MeasurementError(f"noise_rms must not be negative, not {self.noise_rms!r}")
        for half in ("p", "n"):
            curve = (getattr(self, f"vc1_{half}"), getattr(self, f"vc2_{half}"))
            if not least_capacitance(*curve) > 0:
                raise MeasurementError(f"the top-plate curve of the {half} half {curve} loses its capacitance within "
                                       f"{SWING} V of the common mode")
            table = checked_table(getattr(self, f"table_{half}"), f"the {half} half's charge table")
            if table and any(curve):
                raise MeasurementError(f"the {half} half has both a charge table and vc1, vc2 {curve}")
            setattr(self, f"table_{half}", table)

    def lines(self):
        lines = [f"weight_p{bit} {value:.9e}" for bit, value in enumerate(self.weight_p)]
        lines += [f"weight_n{bit} {value:.9e}" for bit, value in enumerate(self.weight_n)]
        lines += [f"{name} {getattr(self, name):.9e}" for name in ("ctop_p", "ctop_n", "vref", "temperature", "offset", "noise_rms")]
        lines += [f"sampling_noise {int(self.sampling_noise)}", f"seed {int(self.seed)}"]
        lines += [f"{name} {getattr(self, name):.9e}" for name in ("vc1_p", "vc2_p", "vc1_n", "vc2_n", "common")]
        for half in ("p", "n"):
            table = getattr(self, f"table_{half}")
            lines.append(f"table_points_{half} {len(table)}")
            for index, (delta, charge) in enumerate(table):
                lines += [f"table_delta_{half}{index} {delta:.17e}", f"table_charge_{half}{index} {charge:.17e}"]
        return lines

    def curve(self, half):
        """(ctop, vc1, vc2, table) of one half, for top_charge and plate_voltage."""
        return tuple(getattr(self, f"{name}_{half}") for name in ("ctop", "vc1", "vc2", "table"))

    def lsb(self):
        """Differential input step of one code at the common mode, from the binary weights' mean LSB over both halves."""
        return self.vref * (sum(self.weight_p) / self.ctop_p + sum(self.weight_n) / self.ctop_n) / (2 ** BITS - 1)

    def full_scale(self):
        return self.lsb() * 2 ** BITS


SWING = 1.0  # V each side of the common mode that a top plate's curve must cover
NEWTON_STEPS = 6  # as in the model's top_voltage
TABLE_SIZE = 64  # most knots of a charge table, as in the model
SOLVE_STEPS = 60  # as in the model's table_solve
SOLVE_TOLERANCE = 1e-13  # V


def least_capacitance(vc1, vc2):
    """The smallest C(v) / ctop of a top-plate curve within SWING of the common mode."""
    ends = [1 + vc1 * delta + vc2 * delta ** 2 for delta in (-SWING, SWING)]
    if vc2 > 0 and abs(vc1 / (2 * vc2)) < SWING:
        ends.append(1 - vc1 ** 2 / (4 * vc2))
    return min(ends)


def _finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasurementError(f"{what} is not a finite number: {value!r}")
    return float(value)


def compile_model(folder):
    """Compile the model, its control and its runner into the folder."""
    binary = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-2000:]}")
    return binary


def convert(folder, parameters, inputs, name="model"):
    """Codes of the model for each held differential input, in one Icarus run in the folder."""
    folder = Path(folder)
    inputs = [_finite(value, "a held input") for value in inputs]
    if not inputs:
        raise MeasurementError("no inputs for the model")
    binary = folder / "model.vvp"
    if not binary.exists():
        compile_model(folder)
    (folder / f"{name}_parameters.txt").write_text("\n".join(parameters.lines()) + "\n")
    (folder / f"{name}_inputs.txt").write_text("\n".join(f"{value:.12g}" for value in inputs) + "\n")
    codes_path = folder / f"{name}_codes.txt"
    codes_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+parameters={name}_parameters.txt", f"+inputs={name}_inputs.txt",
                           f"+codes={codes_path.name}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-1000:]}")
    if f"conversions = {len(inputs)}" not in done.stdout:
        raise ModelError(f"the model run {name} did not report {len(inputs)} conversions")
    words = codes_path.read_text().split()
    if len(words) != len(inputs):
        raise ModelError(f"the model run {name} wrote {len(words)} codes for {len(inputs)} inputs")
    codes = []
    for word in words:
        if not word.isdigit() or int(word) >= 2 ** BITS:
            raise ModelError(f"the model run {name} wrote the code {word!r}")
        codes.append(int(word))
    return codes


# TOP-PLATE CAPACITANCE FROM CODE STEPS
def bottom_sum(code, weights, half):
    """Sum of the weights whose bottom plates sit at VREF for the code (P: bit low, N: bit high)."""
    if not 0 <= code < 2 ** BITS:
        raise MeasurementError(f"code {code} is out of range")
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit & 1) == (half == "n"))


def fit_top_capacitance(steps, weights, half, vref):
    """The top-plate capacitance that best explains [(code, top-plate step, VREF then)].

    Each step is the top plate's voltage less its value at the tracking code, when the bottom
    plates at VREF sat at vref. A top plate moves by the change of its bottom-plate charge over its
    capacitance, so the fit is a line through the origin.
    """
    steps = list(steps)
    if not steps:
        raise MeasurementError("no code steps to fit")
    reference = vref * bottom_sum(TRACKING_CODE, weights, half)
    moved = numpy.array([_finite(now, "VREF at a step") * bottom_sum(code, weights, half) - reference for code, _, now in steps])
    seen = numpy.array([_finite(value, "a top-plate step") for _, value, _ in steps])
    if not numpy.any(moved):
        raise MeasurementError("the code steps move no charge")
    slope = float(moved @ seen / (moved @ moved))
    if not slope > 0:
        raise MeasurementError(f"the top plate moves against its weights (slope {slope:.3g} per coulomb)")
    return 1 / slope


def trial_codes(code):
    """The DAC code at each of the ten decisions of a search that ended in the code, MSB first."""
    if not 0 <= code < 2 ** BITS:
        raise MeasurementError(f"code {code} is out of range")
    return [(code >> (BITS - step) << (BITS - step)) | 1 << (BITS - 1 - step) for step in range(BITS)]


# TOP-PLATE CHARGE CURVE
def top_charge(delta, ctop, vc1, vc2, table=()):
    """Charge on a top plate delta volts from the common mode, on the curve C = ctop (1 + vc1 delta + vc2 delta^2) or the table."""
    if table:
        return table_charge(delta, table)
    return ctop * (delta + vc1 * delta ** 2 / 2 + vc2 * delta ** 3 / 3)


def plate_voltage(charge, ctop, vc1, vc2, common, table=()):
    """The top-plate voltage whose charge on the curve or table is the given one, as the model's top_voltage finds it."""
    if table:
        return common + table_delta(charge, table)
    delta = charge / ctop
    for _ in range(NEWTON_STEPS):
        delta -= (top_charge(delta, ctop, vc1, vc2) - charge) / (ctop * (1 + vc1 * delta + vc2 * delta ** 2))
    return common + delta


# CHARGE TABLE
# The charge between knots is the monotone cubic through them (Fritsch and Butland's slopes),
# carried on along the end secants beyond the ends. The model in boule_adc_model.sv does the
# same sums in the same order, so that both find the same voltages.
def checked_table(table, what="the charge table"):
    """The table as a tuple of (delta, charge) floats, empty or strictly rising in both from 2 to TABLE_SIZE knots."""
    try:
        knots = [tuple(knot) for knot in table]
    except TypeError:
        raise MeasurementError(f"{what} is not a list of (delta, charge) knots: {table!r}") from None
    if not knots:
        return ()
    if not 2 <= len(knots) <= TABLE_SIZE:
        raise MeasurementError(f"{what} has {len(knots)} knots, not 2 to {TABLE_SIZE}")
    for knot in knots:
        if len(knot) != 2:
            raise MeasurementError(f"{what} holds the knot {knot!r}, not (delta, charge)")
    knots = tuple((_finite(delta, f"a delta of {what}"), _finite(charge, f"a charge of {what}")) for delta, charge in knots)
    for index, (first, second) in enumerate(zip(knots, knots[1:])):
        if not (second[0] > first[0] and second[1] > first[1]):
            raise MeasurementError(f"{what} is not monotone: knot {index + 1} {second} does not rise above knot {index} {first}")
    return knots


def table_slopes(table):
    """dQ/dv at each knot: weighted harmonic means of the secants inside, the end secants at the ends."""
    secants = [(second[1] - first[1]) / (second[0] - first[0]) for first, second in zip(table, table[1:])]
    slopes = [secants[0]]
    for index in range(1, len(table) - 1):
        below = table[index][0] - table[index - 1][0]
        above = table[index + 1][0] - table[index][0]
        weight_below = 2 * above + below
        weight_above = above + 2 * below
        slopes.append((weight_below + weight_above) / (weight_below / secants[index - 1] + weight_above / secants[index]))
    slopes.append(secants[-1])
    return slopes


def table_segments(table):
    """(delta, charge, slope, square, cube) of each segment's cubic in u = v - delta, and of the end knot with square and cube zero."""
    slopes = table_slopes(table)
    segments = []
    for index, ((left, low), (right, high)) in enumerate(zip(table, table[1:])):
        width = right - left
        secant = (high - low) / width
        square = (3 * secant - 2 * slopes[index] - slopes[index + 1]) / width
        cube = (slopes[index] + slopes[index + 1] - 2 * secant) / (width * width)
        segments.append((left, low, slopes[index], square, cube))
    segments.append((table[-1][0], table[-1][1], slopes[-1], 0.0, 0.0))
    return segments


def _knot_below(values, value):
    """Index of the last of the rising values at or below value (0 to len - 2), by bisection."""
    low, high = 0, len(values) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if values[middle] <= value:
            low = middle
        else:
            high = middle
    return low


def _on_segment(segment, delta):
    """(charge, dQ/dv) of a segment's cubic at delta."""
    left, low, slope, square, cube = segment
    u = delta - left
    return low + u * (slope + u * (square + u * cube)), slope + u * (2 * square + 3 * cube * u)


def table_charge(delta, table):
    segments = table_segments(table)
    if delta <= segments[0][0]:
        return segments[0][1] + (delta - segments[0][0]) * segments[0][2]
    if delta >= segments[-1][0]:
        return segments[-1][1] + (delta - segments[-1][0]) * segments[-1][2]
    return _on_segment(segments[_knot_below([segment[0] for segment in segments], delta)], delta)[0]


def table_capacitance(delta, table):
    """dQ/dv of the table at delta."""
    segments = table_segments(table)
    if delta <= segments[0][0]:
        return segments[0][2]
    if delta >= segments[-1][0]:
        return segments[-1][2]
    return _on_segment(segments[_knot_below([segment[0] for segment in segments], delta)], delta)[1]


def table_delta(charge, table):
    """The delta whose charge on the table is the given one: Newton's method kept inside its segment by bisection."""
    segments = table_segments(table)
    if charge <= segments[0][1]:
        return segments[0][0] + (charge - segments[0][1]) / segments[0][2]
    if charge >= segments[-1][1]:
        return segments[-1][0] + (charge - segments[-1][1]) / segments[-1][2]
    index = _knot_below([segment[1] for segment in segments], charge)
    left, low = segments[index][:2]
    right, high = segments[index + 1][:2]
    delta = left + (charge - low) * (right - left) / (high - low)
    for _ in range(SOLVE_STEPS):
        found, capacitance = _on_segment(segments[index], delta)
        error = found - charge
        if error == 0:
            break
        if error > 0:
            right = delta
        else:
            left = delta
        trial = delta - error / capacitance if capacitance > 0 else left
        if not left < trial < right:
            trial = (left + right) / 2
        if abs(trial - delta) <= SOLVE_TOLERANCE:
            delta = trial
            break
        delta = trial
    return delta


def fit_top_curve(steps, weights, half, vref, common):
    """(ctop, vc1, vc2) of the top-plate curve that best explains [(code, held voltage, voltage, VREF then)].

    Each step is a top plate that held its voltage at the tracking code, with the bottom plates at
    VREF sitting at vref, and then moved to the given voltage at the code. Its charge is kept, so the
    curve's charge moves with the bottom-plate charge. The fit is linear in ctop, ctop vc1 and ctop vc2.
    """
    steps = list(steps)
    reference = vref * bottom_sum(TRACKING_CODE, weights, half)
    rows, moved = [], []
    for code, held, now, vref_now in steps:
        start, end = (_finite(value, "a top-plate voltage") - common for value in (held, now))
        rows.append([end - start, (end ** 2 - start ** 2) / 2, (end ** 3 - start ** 3) / 3])
        moved.append(_finite(vref_now, "VREF at a step") * bottom_sum(code, weights, half) - reference)
    if len(rows) < 3 or numpy.linalg.matrix_rank(numpy.array(rows)) < 3:
        raise MeasurementError(f"{len(rows)} top-plate steps cannot set a curve")
    terms = numpy.linalg.lstsq(numpy.array(rows), numpy.array(moved), rcond=None)[0]
    ctop = float(terms[0])
    if not ctop > 0:
        raise MeasurementError(f"the top plate moves against its weights (capacitance {ctop:.3g} F)")
    vc1, vc2 = float(terms[1] / ctop), float(terms[2] / ctop)
    if not least_capacitance(vc1, vc2) > 0:
        raise MeasurementError(f"the fitted top-plate curve (vc1 {vc1:.3g}/V, vc2 {vc2:.3g}/V2) loses its capacitance")
    return ctop, vc1, vc2


def step_residuals(steps, weights, half, vref, common, curve):
    """Each step's top-plate voltage on the curve (ctop, vc1, vc2, table) less the one seen, in volts, for steps as fit_top_curve takes them."""
    ctop, vc1, vc2, table = curve
    table = checked_table(table)
    reference = vref * bottom_sum(TRACKING_CODE, weights, half)
    return [plate_voltage(top_charge(held - common, ctop, vc1, vc2, table) + now * bottom_sum(code, weights, half) - reference,
                          ctop, vc1, vc2, common, table) - seen for code, held, seen, now in steps]


def charge_table(steps, weights, half, vref, common):
    """Knots (delta, charge) of a top plate at its held voltage and at each step of one held sample, charge counted from the held one.

    steps are as fit_top_curve takes them, all from the same held voltage.
    """
    steps = list(steps)
    held = {_finite(step[1], "a held top-plate voltage") for step in steps}
    if len(held) != 1:
        raise MeasurementError(f"a charge table needs the steps of one held sample, not of {len(held)}")
    held = held.pop()
    reference = vref * bottom_sum(TRACKING_CODE, weights, half)
    knots = [(held - common, 0.0)]
    knots += [(_finite(now, "a top-plate voltage") - common, _finite(vref_now, "VREF at a step") * bottom_sum(code, weights, half)
               - reference) for code, _, now, vref_now in steps]
    return checked_table(sorted(knots), f"the {half} half's charge table")


def parting_step(first, second):
    """The first of the ten decisions at which the searches that ended in two codes part, or None for equal codes."""
    for code in (first, second):
        if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)) or not 0 <= code < 2 ** BITS:
            raise MeasurementError(f"{code!r} is not a code")
    if first == second:
        return None
    return BITS - (int(first) ^ int(second)).bit_length()


def curve_departure(steps, weights, curves, lines, vref, common, line_common=None):
    """The largest difference between the residues that two fits give for the same steps, in volts.

    steps is {half: [(code, held voltage, voltage, VREF then)]} with the halves' steps in the same
    order, and curves and lines are {half: (ctop, vc1, vc2)} or {half: (ctop, vc1, vc2, table)},
    about common and line_common (common where not given).
    """
    residues = []
    for fit, common in ((curves, common), (lines, common if line_common is None else line_common)):
        tops = {}
        for half in ("p", "n"):
            ctop, vc1, vc2, *rest = fit[half]
            table = checked_table(rest[0] if rest else ())
            reference = vref * bottom_sum(TRACKING_CODE, weights[half], half)
            tops[half] = [plate_voltage(top_charge(held - common, ctop, vc1, vc2, table) + now * bottom_sum(code, weights[half], half)
                                        - reference, ctop, vc1, vc2, common, table) for code, held, _, now in steps[half]]
        if len(tops["p"]) != len(tops["n"]) or not tops["p"]:
            raise MeasurementError(f"{len(tops['p'])} P and {len(tops['n'])} N steps")
        residues.append(numpy.subtract(tops["p"], tops["n"]))
    return float(numpy.max(numpy.abs(residues[0] - residues[1])))


def parting_residues(codes, modelled, plates, lsb):
    """[(code, model code, decision, residue in LSB)] of every conversion whose two codes differ.

    plates holds each conversion's (topp, topn, ...) at its ten decisions, and the residue is the
    one at the first decision where the two searches part, numbered from 1.
    """
    codes, modelled, plates = list(codes), list(modelled), list(plates)
    if not len(codes) == len(modelled) == len(plates):
        raise MeasurementError(f"{len(codes)} codes, {len(modelled)} model codes and {len(plates)} conversions")
    found = []
    for code, other, conversion in zip(codes, modelled, plates):
        step = parting_step(code, other)
        if step is None:
            continue
        if len(conversion) != BITS:
            raise MeasurementError(f"{len(conversion)} decisions in the conversion to code {code}")
        topp, topn = (_finite(value, "a top plate") for value in conversion[step][:2])
        found.append((code, other, step + 1, (topp - topn) / lsb))
    return found
