import pytest

from boule.linearity import MeasurementError
from boule.weights import (capacitor_value, finger_capacitances, search_codes, unit_weights, weight_error,
                           weights_from_capacitance, weights_from_thresholds)

BINARY = {bit: float(1 << bit) for bit in range(5)} | {bit: 32.0 * (1 << (bit - 5)) for bit in range(5, 10)}


def thresholds_of(weights, lsb=1.8e-3, offset=0.4e-3):
    levels = {code: sum(weights[bit] for bit in range(10) if code >> bit & 1) for code in search_codes()}
    return {code: offset + level * lsb for code, level in levels.items()}


def test_ideal_thresholds_give_binary_weights():
    found = weights_from_thresholds(thresholds_of(BINARY))
    for bit in range(6):
        assert found[bit] == pytest.approx(1 << bit)


def test_span_normalisation_removes_gain_and_offset():
    found = weights_from_thresholds(thresholds_of(BINARY, lsb=0.9e-3, offset=-5e-3))
    assert found[5] == pytest.approx(32)


def test_a_doubled_bit_shows_up():
    doubled = {**BINARY, 2: 8.0}
    found = weights_from_thresholds(thresholds_of(doubled))
    assert found[2] == pytest.approx(8)
    assert weight_error(found, weights_from_thresholds(thresholds_of(BINARY))) > 3.9


def test_swapped_sign_is_caught():
    ideal = weights_from_thresholds(thresholds_of(BINARY))
    flipped = {code: -value for code, value in thresholds_of(BINARY).items()}
    assert weights_from_thresholds(flipped) == pytest.approx(ideal)
    negative = {**BINARY, 0: -1.0}
    assert weight_error(weights_from_thresholds(thresholds_of(negative)), ideal) == pytest.approx(2, abs=0.01)


def test_capacitance_weights_match_threshold_weights():
    femto = {bit: weight * 0.159e-15 for bit, weight in BINARY.items()}
    from_caps = weights_from_capacitance(femto)
    for bit in range(6):
        assert from_caps[bit] == pytest.approx(1 << bit)


def test_worst_error_in_either_order():
    ideal = {bit: float(1 << bit) for bit in range(6)}
    first = {**ideal, 1: 2.3, 4: 15.9}
    second = {**ideal, 1: 2.1, 4: 15.7}
    assert weight_error(first, ideal) == pytest.approx(0.3)
    assert weight_error(second, ideal) == pytest.approx(0.3)
    assert weight_error(ideal, first) == pytest.approx(0.3)


def test_netlist_fingers():
    text = """* estimate
.subckt boule_cdac_estimate topp topn vssa p01a p01b p02a p02b
c1 p01a topp 3.2f
c2 topp p01b 0.2f
c3 p02a topp 3.0f
c4 p02b topp 2.9f
c5 p01a vssa 1f
.ends
"""
    caps = finger_capacitances(text, "boule_cdac_estimate", "topp")
    assert caps["p01a"] == pytest.approx(3.2e-15)
    assert "vssa" not in caps
    sums = unit_weights(caps, [(1, 5), (2, 0)], "p")
    assert sums[5] == pytest.approx(3.0e-15)
    assert sums[0] == pytest.approx(0.1e-15)


@pytest.mark.parametrize("word", ["abc", "3.2q", "", "f"])
def test_garbled_capacitance_fails(word):
    with pytest.raises(MeasurementError):
        capacitor_value(word)


def test_missing_threshold_fails():
    thresholds = thresholds_of(BINARY)
    del thresholds[992]
    with pytest.raises(MeasurementError):
        weights_from_thresholds(thresholds)


def test_nan_threshold_fails():
    thresholds = thresholds_of(BINARY)
    thresholds[516] = float("nan")
    with pytest.raises(MeasurementError):
        weights_from_thresholds(thresholds)


def test_missing_finger_fails():
    with pytest.raises(MeasurementError):
        unit_weights({"p01a": 1e-15}, [(1, 5)], "p")
