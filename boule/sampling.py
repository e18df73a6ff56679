"""SNDR of a coherent record, the static nonlinearity of a sampled transfer, and the full scale of code steps."""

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


def record_period(frequency, count, shortest):
    """(cycles, period) of the shortest sampling period, at least shortest, that keeps a record of count samples coherent."""
    if not (frequency > 0 and shortest > 0):
        raise MeasurementError(f"no record period for {frequency} Hz and at least {shortest} s")
    cycles = max(1, math.ceil(frequency * count * shortest - 1e-9))
    while cycles < count / 2:
        if math.gcd(cycles, count) == 1:
            period = cycles / (frequency * count)
            return coherent_cycles(frequency, 1 / period, count), period
        cycles += 1
    raise MeasurementError(f"no coherent record of {count} samples of {frequency} Hz has periods of {shortest} s or more")


def phase_order(edges, frequency, start, cycles, count):
    """Indices that put samples taken at edges into the order of a coherent record of cycles in count samples from start.

    Every edge must fall on one of the count phases of that record, each phase once.
    """
    edges = numpy.asarray(edges, dtype=float)
    if edges.shape != (count,) or not numpy.all(numpy.isfinite(edges)):
        raise MeasurementError(f"{edges.shape} sampling edges for a record of {count}")
    if math.gcd(cycles, count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples repeat samples")
    phases = (edges - start) * frequency * count
    places = numpy.rint(phases)
    if numpy.max(numpy.abs(phases - places)) > 0.05:
        raise MeasurementError("the sampling edges are off the phases of the record")
    order = (places.astype(int) * pow(cycles, -1, count)) % count
    if len(set(order.tolist())) != count:
        raise MeasurementError("two samples fall on the same phase of the record")
    return list(numpy.argsort(order))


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


def fitted_amplitude(samples, cycles):
    """Peak of the coherent sine of that many cycles that best fits the record."""
    power = _record(samples, cycles)
    return math.sqrt(2 * power[cycles]) / len(samples)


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


def full_scale_from_steps(steps, codes=(0, 1023)):
    """Differential top-plate step from the lowest to the highest code, from {half: [(code, top-plate step, VREF)]}."""
    levels = {}
    for half in ("p", "n"):
        found = {code: value for code, value, _ in steps.get(half, [])}
        for code in codes:
            if code not in found:
                raise MeasurementError(f"no step to code {code} on the {half} half")
            if not isinstance(found[code], (int, float)) or not math.isfinite(found[code]):
                raise MeasurementError(f"the {half} half's step to code {code} is not a finite number: {found[code]!r}")
        levels[half] = found
    low, high = codes
    full_scale = (levels["p"][low] - levels["n"][low]) - (levels["p"][high] - levels["n"][high])
    if not full_scale > 0:
        raise MeasurementError(f"the top plates do not step apart from code {high} to code {low} ({full_scale:.4g} V)")
    return full_scale


def level_dbfs(amplitude, full_scale):
    """A sine's level in dBFS, from its peak and the peak-to-peak full scale, both differential."""
    if not (amplitude > 0 and full_scale > 0 and math.isfinite(amplitude) and math.isfinite(full_scale)):
        raise MeasurementError(f"no level from a {amplitude!r} V peak and a {full_scale!r} V full scale")
    return 20 * math.log10(2 * amplitude / full_scale)


def checked_level(amplitude, full_scale, planned, tolerance):
    """A sine's level in dBFS, which must lie within tolerance dB of the planned level."""
    level = level_dbfs(amplitude, full_scale)
    if not abs(level - planned) <= tolerance:
        raise MeasurementError(f"the sine is at {level:.3f} dBFS of the measured {full_scale:.4f} V full scale, "
                               f"more than {tolerance} dB off {planned} dBFS")
    return level
