"""Bit weights from test-pin thresholds and from finger capacitances, normalised by the span."""

import math
import re
from pathlib import Path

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
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?$", re.I)
_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, None: 1.0}
_FINGER = re.compile(r"^([pn])(\d\d)([ab])$")


def capacitor_value(word):
    """Farads from a SPICE value such as 5.6f, 5.6e-15 or 5.6fF."""
    match = _VALUE.match(word.strip())
    if not match:
        raise MeasurementError(f"unreadable capacitance {word!r}")
    value = float(match[1]) * _SCALE[match[2].lower() if match[2] else None]
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"capacitance {word!r} is out of range")
    return value


def subcircuit_lines(path, subcircuit):
    """The joined lines of one subcircuit of a SPICE file, comments dropped, lower case."""
    text = Path(path).read_text(errors="replace")
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    inside = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subcircuit.lower():
            inside = [line.lower()]
        elif inside is not None:
            inside.append(line.lower())
            if words[0] == ".ends":
                return inside
    raise MeasurementError(f"{path} has no complete subcircuit {subcircuit}")


def capacitors(path, subcircuit):
    """[(node, node, farads)] for every C element of one subcircuit."""
    found = []
    for line in subcircuit_lines(path, subcircuit):
        words = line.split()
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise MeasurementError(f"capacitor without a value in {subcircuit}: {line!r}")
        value = words[3][2:] if words[3].startswith("c=") else words[3]
        found.append((words[1], words[2], capacitor_value(value)))
    return found


def net_capacitance(path, subcircuit, net):
    """The sum of every capacitor on a net of one subcircuit, to whatever net."""
    net = net.lower()
    total = sum(value for first, second, value in capacitors(path, subcircuit) if net in (first, second) and first != second)
    if total == 0:
        raise MeasurementError(f"{subcircuit} has no capacitor on {net}")
    return total


def finger_capacitances(path, subcircuit, fingers=None):
    """{finger net: capacitance to its own top plate} (p fingers to topp, n fingers to topn) in one subcircuit.

    Every finger in fingers, by default every finger net on the port list, must have some.
    """
    lines = subcircuit_lines(path, subcircuit)
    expected = [finger.lower() for finger in fingers] if fingers is not None else [
        word for word in lines[0].split()[2:] if _FINGER.match(word)]
    if not expected:
        raise MeasurementError(f"{subcircuit} names no finger nets")
    found = {}
    for first, second, value in capacitors(path, subcircuit):
        for finger, other in ((first, second), (second, first)):
            match = _FINGER.match(finger)
            if match and other == f"top{match[1]}":
                found[finger] = found.get(finger, 0.0) + value
    missing = [finger for finger in expected if not found.get(finger)]
    if missing:
        raise MeasurementError(f"{subcircuit} has no capacitance from {', '.join(missing[:4])} to its top plate"
                               + (f" ({len(missing)} fingers)" if len(missing) > 4 else ""))
    return {finger: found[finger] for finger in expected}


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


def undriven_fingers(path, subcircuit, fingers):
    """Fingers that are no terminal of any transistor in the subcircuit, which LVS cannot see."""
    terminals = set()
    for line in subcircuit_lines(path, subcircuit)[1:]:
        words = line.split()
        if words and words[0][0] in "xXmM":
            terminals.update(word.lower() for word in words[1:5])
    return [finger for finger in fingers if finger.lower() not in terminals]


def half_weights(path, subcircuit, row_units):
    """{half: {bit: sum of Ca - Cb}} from the finger capacitances of both halves, in farads.

    row_units is {half: [(kind, bit) for each row]}. A finger that reaches no transistor is refused.
    """
    found = {}
    for half in ("p", "n"):
        units = row_units[half]
        fingers = [f"{half}{row:02d}{side}" for row in range(len(units)) for side in "ab"]
        capacitances = finger_capacitances(path, subcircuit, fingers)
        undriven = undriven_fingers(path, subcircuit, fingers)
        if undriven:
            raise MeasurementError(f"{subcircuit} has fingers that reach no transistor: {', '.join(undriven[:4])}")
        found[half] = unit_weights(capacitances, [(row, bit) for row, (kind, bit) in enumerate(units)], half)
    return found


def expected_weights(path, subcircuit, row_units):
    """{bit: weight in LSB} of the tested bits; a bit's differential weight is the sum of its two halves'."""
    halves = half_weights(path, subcircuit, row_units)
    return weights_from_capacitance({bit: halves["p"][bit] + halves["n"][bit] for bit in range(BITS)})


def estimate_attenuation(path, assignment, transistor_load=22e-15):
    """Sum of the P half's weights over its top-plate capacitance, with the switch and comparator's budget added."""
    fingers = [f"p{row:02d}{side}" for row in range(len(assignment)) for side in "ab"]
    weights = unit_weights(finger_capacitances(path, "boule_cdac_estimate", fingers), assignment, "p")
    return sum(weights.values()) / (net_capacitance(path, "boule_cdac_estimate", "topp") + transistor_load)
