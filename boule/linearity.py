"""Code error after an endpoint fit, and the converter offset."""

import math

import numpy


class MeasurementError(ValueError):
    """An input that a measurement cannot use."""


def _checked(inputs, codes):
    inputs, codes = list(inputs), list(codes)
    if len(inputs) != len(codes):
        raise MeasurementError(f"{len(inputs)} inputs but {len(codes)} codes")
    if len(inputs) < 3:
        raise MeasurementError("an endpoint fit needs at least three points")
    for value in inputs + codes:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasurementError(f"not a finite number: {value!r}")
    pairs = sorted(zip(inputs, codes))
    if pairs[0][0] == pairs[-1][0]:
        raise MeasurementError("the end inputs are equal")
    return pairs


def endpoint_errors(inputs, codes):
    """Each code less the straight line through the codes of the lowest and highest input, in LSB."""
    pairs = _checked(inputs, codes)
    (x0, y0), (x1, y1) = pairs[0], pairs[-1]
    slope = (y1 - y0) / (x1 - x0)
    return [code - (y0 + slope * (x - x0)) for x, code in zip(inputs, codes)]


def endpoint_error(inputs, codes):
    """The largest code error magnitude after endpoint offset and gain removal, in LSB."""
    return max(abs(error) for error in endpoint_errors(inputs, codes))


def offset_lsb(inputs, codes, lsb, mid_code=511.5):
    """Offset of the endpoint line at zero differential input, against the ideal mid-scale code."""
    if not lsb > 0:
        raise MeasurementError(f"the LSB must be positive, not {lsb!r}")
    pairs = _checked(inputs, codes)
    (x0, y0), (x1, y1) = pairs[0], pairs[-1]
    return y0 + (y1 - y0) / (x1 - x0) * (0 - x0) - mid_code


def ideal_input(code, lsb, mid_code=512):
    """Differential input at the centre of a code."""
    return (code + 0.5 - mid_code) * lsb


def code_density(codes, bits=10, least_hits=16):
    """(DNL, INL, missing codes) from the codes of a linear ramp that overdrives both ends, in LSB.

    The end codes collect the overdrive and are left out. INL is the running sum of DNL, so it
    is zero at both ends of the inner codes, an endpoint fit.
    """
    codes = numpy.asarray(list(codes))
    if codes.ndim != 1 or not numpy.issubdtype(codes.dtype, numpy.integer):
        raise MeasurementError("codes must be a list of whole numbers")
    if codes.size == 0 or codes.min() < 0 or codes.max() >= 2 ** bits:
        raise MeasurementError(f"codes outside 0 .. {2 ** bits - 1}")
    hits = numpy.bincount(codes, minlength=2 ** bits)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the ramp does not reach both end codes")
    inner = hits[1:-1]
    mean = inner.mean()
    if mean < least_hits:
        raise MeasurementError(f"{mean:.1f} hits per code on average, fewer than {least_hits}")
    dnl = inner / mean - 1
    inl = numpy.cumsum(dnl)
    return dnl, inl, int(numpy.count_nonzero(inner == 0))
