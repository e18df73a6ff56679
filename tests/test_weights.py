import sys
from pathlib import Path

import pytest

from boule.linearity import MeasurementError
from boule.weights import (capacitor_value, expected_weights, finger_capacitances, net_capacitance, search_codes, undriven_fingers, unit_weights,
                           weight_error, weights_from_capacitance, weights_from_thresholds)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))
import cdac_geometry  # noqa: E402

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


def test_flat_extraction_fingers():
    caps = finger_capacitances(CASES / "cdac_flat.spice", "boule_cdac")
    assert sorted(caps) == ["n00a", "n00b", "n01a", "n01b", "p00a", "p00b", "p01a", "p01b"]
    assert caps["p00a"] == pytest.approx(2.81e-15)  # parallel, both node orders
    assert caps["p00b"] == pytest.approx(0.4e-15)
    assert caps["p01a"] == pytest.approx(5.6e-15)  # its 0.02f to topn is left out
    assert caps["n00b"] == pytest.approx(0.41e-15)  # continued line
    assert caps["n01a"] == pytest.approx(5.6e-15)
    assert caps["n01b"] == pytest.approx(0.44e-15)  # its 0.03f to topp is left out


def test_flat_extraction_unit_weights():
    caps = finger_capacitances(CASES / "cdac_flat.spice", "boule_cdac")
    assert unit_weights(caps, [(0, 0), (1, 5)], "p")[0] == pytest.approx(2.41e-15)
    assert unit_weights(caps, [(0, 0), (1, 5)], "n")[5] == pytest.approx(5.16e-15)
    assert unit_weights(caps, [(0, 0), (1, 5)], "n")[0] == pytest.approx(2.49e-15)


def test_named_subcircuit_only():
    caps = finger_capacitances(CASES / "cdac_flat.spice", "boule_cdac_other")
    assert caps == {"p00a": pytest.approx(9e-15), "p00b": pytest.approx(9e-15)}


def test_top_plate_total():
    assert net_capacitance(CASES / "cdac_flat.spice", "boule_cdac", "topp") == pytest.approx(20.58e-15)


def test_garbled_finger_capacitance_fails():
    with pytest.raises(MeasurementError, match="0.44q"):
        finger_capacitances(CASES / "cdac_garbled.spice", "boule_cdac")


def test_finger_without_top_plate_capacitance_fails():
    with pytest.raises(MeasurementError, match="p01b"):
        finger_capacitances(CASES / "cdac_open_finger.spice", "boule_cdac")


def test_finger_asked_for_but_absent_fails():
    with pytest.raises(MeasurementError, match="p02a"):
        finger_capacitances(CASES / "cdac_flat.spice", "boule_cdac", ["p00a", "p02a"])


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        finger_capacitances(CASES / "cdac_flat.spice", "boule_cdac_estimate")


def test_missing_file_fails():
    with pytest.raises(OSError):
        finger_capacitances(CASES / "no_such_file.spice", "boule_cdac")


def test_estimate_netlist_known_weights():
    # The estimate is drawn to exact binary length differences, and its LSB row carries the
    # row-end fringe of about 3e-5 LSB.
    found = expected_weights(ROOT / "design" / "boule_cdac_estimate.spice", "boule_cdac_estimate", cdac_geometry.ROW_UNITS)
    for bit in range(6):
        assert found[bit] == pytest.approx(1 << bit, abs=1e-3)
    fingers = [f"{half}{row:02d}{side}" for half in "pn" for row in range(38) for side in "ab"]
    caps = finger_capacitances(ROOT / "design" / "boule_cdac_estimate.spice", "boule_cdac_estimate", fingers)
    assert len(caps) == 152
    assert caps["p01a"] == pytest.approx(5.64867e-15)
    assert caps["n00b"] == pytest.approx(0.20822e-15)


@pytest.mark.parametrize("word, farads", [("5.6f", 5.6e-15), ("5.6e-15", 5.6e-15), ("5.6fF", 5.6e-15), ("0.2p", 2e-13), ("4.4E-16", 4.4e-16)])
def test_capacitance_notations(word, farads):
    assert capacitor_value(word) == pytest.approx(farads)


@pytest.mark.parametrize("word", ["abc", "3.2q", "", "f", "-1f", "1.2.3f", "{cval}"])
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


def test_undriven_fingers():
    assert undriven_fingers(CASES / "cdac_flat.spice", "boule_cdac", ["p00a", "p00b", "P01A"]) == ["p00b", "P01A"]
    assert undriven_fingers(ROOT / "design" / "boule_cdac_estimate.spice", "boule_cdac_estimate", ["p00a", "n37b"]) == []


def test_undriven_finger_fails_the_expected_weights():
    with pytest.raises(MeasurementError, match="reach no transistor"):
        expected_weights(CASES / "cdac_flat.spice", "boule_cdac", {"p": [("binary", 0), ("unary", 5)], "n": [("binary", 0), ("unary", 5)]})
