import dataclasses
import math

import numpy
import pytest

from boule import model, top_plate
from boule.linearity import MeasurementError, code_density

UNIT = 0.15e-15
CTOP = 250e-15
VREF = 1.5


def binary(**changes):
    weights = [UNIT * 2 ** bit for bit in range(10)]
    values = dict(weight_p=list(weights), weight_n=list(weights), ctop_p=CTOP, ctop_n=CTOP, vref=VREF, temperature=27.0,
                  sampling_noise=False)
    values.update(changes)
    return model.Parameters(**values)


# PARAMETERS
def test_lsb_of_binary_weights():
    assert binary().lsb() == pytest.approx(2 * VREF * UNIT / CTOP)


def test_lsb_follows_each_half():
    assert binary(ctop_n=2 * CTOP).lsb() == pytest.approx(1.5 * VREF * UNIT / CTOP)


@pytest.mark.parametrize("changes", [dict(weight_p=[UNIT] * 9), dict(ctop_p=0.0), dict(vref=-1.5), dict(noise_rms=-1e-4),
                                     dict(offset=math.nan), dict(weight_n=[UNIT] * 9 + ["x"])])
def test_garbled_parameters_fail(changes):
    with pytest.raises(MeasurementError):
        binary(**changes)


# MODEL RUNS
def test_binary_model_gives_the_ideal_codes(tmp_path):
    parameters = binary()
    lsb = parameters.lsb()
    codes = [0, 1, 2, 300, 511, 512, 513, 700, 1022, 1023]
    inputs = [(code + 0.5 - 512) * lsb for code in codes] + [-2.0, 2.0]
    assert model.convert(tmp_path, parameters, inputs) == codes + [0, 1023]


def test_heavier_n_half_moves_the_codes_down(tmp_path):
    parameters = binary()
    heavier = dataclasses.replace(parameters, weight_n=[2 * value for value in parameters.weight_n])
    # Each code step is now 1.5 LSB of the binary model.
    inputs = [(code + 0.5 - 512) * parameters.lsb() for code in (100, 901)]
    assert model.convert(tmp_path, heavier, inputs) == [237, 771]


def test_offset_shifts_the_codes(tmp_path):
    parameters = binary()
    lsb = parameters.lsb()
    shifted = dataclasses.replace(parameters, offset=3 * lsb)
    assert model.convert(tmp_path, shifted, [(400 + 0.5 - 512) * lsb]) == [403]


def test_noise_is_seeded(tmp_path):
    parameters = binary(noise_rms=1e-3, sampling_noise=True, seed=5)
    inputs = list(numpy.linspace(-0.5, 0.5, 40))
    first = model.convert(tmp_path, parameters, inputs, "first")
    assert model.convert(tmp_path, parameters, inputs, "second") == first
    assert model.convert(tmp_path, dataclasses.replace(parameters, seed=6), inputs, "third") != first


def test_unreadable_input_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.convert(tmp_path, binary(), [0.1, math.inf])
    with pytest.raises(MeasurementError):
        model.convert(tmp_path, binary(), [])


def test_unknown_parameter_stops_the_model(tmp_path):
    model.compile_model(tmp_path)
    (tmp_path / "inputs.txt").write_text("0.1\n")
    (tmp_path / "parameters.txt").write_text("\n".join(binary().lines() + ["gain 2"]) + "\n")
    done = model.subprocess.run(["vvp", "-n", "model.vvp", "+parameters=parameters.txt", "+inputs=inputs.txt",
                                 "+codes=codes.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "unknown parameter gain" in done.stdout


def test_missing_parameter_stops_the_model(tmp_path):
    model.compile_model(tmp_path)
    (tmp_path / "inputs.txt").write_text("0.1\n")
    (tmp_path / "parameters.txt").write_text("\n".join(line for line in binary().lines() if not line.startswith("ctop_n")) + "\n")
    done = model.subprocess.run(["vvp", "-n", "model.vvp", "+parameters=parameters.txt", "+inputs=inputs.txt",
                                 "+codes=codes.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "leaves out parameters" in done.stdout


# TOP-PLATE FIT
def synthetic_steps(weights, half, capacitance, vref_now):
    reference = VREF * model.bottom_sum(512, weights, half)
    return [(code, (vref_now * model.bottom_sum(code, weights, half) - reference) / capacitance, vref_now) for code in (0, 1023)]


@pytest.mark.parametrize("half", ["p", "n"])
def test_fit_recovers_the_top_plate(half):
    weights = binary().weight_p
    assert model.fit_top_capacitance(synthetic_steps(weights, half, 240e-15, 1.497), weights, half, VREF) == pytest.approx(240e-15)


def test_fit_refuses_steps_of_the_wrong_sign():
    weights = binary().weight_p
    steps = [(code, -step, now) for code, step, now in synthetic_steps(weights, "p", 240e-15, VREF)]
    with pytest.raises(MeasurementError):
        model.fit_top_capacitance(steps, weights, "p", VREF)


def test_fit_refuses_no_steps():
    with pytest.raises(MeasurementError):
        model.fit_top_capacitance([], binary().weight_p, "p", VREF)
    with pytest.raises(MeasurementError):
        model.fit_top_capacitance([(512, 0.0, VREF)], binary().weight_p, "p", VREF)


def test_bottom_plates_of_each_half():
    weights = [1.0 * 2 ** bit for bit in range(10)]
    assert model.bottom_sum(512, weights, "p") == 511
    assert model.bottom_sum(512, weights, "n") == 512
    with pytest.raises(MeasurementError):
        model.bottom_sum(1024, weights, "p")


def test_trial_codes_of_a_search():
    assert model.trial_codes(0) == [512 >> step for step in range(10)]
    assert model.trial_codes(1023)[:3] == [512, 768, 896]
    assert model.trial_codes(645)[-1] == 645 | 1
    with pytest.raises(MeasurementError):
        model.trial_codes(-1)


# CODE DENSITY
def ramp_codes(widths, per_lsb=32):
    """Codes of a ramp through a transfer whose code widths are given in LSB, with overdriven ends."""
    edges = numpy.concatenate([[0.0], numpy.cumsum(widths)])
    ramp = numpy.arange(-5, edges[-1] + 5, 1 / per_lsb)
    return numpy.clip(numpy.searchsorted(edges, ramp, side="right"), 0, 1023).tolist()


def test_ideal_ramp_has_no_dnl():
    dnl, inl, missing = code_density(ramp_codes([1.0] * 1022))
    assert numpy.max(numpy.abs(dnl)) < 0.05 and numpy.max(numpy.abs(inl)) < 0.05 and missing == 0


def test_wide_and_missing_codes_are_found():
    widths = [1.0] * 1022
    widths[99], widths[100] = 1.75, 0.0
    widths[600] = 1.25
    dnl, inl, missing = code_density(ramp_codes(widths))
    assert missing == 1
    assert dnl[99] == pytest.approx(0.75, abs=0.05) and dnl[100] == pytest.approx(-1.0, abs=0.01)
    assert dnl[600] == pytest.approx(0.25, abs=0.05)
    assert numpy.argmax(dnl) == 99


def test_density_needs_both_ends_and_enough_hits():
    with pytest.raises(MeasurementError):
        code_density([code for code in ramp_codes([1.0] * 1022) if code != 1023])
    with pytest.raises(MeasurementError):
        code_density(ramp_codes([1.0] * 1022, per_lsb=8))
    with pytest.raises(MeasurementError):
        code_density([0.5, 1023.0])
    with pytest.raises(MeasurementError):
        code_density([0, 1024])


# TOP-PLATE CURVE
CURVE = (262e-15, 0.036, 0.02)
COMMON = 0.76


def curve_steps(weights, half, curve, held_inputs, vref_now=VREF):
    """Steps of whole searches on a top plate with a known curve: (code, held voltage, voltage, VREF then)."""
    reference = VREF * model.bottom_sum(512, weights, half)
    steps = []
    for held in held_inputs:
        start = model.top_charge(held - COMMON, *curve)
        for code in range(0, 1024, 37):
            moved = vref_now * model.bottom_sum(code, weights, half) - reference
            steps.append((code, held, model.plate_voltage(start + moved, *curve, COMMON), vref_now))
    return steps


def test_straight_curve_is_the_straight_capacitor():
    assert model.plate_voltage(2e-15, 250e-15, 0.0, 0.0, 0.75) == pytest.approx(0.75 + 2e-15 / 250e-15, rel=1e-15)
    charge = model.top_charge(0.3, *CURVE)
    assert model.plate_voltage(charge, *CURVE, COMMON) == pytest.approx(COMMON + 0.3, abs=1e-12)


@pytest.mark.parametrize("half", ["p", "n"])
def test_curve_fit_recovers_a_known_curve(half):
    weights = [1.2e-15 * 2 ** bit for bit in range(10)]
    steps = curve_steps(weights, half, CURVE, [0.3, 0.76, 1.2], vref_now=1.4998)
    ctop, vc1, vc2 = model.fit_top_curve(steps, weights, half, VREF, COMMON)
    assert ctop == pytest.approx(CURVE[0], rel=1e-9)
    assert vc1 == pytest.approx(CURVE[1], abs=1e-9) and vc2 == pytest.approx(CURVE[2], abs=1e-9)


def test_curve_fit_of_a_straight_plate_is_straight():
    weights = [1.2e-15 * 2 ** bit for bit in range(10)]
    steps = curve_steps(weights, "p", (250e-15, 0.0, 0.0), [0.4, 1.1])
    ctop, vc1, vc2 = model.fit_top_curve(steps, weights, "p", VREF, COMMON)
    assert ctop == pytest.approx(250e-15, rel=1e-9) and abs(vc1) < 1e-9 and abs(vc2) < 1e-9


def test_curve_fit_refuses_bad_steps():
    weights = [1.2e-15 * 2 ** bit for bit in range(10)]
    steps = curve_steps(weights, "p", CURVE, [0.3, 1.2])
    with pytest.raises(MeasurementError):
        model.fit_top_curve(steps[:2], weights, "p", VREF, COMMON)
    with pytest.raises(MeasurementError):
        model.fit_top_curve([(code, held, math.nan, now) for code, held, _, now in steps], weights, "p", VREF, COMMON)
    with pytest.raises(MeasurementError):
        model.fit_top_curve([(code, held, 2 * held - now, now) for code, held, now, now_vref in steps], weights, "p", VREF, COMMON)


@pytest.mark.parametrize("changes", [dict(vc2_p=-2.0), dict(vc1_n=3.0), dict(common=math.inf), dict(vc2_n="x")])
def test_curves_that_lose_their_capacitance_fail(changes):
    with pytest.raises(MeasurementError):
        binary(**changes)


def python_search(parameters, vin):
    """The model's search in Python, on plate_voltage, for a held input without noise."""
    charges = {}
    for half, sign in (("p", 1), ("n", -1)):
        weights = getattr(parameters, f"weight_{half}")
        ctop, vc1, vc2, table = parameters.curve(half)
        charges[half] = (weights, (ctop, vc1, vc2), table, model.top_charge(sign * vin / 2, ctop, vc1, vc2, table)
                         - parameters.vref * model.bottom_sum(512, weights, half))
    code = 0
    for step in range(10):
        trial = code | 1 << (9 - step)
        tops = {half: model.plate_voltage(charge + parameters.vref * model.bottom_sum(trial, weights, half), *curve,
                                          parameters.common, table) for half, (weights, curve, table, charge) in charges.items()}
        if tops["p"] - tops["n"] > 0:
            code = trial
    return code


def test_model_follows_its_curve(tmp_path):
    bent = binary(vc1_p=0.04, vc2_p=0.3, vc1_n=0.03, vc2_n=0.25, common=0.76)
    lsb = bent.lsb()
    inputs = [(code + 0.5 - 512) * lsb for code in (3, 100, 300, 511, 700, 900, 1020)]
    codes = model.convert(tmp_path, bent, inputs)
    assert codes == [python_search(bent, vin) for vin in inputs]
    # The bend is large enough to move the codes away from the straight model's.
    assert codes != model.convert(tmp_path, binary(), inputs, "straight")


def test_straight_model_ignores_the_common_mode(tmp_path):
    lsb = binary().lsb()
    inputs = [(code + 0.5 - 512) * lsb for code in (3, 511, 512, 1020)]
    assert model.convert(tmp_path, binary(common=0.9), inputs) == [3, 511, 512, 1020]


def test_missing_curve_stops_the_model(tmp_path):
    model.compile_model(tmp_path)
    (tmp_path / "inputs.txt").write_text("0.1\n")
    (tmp_path / "parameters.txt").write_text("\n".join(line for line in binary().lines() if not line.startswith("vc2_n")) + "\n")
    done = model.subprocess.run(["vvp", "-n", "model.vvp", "+parameters=parameters.txt", "+inputs=inputs.txt",
                                 "+codes=codes.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "leaves out parameters" in done.stdout


def test_departure_of_a_curve_from_its_line():
    weights = [1.2e-15 * 2 ** bit for bit in range(10)]
    straight = {"p": (CURVE[0], 0.0, 0.0), "n": (CURVE[0], 0.0, 0.0)}
    steps = {half: curve_steps(weights, half, straight[half], [0.3, 0.76]) for half in "pn"}
    assert model.curve_departure(steps, {"p": weights, "n": weights}, straight, straight, VREF, COMMON) == 0.0
    bent = {"p": CURVE, "n": straight["n"]}
    # Only the P plate bends, so the residues part by its voltage difference at the worst step.
    worst = max(abs(model.plate_voltage(model.top_charge(held - COMMON, *CURVE) + (now - held) * CURVE[0], *CURVE, COMMON) - now)
                for _, held, now, _ in steps["p"])
    for first, second in ((bent, straight), (straight, bent)):
        found = model.curve_departure(steps, {"p": weights, "n": weights}, first, second, VREF, COMMON)
        assert found == pytest.approx(worst, rel=1e-9) and found > 1e-3
    with pytest.raises(MeasurementError):
        model.curve_departure({"p": steps["p"], "n": steps["n"][:-1]}, {"p": weights, "n": weights}, bent, straight, VREF, COMMON)


# CODES THAT DIFFER
def test_parting_step_of_two_searches():
    assert model.parting_step(14, 15) == model.parting_step(15, 14) == 9
    assert model.parting_step(511, 512) == model.parting_step(512, 511) == 0
    assert model.parting_step(828, 827) == 7
    assert model.parting_step(300, 300) is None
    for wrong in (-1, 1024, 3.0, True, None):
        with pytest.raises(MeasurementError):
            model.parting_step(wrong, 5)


def test_parting_residues_read_the_first_parting_decision():
    lsb = 2e-3
    plates = [[(0.75 + 0.001 * step, 0.75, 1.5) for step in range(10)] for _ in range(3)]
    found = model.parting_residues([14, 300, 828], [15, 300, 827], plates, lsb)
    assert found == [(14, 15, 10, pytest.approx(4.5)), (828, 827, 8, pytest.approx(3.5))]
    assert model.parting_residues([827, 15], [828, 14], plates[:2], lsb) == [(827, 828, 8, pytest.approx(3.5)),
                                                                          (15, 14, 10, pytest.approx(4.5))]
    with pytest.raises(MeasurementError):
        model.parting_residues([14, 300], [15], plates[:2], lsb)
    with pytest.raises(MeasurementError):
        model.parting_residues([14], [15], [plates[0][:9]], lsb)
    with pytest.raises(MeasurementError):
        model.parting_residues([14], [15], [[(math.nan, 0.75, 1.5)] * 10], lsb)


# CHARGE TABLES
def cubic_table(curve=CURVE, deltas=numpy.linspace(-0.5, 0.5, 17)):
    return tuple((float(delta), model.top_charge(delta, *curve)) for delta in deltas)


def test_table_passes_through_its_knots_and_inverts():
    table = cubic_table()
    for delta, charge in table:
        assert model.table_charge(delta, table) == pytest.approx(charge, rel=1e-12, abs=1e-30)
        assert model.table_delta(charge, table) == pytest.approx(delta, abs=1e-12)
    for delta in numpy.linspace(-0.7, 0.7, 57):
        charge = model.table_charge(delta, table)
        assert model.table_delta(charge, table) == pytest.approx(delta, abs=1e-12)
        # Between its knots the table follows the cubic it was taken from within 20 uV (0.01 LSB),
        # least closely in the end segments, whose outer slopes are their secants.
        if abs(delta) < 0.5:
            assert model.plate_voltage(charge, *CURVE, 0.0) == pytest.approx(delta, abs=2e-5)


def test_table_carries_on_along_its_end_secants():
    table = ((-0.2, -1e-14), (0.0, 0.0), (0.1, 2e-14))
    assert model.table_charge(-0.4, table) == pytest.approx(-2e-14)
    assert model.table_charge(0.3, table) == pytest.approx(6e-14)
    assert model.table_delta(6e-14, table) == pytest.approx(0.3)
    assert model.table_capacitance(0.5, table) == pytest.approx(2e-13)


def test_solve_follows_a_step_in_the_table():
    # Eight times the capacitance over one segment: Newton from the secant would overshoot.
    table = ((-0.3, -3e-14), (0.0, 0.0), (0.02, 0.2e-14), (0.04, 1.8e-14), (0.3, 4.4e-14))
    for charge in numpy.linspace(-2.9e-14, 4.3e-14, 41):
        delta = model.table_delta(charge, table)
        assert table[0][0] < delta < table[-1][0]
        assert model.table_charge(delta, table) == pytest.approx(charge, rel=1e-9, abs=1e-27)


@pytest.mark.parametrize("table, message", [
    (((0.0, 0.0),), "not 2 to 64"),
    (tuple((0.01 * index, 1e-15 * index) for index in range(65)), "not 2 to 64"),
    (((0.0, 0.0), (0.1, 1e-14), (0.2, 0.9e-14)), "not monotone"),
    (((0.0, 0.0), (0.1, 1e-14), (0.1, 2e-14)), "not monotone"),
    (((0.0, 0.0), (0.1, math.nan)), "not a finite number"),
    (((0.0, 0.0), (0.1,)), r"not \(delta, charge\)"),
    (0.5, "not a list"),
])
def test_garbled_tables_fail(table, message):
    with pytest.raises(MeasurementError, match=message):
        binary(table_p=table)


def test_table_beside_a_curve_fails():
    with pytest.raises(MeasurementError, match="both a charge table and vc1"):
        binary(table_n=cubic_table(), vc2_n=0.01)


def test_table_is_written_for_the_model():
    lines = binary(table_n=((0.0, 0.0), (0.1, 2.5e-14))).lines()
    assert "table_points_p 0" in lines and "table_points_n 2" in lines
    assert any(line.startswith("table_charge_n1 2.5") for line in lines)
    assert not any(line.startswith("table_delta_p") for line in lines)


def test_model_follows_its_table(tmp_path):
    tabled = binary(common=0.76, table_p=cubic_table((CTOP, 0.3, 0.5)), table_n=cubic_table((CTOP, -0.2, 0.4)))
    lsb = tabled.lsb()
    # Inputs beyond both ends of the tables as well, where they carry on along their end secants.
    inputs = [(code + 0.5 - 512) * lsb for code in (0, 3, 100, 300, 511, 512, 700, 900, 1020, 1023)] + [-1.6, 1.6]
    codes = model.convert(tmp_path, tabled, inputs)
    assert codes == [python_search(tabled, vin) for vin in inputs]
    assert codes != model.convert(tmp_path, binary(), inputs, "straight")


def run_parameters(tmp_path, lines):
    model.compile_model(tmp_path)
    (tmp_path / "inputs.txt").write_text("0.1\n")
    (tmp_path / "parameters.txt").write_text("\n".join(lines) + "\n")
    done = model.subprocess.run(["vvp", "-n", "model.vvp", "+parameters=parameters.txt", "+inputs=inputs.txt",
                                 "+codes=codes.txt"], cwd=tmp_path, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def table_lines(table=((0.0, 0.0), (0.1, 2.5e-14), (0.2, 5e-14))):
    return [line for line in binary(table_n=table).lines()]


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line.replace("table_charge_n1 2.5", "table_charge_n1 5.5") for line in lines], "not monotone"),
    (lambda lines: ["table_delta_n2 0.05" if line.startswith("table_delta_n2") else line for line in lines], "not monotone"),
    (lambda lines: [line for line in lines if not line.startswith("table_charge_n1")], "leaves out knot 1"),
    (lambda lines: lines + ["table_delta_n3 0.3", "table_charge_n3 7e-14"], "gives knot 3"),
    (lambda lines: lines + ["table_delta_n1 0.1"], "given twice"),
    (lambda lines: [line.replace("table_points_n 3", "table_points_n 2.5") for line in lines], "whole number"),
    (lambda lines: [line.replace("table_points_n 3", "table_points_n 1") for line in lines], "gives knot 1"),
    (lambda lines: [line for line in lines if not line.startswith("table_points_n")], "leaves out parameters"),
    (lambda lines: lines + ["table_delta_n1x 0.1"], "unknown parameter table_delta_n1x"),
    (lambda lines: [line.replace("vc1_n 0.0", "vc1_n 1.0") for line in lines], "both a charge table"),
])
def test_garbled_table_stops_the_model(tmp_path, change, message):
    code, log = run_parameters(tmp_path, change(table_lines()))
    assert code != 0 and message in log


def test_one_knot_table_stops_the_model(tmp_path):
    lines = [line for line in table_lines() if not line.startswith(("table_delta_n1", "table_charge_n1", "table_delta_n2",
                                                                     "table_charge_n2"))]
    code, log = run_parameters(tmp_path, [line.replace("table_points_n 3", "table_points_n 1") for line in lines])
    assert code != 0 and "has 1 knots, not 2 to 64" in log


# CURVES FROM THE CODE-STEP RUN
DESIGN_UNIT = 0.1627e-15  # LSB weight of the drawn array
DESIGN_CTOP = 262e-15
STEP_COMMON = 0.759


def design_weights():
    return {half: [DESIGN_UNIT * 2 ** bit for bit in range(10)] for half in "pn"}


def cubic(curve):
    """(charge, inverse) of a three-term curve about STEP_COMMON."""
    return (lambda delta: model.top_charge(delta, *curve), lambda charge: model.plate_voltage(charge, *curve, 0.0))


def stepped(size, place, width=0.02, ctop=DESIGN_CTOP):
    """(charge, inverse) of a plate whose capacitance rises by size farads over about width volts at place, from the common mode."""
    def softplus(value):
        return numpy.logaddexp(0.0, value)

    def charge(delta):
        return ctop * delta + size * width * (softplus((delta - place) / width) - softplus(-place / width))

    def inverse(target):
        delta = target / ctop
        for _ in range(40):
            step = (charge(delta) - target) / (ctop + size / (1 + numpy.exp(-(delta - place) / width)))
            delta -= step
            if abs(step) < 1e-15:
                break
        return delta
    return charge, inverse


def held_steps(plates, vref=1.4999, held=(STEP_COMMON, STEP_COMMON)):
    """CodeSteps of plates {half: (charge, inverse)} about STEP_COMMON from the held voltages, as the code-step run reads them."""
    weights = design_weights()
    tops = {}
    for half, start in zip("pn", held):
        charge, inverse = plates[half]
        kept = charge(start - STEP_COMMON) - vref * model.bottom_sum(512, weights[half], half)
        tops[half] = [STEP_COMMON + inverse(kept + vref * model.bottom_sum(code, weights[half], half))
                      for code in top_plate.STEP_CODES]
    return top_plate.CodeSteps(top_plate.STEP_CODES, dict(zip("pn", held)), tops, [vref] * len(top_plate.STEP_CODES), vref,
                               dict(zip("pn", held)))


def threshold_inputs(search, codes, lsb, place=0.5):
    """Inputs at place (0 to 1) between the thresholds of each code in a search of the input alone."""
    found = []
    for code in codes:
        edges = []
        for target in (code, code + 1):
            low, high = -0.6 * 1024 * lsb, 0.6 * 1024 * lsb
            for _ in range(44):
                middle = (low + high) / 2
                if search(middle) >= target:
                    high = middle
                else:
                    low = middle
            edges.append(high)
        found.append(edges[0] + place * (edges[1] - edges[0]))
    return found


def exact_search(plates, weights, vref):
    """The model's search in Python on plates {half: (charge, inverse)}, for a held input without noise."""
    def search(vin):
        kept = {half: plates[half][0](sign * vin / 2) - vref * model.bottom_sum(512, weights[half], half)
                for half, sign in (("p", 1), ("n", -1))}
        code = 0
        for step in range(10):
            trial = code | 1 << (9 - step)
            tops = {half: plates[half][1](kept[half] + vref * model.bottom_sum(trial, weights[half], half)) for half in "pn"}
            if tops["p"] - tops["n"] > 0:
                code = trial
        return code
    return search


def curve_model(curves, steps):
    weights = design_weights()
    return model.Parameters(weights["p"], weights["n"], vref=steps.quiet, temperature=27.0, sampling_noise=False,
                            common=steps.common, **top_plate.model_terms(curves))


def test_code_steps_recover_a_cubic_plate(tmp_path):
    plates = {"p": cubic((DESIGN_CTOP, 0.036, 0.064)), "n": cubic((DESIGN_CTOP * 1.001, 0.035, -0.018))}
    steps = held_steps(plates)
    assert steps.full_scale() == pytest.approx(1.5 * 1023 * DESIGN_UNIT * (1 / DESIGN_CTOP + 1 / (DESIGN_CTOP * 1.001)), rel=0.01)
    curves = top_plate.fit_curves(steps, design_weights())
    assert curves["p"].ctop == pytest.approx(DESIGN_CTOP, rel=1e-9)
    assert (curves["p"].vc1, curves["p"].vc2) == (pytest.approx(0.036, abs=1e-8), pytest.approx(0.064, abs=1e-8))
    assert (curves["n"].vc1, curves["n"].vc2) == (pytest.approx(0.035, abs=1e-8), pytest.approx(-0.018, abs=1e-8))
    assert not curves["p"].tabled and not curves["n"].tabled and top_plate.largest_residual(curves)[1] < 1e-6
    parameters = curve_model(curves, steps)
    assert parameters.table_p == () and parameters.vc2_p == pytest.approx(0.064, abs=1e-8)

    # The model with the fitted curve gives the exact plates' codes halfway between their thresholds,
    # and those lie up to a few codes from a straight plate's at the ends.
    search = exact_search(plates, design_weights(), steps.quiet)
    lsb = parameters.lsb()
    codes = [1, 40, 200, 480, 530, 800, 990, 1021]
    inputs = threshold_inputs(search, codes, lsb)
    assert model.convert(tmp_path, parameters, inputs) == codes
    straight = dataclasses.replace(parameters, vc1_p=0.0, vc2_p=0.0, vc1_n=0.0, vc2_n=0.0)
    assert model.convert(tmp_path, straight, inputs, "straight") != codes


@pytest.mark.parametrize("size, place", [(5e-15, 0.25), (-4e-15, -0.3)])
def test_code_steps_of_a_stepped_plate_take_a_table(tmp_path, size, place):
    plates = {half: stepped(size, place) for half in "pn"}
    steps = held_steps(plates)
    curves = top_plate.fit_curves(steps, design_weights())
    assert curves["p"].tabled and curves["n"].tabled
    assert curves["p"].largest > 0.1
    assert len(curves["p"].table) == len(top_plate.STEP_CODES) + 1
    assert top_plate.largest_residual(curves) == ("p", 0.0)
    for delta, charge in curves["p"].table:
        assert charge == pytest.approx(plates["p"][0](delta) - plates["p"][0](0.0), rel=1e-9, abs=1e-24)
    parameters = curve_model(curves, steps)
    assert len(parameters.table_p) == 17 and parameters.vc2_p == 0.0
    assert parameters.ctop_p == pytest.approx(DESIGN_CTOP + (size if place < 0 else 0), rel=0.02)

    search = exact_search(plates, design_weights(), steps.quiet)
    codes = list(range(8, 1024, 32))
    inputs = threshold_inputs(search, codes, parameters.lsb(), 0.1)
    found = model.convert(tmp_path, parameters, inputs)
    assert found == codes
    assert found == [python_search(parameters, vin) for vin in inputs]
    # Three terms miss some of them.
    fitted = dataclasses.replace(parameters, table_p=(), table_n=(), **{f"{name}_{half}": getattr(curves[half], name)
                                                                           for half in "pn" for name in ("ctop", "vc1", "vc2")})
    assert model.convert(tmp_path, fitted, inputs, "fitted") != codes


@pytest.mark.parametrize("bent", ["p", "n"])
def test_unequal_halves_pick_the_worse_one(bent):
    other = "n" if bent == "p" else "p"
    plates = {bent: stepped(5e-15, 0.25), other: cubic((DESIGN_CTOP, 0.036, 0.02))}
    steps = held_steps(plates, held=(STEP_COMMON + 0.001, STEP_COMMON - 0.001) if bent == "p" else
                            (STEP_COMMON - 0.001, STEP_COMMON + 0.001))
    curves = top_plate.fit_curves(steps, design_weights())
    assert curves[bent].tabled and not curves[other].tabled
    half, residual = top_plate.largest_residual(curves)
    assert half == other and residual == pytest.approx(curves[other].largest) and residual < 0.01
    figures = top_plate.curve_figures(steps, curves)
    assert figures["curve_fit_residual_lsb"] == pytest.approx(curves[bent].largest) and figures["curve_fit_residual_lsb"] > 0.1
    assert figures["curve_tables"] == 1
    assert figures["curve_table_check_lsb"] == pytest.approx(top_plate.table_check(curves[bent], steps.lsb()))
    parameters = curve_model(curves, steps)
    assert getattr(parameters, f"table_{bent}") and not getattr(parameters, f"table_{other}")
    assert getattr(parameters, f"vc1_{other}") == pytest.approx(0.036, abs=1e-6)


@pytest.mark.parametrize("moved", ["p", "n"])
def test_drift_of_either_half(moved):
    steps = held_steps({half: cubic((DESIGN_CTOP, 0.0, 0.0)) for half in "pn"})
    steps.returned[moved] += 0.05 * steps.lsb()
    assert steps.drift_lsb() == pytest.approx(0.05)
    curves = top_plate.fit_curves(steps, design_weights())
    top_plate.check_curves(steps, curves)
    steps.returned[moved] -= 0.17 * steps.lsb()
    with pytest.raises(MeasurementError, match="0.120 LSB from where they were held"):
        top_plate.check_curves(steps, curves)


def test_charge_that_falls_with_its_voltage_fails():
    steps = held_steps({half: cubic((DESIGN_CTOP, 0.0, 0.0)) for half in "pn"})
    steps.tops["n"][3], steps.tops["n"][4] = steps.tops["n"][4], steps.tops["n"][3]
    with pytest.raises(MeasurementError, match="not monotone"):
        top_plate.fit_curves(steps, design_weights())


# CODE-STEP RUN
def step_waves(plan, vddd=1.8, held=(0.759 + 0.39 * 0.987, 0.759), gain_move=0.0):
    """Waveforms of a code-step run: sample, the top plates and VREF at the plan's times."""
    time = numpy.arange(0.0, plan.stop + 1e-9, 0.1e-9)
    sample = numpy.full_like(time, vddd)
    for edge in plan.edges:
        sample[(time > edge) & (time < edge + top_plate.HOLD)] = 0.0
    sample[time > plan.edges[-1]] = 0.0
    topp = numpy.full_like(time, held[0])
    topn = numpy.full_like(time, 2 * 0.759 - held[0])
    for index, edge in enumerate(plan.edges[1:], start=1):
        topp[time > edge - 1e-9] = held[index]
        topn[time > edge - 1e-9] = 2 * 0.759 - held[index]
    for (when, code), level in zip(plan.steps, [0.48 - code * 0.96 / 1023 for code in plan.codes] + [gain_move]):
        topp[time > when] = 0.759 + level
        topn[time > when] = 0.759 - level
    return {"time": time, "v(sample)": sample, "v(topp)": topp, "v(topn)": topn, "v(vref)": numpy.full_like(time, 1.4999)}


def test_code_steps_are_read_at_their_plan():
    plan = top_plate.StepPlan()
    steps = top_plate.read_steps(step_waves(plan), 1.8, plan)
    assert steps.gain == pytest.approx(0.987)
    assert steps.held == {"p": pytest.approx(0.759), "n": pytest.approx(0.759)}
    assert steps.tops["p"][0] == pytest.approx(0.759 + 0.48) and steps.tops["n"][-1] == pytest.approx(0.759 + 0.48)
    assert steps.full_scale() == pytest.approx(4 * 0.48) and steps.drift_lsb() == 0.0
    assert top_plate.read_steps(step_waves(plan, gain_move=0.001), 1.8, plan).drift_lsb() == pytest.approx(0.001 / (4 * 0.48 / 1024))


def test_code_steps_off_their_plan_fail():
    plan = top_plate.StepPlan()
    waves = step_waves(plan)
    with pytest.raises(MeasurementError, match="sampling edges"):
        top_plate.read_steps(waves, 1.8, top_plate.StepPlan(inputs=(0.78, -0.78, 0.0)))
    late = dict(waves, time=waves["time"] + 2e-9)
    with pytest.raises(MeasurementError, match="off their plan"):
        top_plate.read_steps(late, 1.8, plan)
    short = {name: values[: len(values) // 2] for name, values in waves.items()}
    with pytest.raises(MeasurementError):
        top_plate.read_steps(short, 1.8, plan)
