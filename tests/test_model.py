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
