"""The sampling network's record deck, and the code-step run on a held mid-scale sample that gives each top plate's charge curve."""

import dataclasses

import numpy

from . import converter, model, sampling
from .converter import crossings, require, value_at
from .linearity import MeasurementError

COMMON = 0.75
TRACK = converter.TRACK
EDGE = converter.EDGE
# A held sample must hold to about 0.1 LSB (0.2 mV), which the default reltol does not promise.
OPTIONS = ".options reltol=1e-4 abstol=1e-11 klu"


# RECORD DECK
def held_levels(points):
    """PWL text of a level that changes at each (time, level) after the first, with 100 ps edges."""
    line = [points[0]]
    for time, level in points[1:]:
        line += [(time, line[-1][1]), (time + EDGE, level)]
    return converter.pwl(line)


def top_plate_load(vddd, steps=((0.0, 512),)):
    """Both halves of the drawn CDAC, as sign-off simulates it, driven by buf_4 port cells on vddd.

    The port cells are the kit's buf_4 with their parallel fingers merged, exact here since the
    records carry no mismatch.

    steps is [(time, code)], starting at time zero.
    """
    lines = []
    for bit in range(converter.BITS):
        for name, complement in ((f"dac{bit}", False), (f"dacn{bit}", True)):
            levels = [(time, vddd if (code >> bit & 1) != complement else 0) for time, code in steps]
            lines.append(f"v{name} {name}_in 0 {held_levels(levels)}")
            lines.append(f"x{name} {name}_in vssd vssd vddd vddd {name} boule_buf_4_merged")
    bits = " ".join(f"dac{bit}" for bit in range(converter.BITS))
    complements = " ".join(f"dacn{bit}" for bit in range(converter.BITS))
    lines.append(f"xcdac topp topn {bits} {complements} vref vssa boule_cdac")
    return lines


def sample_pulses(vddd, period, count=None):
    """The sample pin's source: a pulse each period, or only count of them, after which it holds."""
    if count is None:
        return f"pulse({vddd} 0 {TRACK:.12g} {EDGE} {EDGE} {period - TRACK - EDGE:.12g} {period:.12g})"
    points = [(0, vddd)]
    for index in range(count):
        fall = TRACK + index * period
        points += [(fall, vddd), (fall + EDGE, 0)]
        if index + 1 < count:
            points += [((index + 1) * period, 0), ((index + 1) * period + EDGE, vddd)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def deck(conditions, title, positive, negative, stop, saves, sample, steps=((0.0, 512),)):
    """The sampling network with the bench sources, the VREF network, the drawn CDAC and the comparator in reset."""
    vdda, vddd = conditions.vdda, conditions.vddd
    lines = [
        f"* {title}",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        '.include "kit_cells.spice"',
        f'.include "{converter.PORT_CELLS}"',
        OPTIONS,
        "",
        "* SUPPLIES",
        f"vdda vdda 0 {vdda}",
        f"vddd vddd 0 {vddd}",
        "vssa vssa 0 0",
        "vssd vssd 0 0",
        "",
        "* VREF THROUGH THE BOND WIRE",
        f"vref vref_source 0 {conditions.vref}",
        "rbond vref_source vref_wire 5",
        "lbond vref_wire vref 2n",
        "cpad vref 0 1p",
        "xdecap vref vrep vssa boule_vref_decap",
        "",
        "* INPUTS",
        f"vinp_source vinp_source 0 {positive}",
        "rinp vinp_source vinp 500",
        "cinp vinp 0 0.5p",
        f"vinn_source vinn_source 0 {negative}",
        "rinn vinn_source vinn 500",
        "cinn vinn 0 0.5p",
        "",
        "* SAMPLE",
        f"vsample sample_source 0 {sample}",
        "rsample sample_source sample 50",
        "",
        "* SAMPLE SWITCHES",
        "xswitchp vinp topp sample vdda vssa boule_sample_switch",
        "xswitchn vinn topn sample vdda vssa boule_sample_switch",
        "",
        "* TOP-PLATE LOAD",
        *top_plate_load(vddd, steps),
        "",
        "* COMPARATOR IN RESET",
        "rclock clkreq vssd 50",
        "xcomparator topp topn clkreq ready decision vdda vssa vddd vssd vrep boule_comparator",
        "",
        f".tran 0.1n {stop:.6g} 0 2n",
        ".control",
        "set num_threads=1",  # one thread a run, as in boule/converter.py
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        "run",
        "wrdata waves.txt " + " ".join(saves),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(conditions, name, text):
    """One ngspice run in a folder of its own, returning its waveforms and analysis time."""
    own = dataclasses.replace(conditions, folder=conditions.folder / name)
    own.folder.mkdir(exist_ok=True)
    deck_path = own.folder / f"{name}.sp"
    deck_path.write_text(text)
    converter.kit_cells(own.folder, [deck_path], conditions.netlist)
    waves = converter.run(own, text, name)
    return waves, converter.analysis_seconds(own, name)


# CODE-STEP RUN
# A sample at 0.78 V differential, then one at zero, each after a 200 ns tracking period, and
# the code stepped from 0 to 1023 on the held zero, which takes each top plate across the
# 0.27 to 1.23 V of a conversion. The first sample gives the sampling network's gain: 0.78 V
# is sqrt(3/4) of a -0.5 dBFS peak, where the secant of an odd cubic bend is the gain that
# the sine's fundamental sees.
GAIN_INPUT = 0.78  # V differential
STEP_CODES = (0, 64, 128, 192, 256, 320, 384, 448, 576, 640, 704, 768, 832, 896, 960, 1023)  # 512 is the held point
HOLD = 30e-9  # between the gain samples
HELD_READ = 25e-9  # after each sampling edge, once the wells have returned to the rails
INPUT_LEAD = 3e-9  # the input moves on this long before tracking starts again
STEP_START = 30e-9
STEP_SPACING = 35e-9
STEP_READ = 30e-9  # after each step
RESIDUAL_LIMIT = 0.05  # LSB, on every step, or the half takes a table
TABLE_LEAST = 15  # knots a side
DRIFT_LIMIT = 0.1  # LSB, of a top plate back at the tracking code after the steps


@dataclasses.dataclass
class CodeSteps:
    """The held mid-scale sample and each top plate at each code, as read from the code-step run."""

    codes: tuple
    held: dict  # {half: V} before the first step
    tops: dict  # {half: [V at each code]}
    vrefs: list  # VREF at each read
    quiet: float  # VREF before the first step
    returned: dict  # {half: V} back at the tracking code
    gain: float = 1.0  # held over input differential, between the gain samples
    seconds: float = 0.0  # ngspice analysis
    cpu_seconds: float = 0.0

    def __post_init__(self):
        for half in ("p", "n"):
            require(len(self.tops[half]) == len(self.codes), f"{len(self.tops[half])} {half} steps for {len(self.codes)} codes")
        require(len(self.vrefs) == len(self.codes), f"{len(self.vrefs)} VREF reads for {len(self.codes)} codes")
        require(0.5 < self.gain < 1.5, f"the sampling network's gain of {self.gain:.4g} is not near one")

    @property
    def common(self):
        """The held common mode of the two top plates."""
        return (self.held["p"] + self.held["n"]) / 2

    def steps(self, half):
        """[(code, held voltage, voltage, VREF then)], as model.fit_top_curve takes them."""
        return [(code, self.held[half], top, vref) for code, top, vref in zip(self.codes, self.tops[half], self.vrefs)]

    def full_scale(self):
        """Differential top-plate step from code 1023 to code 0."""
        return sampling.full_scale_from_steps({half: [(code, top - self.held[half], vref) for code, top, vref
                                                      in zip(self.codes, self.tops[half], self.vrefs)] for half in ("p", "n")})

    def lsb(self):
        return self.full_scale() / 2 ** converter.BITS

    def drift_lsb(self):
        """The larger move of a top plate between its held voltage and its return to the tracking code, in LSB."""
        return max(abs(self.returned[half] - self.held[half]) for half in ("p", "n")) / self.lsb()


@dataclasses.dataclass
class StepPlan:
    """Times of the code-step run."""

    codes: tuple = STEP_CODES
    inputs: tuple = (GAIN_INPUT, 0.0)  # differential, one a sample, the last at mid-scale

    @property
    def period(self):
        return TRACK + HOLD

    @property
    def edges(self):
        return [TRACK + index * self.period + EDGE / 2 for index in range(len(self.inputs))]

    @property
    def steps(self):
        """[(time, code)] of the steps and the return to the tracking code."""
        start = self.edges[-1] + STEP_START
        return [(start + index * STEP_SPACING, code) for index, code in enumerate([*self.codes, model.TRACKING_CODE])]

    @property
    def reads(self):
        return [time + STEP_READ for time, _ in self.steps]

    @property
    def stop(self):
        return self.reads[-1] + 5e-9

    def source(self, sign):
        """PWL text of one input pin, which holds each sample's input from just before its tracking period."""
        points = [(0.0, COMMON + sign * self.inputs[0] / 2)]
        for edge, level in zip(self.edges, self.inputs[1:]):
            change = edge + HOLD - EDGE / 2 - INPUT_LEAD
            points += [(change, points[-1][1]), (change + EDGE, COMMON + sign * level / 2)]
        return converter.pwl(points + [(self.stop, points[-1][1])])


def step_run(conditions, name="steps", plan=StepPlan()):
    """The code-step run at the corner, in a folder of its own under the bench's."""
    text = deck(conditions, "code steps on a held mid-scale sample, after a sample for the gain", plan.source(1),
                plan.source(-1), plan.stop, ["v(sample)", "v(topp)", "v(topn)", "v(vref)"],
                sample_pulses(conditions.vddd, plan.period, len(plan.inputs)),
                steps=[(0.0, model.TRACKING_CODE), *plan.steps])
    waves, seconds = run(conditions, name, text)
    found = read_steps(waves, conditions.vddd, plan)
    found.seconds = seconds
    found.cpu_seconds = converter.cpu_seconds(conditions.folder / name, name)
    return found


def read_steps(waves, vddd, plan):
    """CodeSteps from the run's waveforms, after checking its sampling edges against the plan."""
    time = waves["time"]
    edges = crossings(time, waves["v(sample)"], vddd / 2, rising=False)
    require(len(edges) == len(plan.edges), f"{len(edges)} sampling edges in the code-step run, planned {len(plan.edges)}")
    require(max(abs(found - want) for found, want in zip(edges, plan.edges)) < 1e-9, "the sampling edges are off their plan")
    require(time[-1] >= plan.reads[-1], "the code-step run ends before its last read")

    def read(node, when):
        return value_at(time, waves[node], when)

    held = [read("v(topp)", edge + HELD_READ) - read("v(topn)", edge + HELD_READ) for edge in plan.edges]
    gain = (held[0] - held[-1]) / (plan.inputs[0] - plan.inputs[-1])
    last = plan.edges[-1] + HELD_READ
    tops = {half: [read(f"v(top{half})", when) for when in plan.reads[:-1]] for half in ("p", "n")}
    return CodeSteps(tuple(plan.codes), {half: read(f"v(top{half})", last) for half in ("p", "n")}, tops,
                     [read("v(vref)", when) for when in plan.reads[:-1]], read("v(vref)", last),
                     {half: read(f"v(top{half})", plan.reads[-1]) for half in ("p", "n")}, gain)


# TOP-PLATE CURVES
@dataclasses.dataclass
class Curve:
    """One half's three-term fit to the steps, its residual at each step, and the table that replaces it where that misses."""

    half: str
    ctop: float  # of the three-term fit
    vc1: float
    vc2: float
    residuals: list  # LSB at each step, fit less seen
    table: tuple  # knots at the held voltage and each step
    table_ctop: float  # dQ/dv of the table at the common mode

    @property
    def largest(self):
        return max(abs(value) for value in self.residuals)

    @property
    def tabled(self):
        return self.largest > RESIDUAL_LIMIT

    def terms(self):
        """(ctop, vc1, vc2, table) as the model takes them: the three-term fit, or the table where the fit misses."""
        if self.tabled:
            return self.table_ctop, 0.0, 0.0, self.table
        return self.ctop, self.vc1, self.vc2, ()


def check_curves(steps, curves):
    """Stop unless the top plates came back to their held voltages and the model's form of each curve meets every step."""
    require(steps.drift_lsb() < DRIFT_LIMIT, f"the top plates came back to the tracking code {steps.drift_lsb():.3f} LSB "
            f"from where they were held")
    half, residual = largest_residual(curves)
    require(residual <= RESIDUAL_LIMIT, f"the {half} half's curve misses a step by {residual:.3f} LSB")


def fit_curves(steps, weights):
    """{half: Curve} from CodeSteps and each half's weights, with residuals in LSB of the steps' own full scale."""
    lsb = steps.lsb()
    curves = {}
    for half in ("p", "n"):
        found = steps.steps(half)
        ctop, vc1, vc2 = model.fit_top_curve(found, weights[half], half, steps.quiet, steps.common)
        residuals = model.step_residuals(found, weights[half], half, steps.quiet, steps.common, (ctop, vc1, vc2, ()))
        table = model.charge_table(found, weights[half], half, steps.quiet, steps.common)
        if len(table) < TABLE_LEAST:
            raise MeasurementError(f"the {half} half's charge table has {len(table)} knots, fewer than {TABLE_LEAST}")
        curves[half] = Curve(half, ctop, vc1, vc2, [value / lsb for value in residuals], table,
                             model.table_capacitance(0.0, table))
    return curves


def table_check(curve, lsb):
    """The largest miss, in LSB, of an inner knot of the half's table left out and found from the others.

    The knots then lie twice as far apart as in the table, so this overstates how far its cubic strays between them.
    """
    table = curve.table
    return max(abs(model.table_delta(table[index][1], table[:index] + table[index + 1:]) - table[index][0])
               for index in range(1, len(table) - 1)) / lsb


def largest_residual(curves):
    """(half, LSB) of the largest step residual of the form that each half's model takes; a table's knots are its steps."""
    found = [(0.0 if curve.tabled else curve.largest, half) for half, curve in curves.items()]
    value, half = max(found, key=lambda item: item[0])
    return half, value


def model_terms(curves):
    """The curve keywords of model.Parameters."""
    terms = {}
    for half, curve in curves.items():
        ctop, vc1, vc2, table = curve.terms()
        terms.update({f"ctop_{half}": ctop, f"vc1_{half}": vc1, f"vc2_{half}": vc2, f"table_{half}": table})
    return terms


def curve_figures(steps, curves):
    """Figures of the code-step run and its curves for the bench's report."""
    figures = {}
    for half, curve in curves.items():
        figures.update({f"curve_vc1_{half}": curve.vc1, f"curve_vc2_{half}": curve.vc2})
    figures.update({
        "curve_fit_residual_lsb": max(curve.largest for curve in curves.values()),
        "curve_residual_lsb": largest_residual(curves)[1],
        "curve_tables": sum(curve.tabled for curve in curves.values()),
        "curve_table_check_lsb": max(table_check(curve, steps.lsb()) for curve in curves.values()),
        "step_full_scale_v": steps.full_scale(),
        "step_common_v": steps.common,
        "step_gain": steps.gain,
        "step_drift_lsb": steps.drift_lsb(),
        "step_cpu_s": steps.cpu_seconds,
    })
    return figures


def curve_lines(steps, curves):
    """Printed lines: each step with both top plates and their fit residuals, then each half's curve."""
    lines = [f"code steps on a held mid-scale sample: topp {steps.held['p']:.5f} V, topn {steps.held['n']:.5f} V, "
             f"VREF {steps.quiet:.5f} V, full scale {steps.full_scale():.4f} V; sampling network's gain {steps.gain:.5f}",
             "  code     topp V  residual LSB     topn V  residual LSB    VREF V"]
    for index, code in enumerate(steps.codes):
        lines.append(f"  {code:4d}  {steps.tops['p'][index]:9.5f}  {curves['p'].residuals[index]:+12.4f}  "
                     f"{steps.tops['n'][index]:9.5f}  {curves['n'].residuals[index]:+12.4f}  {steps.vrefs[index]:8.5f}")
    for half, curve in curves.items():
        form = (f"a table of {len(curve.table)} knots (C {curve.table_ctop * 1e15:.2f} fF at the common mode), "
                f"as three terms miss by more than {RESIDUAL_LIMIT} LSB") if curve.tabled else "three terms"
        lines.append(f"{half.upper()} half: ctop {curve.ctop * 1e15:.2f} fF, vc1 {curve.vc1:+.4f} /V, vc2 {curve.vc2:+.4f} /V2 "
                     f"about {steps.common:.4f} V, largest residual {curve.largest:.4f} LSB; the model takes {form}")
    lines.append(f"a table knot left out is found from the others within {max(table_check(curve, steps.lsb()) for curve in curves.values()):.4f} LSB")
    lines.append(f"back at the tracking code the top plates moved by {steps.drift_lsb():.4f} LSB")
    return lines
