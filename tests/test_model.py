import dataclasses
import math

import numpy
import pytest

from boule import model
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
        curve = (getattr(parameters, f"ctop_{half}"), getattr(parameters, f"vc1_{half}"), getattr(parameters, f"vc2_{half}"))
        charges[half] = (weights, curve, model.top_charge(sign * vin / 2, *curve)
                         - parameters.vref * model.bottom_sum(512, weights, half))
    code = 0
    for step in range(10):
        trial = code | 1 << (9 - step)
        tops = {half: model.plate_voltage(charge + parameters.vref * model.bottom_sum(trial, weights, half), *curve,
                                          parameters.common) for half, (weights, curve, charge) in charges.items()}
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
