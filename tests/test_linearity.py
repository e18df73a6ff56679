import pytest

from boule.linearity import MeasurementError, endpoint_error, endpoint_errors, ideal_input, offset_lsb

LSB = 1.85e-3


def ideal_codes(codes):
    return [ideal_input(code, LSB) for code in codes]


def test_ideal_converter_has_no_error():
    codes = [10, 134, 262, 520, 762, 1013]
    assert endpoint_error(ideal_codes(codes), codes) == pytest.approx(0, abs=1e-9)


def test_gain_and_offset_are_removed():
    codes = [10, 262, 520, 1013]
    scaled = [round(0.9 * code + 7) for code in codes]
    assert endpoint_error(ideal_codes(codes), scaled) < 0.6


def test_known_bow_gives_its_height():
    codes = [0, 256, 512, 768, 1023]
    bowed = list(codes)
    bowed[2] += 3
    bowed[1] -= 1
    assert endpoint_error(ideal_codes(codes), bowed) == pytest.approx(3, abs=0.01)
    errors = endpoint_errors(ideal_codes(codes), bowed)
    assert errors[1] == pytest.approx(-1, abs=0.01)


def test_worst_is_found_in_either_order():
    codes = [0, 300, 600, 1023]
    first = [0, 302, 599, 1023]
    second = [0, 299, 602, 1023]
    assert endpoint_error(ideal_codes(codes), first) == pytest.approx(2, abs=0.01)
    assert endpoint_error(ideal_codes(codes), second) == pytest.approx(2, abs=0.01)
    assert endpoint_error(list(reversed(ideal_codes(codes))), list(reversed(first))) == pytest.approx(2, abs=0.01)


def test_offset_sign_and_size():
    codes = [10, 262, 520, 1013]
    assert offset_lsb(ideal_codes(codes), codes, LSB) == pytest.approx(0, abs=1e-9)
    assert offset_lsb(ideal_codes(codes), [code + 3 for code in codes], LSB) == pytest.approx(3, abs=1e-9)
    assert offset_lsb(ideal_codes(codes), [code - 2 for code in codes], LSB) == pytest.approx(-2, abs=1e-9)


@pytest.mark.parametrize("inputs, codes", [
    ([0.0, 0.1], [0, 1]),
    ([0.0, 0.1, 0.2], [0, 1]),
    ([0.0, float("nan"), 0.2], [0, 1, 2]),
    ([0.0, 0.1, 0.2], [0, "x", 2]),
    ([0.1, 0.1, 0.1], [0, 1, 2]),
])
def test_garbled_inputs_fail(inputs, codes):
    with pytest.raises(MeasurementError):
        endpoint_error(inputs, codes)


def test_offset_needs_a_positive_lsb():
    with pytest.raises(MeasurementError):
        offset_lsb([0.0, 0.1, 0.2], [0, 1, 2], 0)
