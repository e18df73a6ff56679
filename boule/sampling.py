"""SNDR of a coherent record and the static nonlinearity of a sampled transfer."""

import math

import numpy

from .linearity import MeasurementError, endpoint_errors

SHORTEST_RECORD = 16


def coherent_cycles(frequency, rate, count):
    """Whole input cycles in a record of count samples, which must be coherent and free of repeats."""
    if not (count >= SHORTEST_RECORD and frequency > 0 and rate > 0):
        raise MeasurementError(f"no coherent record from {count} samples of {frequency} Hz at {rate} Hz")
    cycles = frequency * count / rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-9 * count:
        raise MeasurementError(f"{cycles:.6g} cycles in {count} samples is not coherent")
    if math.gcd(whole, count) != 1 or not 0 < whole < count / 2:
        raise MeasurementError(f"{whole} cycles in {count} samples repeat samples or alias")
    return whole


def _record(samples, cycles):
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < SHORTEST_RECORD:
        raise MeasurementError(f"a record needs at least {SHORTEST_RECORD} samples, not {samples.shape}")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError("the record holds values that are not finite")
    if not isinstance(cycles, int) or isinstance(cycles, bool):
        raise MeasurementError(f"the signal bin must be a whole number of cycles, not {cycles!r}")
    if math.gcd(cycles, len(samples)) != 1 or not 0 < cycles < len(samples) / 2:
        raise MeasurementError(f"{cycles} cycles in {len(samples)} samples is not a usable coherent record")
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    power[1:] *= 2
    if len(samples) % 2 == 0:
        power[-1] /= 2
    others = numpy.delete(power[1:], cycles - 1)
    if power[cycles] <= 0 or power[cycles] <= others.max():
        raise MeasurementError(f"bin {cycles} is not the largest: the record is not a coherent sine of that many cycles")
    return power


def sndr_db(samples, cycles):
    """Signal over everything else except DC, in dB."""
    power = _record(samples, cycles)
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        return math.inf
    return 10 * math.log10(power[cycles] / rest)


def harmonic_bin(order, cycles, count):
    """Bin where the harmonic of that order lands after folding."""
    place = order * cycles % count
    return min(place, count - place)


def largest_harmonic_dbc(samples, cycles, orders=range(2, 10)):
    """The largest of the given harmonics against the signal, in dBc."""
    power = _record(samples, cycles)
    count = len(samples)
    bins = {harmonic_bin(order, cycles, count) for order in orders} - {0, cycles}
    worst = max(power[place] for place in bins)
    if worst <= 0:
        return -math.inf
    return 10 * math.log10(worst / power[cycles])


def static_nonlinearity_lsb(inputs, held, lsb):
    """The largest departure of the held values from the line through the end inputs, referred to the input, in LSB."""
    if not lsb > 0:
        raise MeasurementError(f"the LSB must be positive, not {lsb!r}")
    inputs = [float(value) for value in inputs]
    held = [float(value) for value in held]
    errors = endpoint_errors(inputs, held)
    pairs = sorted(zip(inputs, held))
    slope = (pairs[-1][1] - pairs[0][1]) / (pairs[-1][0] - pairs[0][0])
    if not slope > 0:
        raise MeasurementError(f"the held values do not rise with the input (end-to-end gain {slope:.3g})")
    return max(abs(error) for error in errors) / slope / lsb
