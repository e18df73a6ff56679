"""Bit weights from test-pin thresholds and from finger capacitances, normalised by the span."""

import math
import re

from .linearity import MeasurementError

BITS = 10
SPAN_CODES = (32, 992)
REFERENCE_CODE = 512
TEST_BITS = (0, 1, 2, 3, 4, 5)  # five binary bits and one MSB unit (bit 5 is a single unary unit)


def _finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasurementError(f"{what} is not a finite number: {value!r}")
    return float(value)


def search_codes():
    """The forced codes whose thresholds the weights bench finds."""
    return [REFERENCE_CODE, *(REFERENCE_CODE + (1 << bit) for bit in TEST_BITS), *SPAN_CODES]


def span_lsb(thresholds):
    """One LSB, as the threshold span between the two span codes over their code distance."""
    low, high = (_finite(thresholds.get(code), f"threshold at code {code}") for code in SPAN_CODES)
    if high == low:
        raise MeasurementError("the span thresholds are equal")
    return (high - low) / (SPAN_CODES[1] - SPAN_CODES[0])


def weights_from_thresholds(thresholds):
    """{bit: weight in LSB} from {forced code: input threshold}; the sign of the span carries through."""
    lsb = span_lsb(thresholds)
    reference = _finite(thresholds.get(REFERENCE_CODE), f"threshold at code {REFERENCE_CODE}")
    return {bit: (_finite(thresholds.get(REFERENCE_CODE + (1 << bit)), f"threshold at code {REFERENCE_CODE + (1 << bit)}") - reference) / lsb
            for bit in TEST_BITS}


def dac_level(code, bit_weights):
    """The DAC's output for a code, in the units of the weights."""
    if not 0 <= code < 1 << BITS:
        raise MeasurementError(f"code {code} is out of range")
    return sum(bit_weights[bit] for bit in range(BITS) if code >> bit & 1)


def weights_from_capacitance(bit_weights):
    """{bit: weight in LSB} from {bit: summed Ca - Cb of its units}, divided by the span as the thresholds are."""
    missing = [bit for bit in range(BITS) if bit not in bit_weights]
    if missing:
        raise MeasurementError(f"no capacitance for bits {missing}")
    for bit in range(BITS):
        _finite(bit_weights[bit], f"weight of bit {bit}")
    span = dac_level(SPAN_CODES[1], bit_weights) - dac_level(SPAN_CODES[0], bit_weights)
    if span == 0:
        raise MeasurementError("the span codes give equal DAC levels")
    lsb = span / (SPAN_CODES[1] - SPAN_CODES[0])
    # Bit 5 holds one unary unit, so its weight is the MSB unit's.
    return {bit: bit_weights[bit] / lsb for bit in TEST_BITS}


def weight_error(measured, expected):
    """The largest weight difference magnitude over the tested bits, in LSB."""
    missing = [bit for bit in TEST_BITS if bit not in measured or bit not in expected]
    if missing:
        raise MeasurementError(f"no weight for bits {missing}")
    return max(abs(_finite(measured[bit], f"measured bit {bit}") - _finite(expected[bit], f"expected bit {bit}")) for bit in TEST_BITS)


# CAPACITANCES FROM A NETLIST
_VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)(f|p|a|n)?f?$", re.I)
_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, None: 1.0}


def capacitor_value(word):
    match = _VALUE.match(word.strip())
    if not match:
        raise MeasurementError(f"unreadable capacitance {word!r}")
    return float(match[1]) * _SCALE[match[2].lower() if match[2] else None]


def finger_capacitances(text, subcircuit, top):
    """{finger net: capacitance to the top net} from the C elements of one subcircuit."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}\s.*?^\.ends", text)
    if not body:
        raise MeasurementError(f"no subcircuit {subcircuit}")
    found = {}
    for line in body[0].split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            first, second = words[1].lower(), words[2].lower()
            if top in (first, second):
                other = second if first == top else first
                found[other] = found.get(other, 0.0) + capacitor_value(words[3])
    if not found:
        raise MeasurementError(f"{subcircuit} has no capacitor on {top}")
    return found


def unit_weights(capacitances, assignment, half):
    """{bit: sum of Ca - Cb over its units} for one half, from {finger: C} and [(row, bit)]."""
    sums = {bit: 0.0 for bit in range(BITS)}
    for row, bit in assignment:
        if bit is None:
            continue
        names = [f"{half}{row:02d}a", f"{half}{row:02d}b"]
        missing = [name for name in names if name not in capacitances]
        if missing:
            raise MeasurementError(f"no capacitance for finger {missing[0]}")
        sums[bit] += capacitances[names[0]] - capacitances[names[1]]
    return sums


def estimate_attenuation(text, assignment, transistor_load=22e-15):
    """Sum of the P half's weights over its top-plate capacitance, with the switch and comparator's budget added."""
    capacitances = finger_capacitances(text, "boule_cdac_estimate", "topp")
    weights = unit_weights(capacitances, assignment, "p")
    return sum(weights.values()) / (sum(capacitances.values()) + transistor_load)
