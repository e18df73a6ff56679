import math

import numpy
import pytest

from boule.linearity import MeasurementError
from boule.sampling import (checked_level, coherent_cycles, fitted_amplitude, full_scale_from_steps, harmonic_bin, largest_harmonic_dbc,
                            level_dbfs, phase_order, record_period, sndr_db, static_nonlinearity_lsb)

COUNT = 64
CYCLES = 31
PHASE = 2 * math.pi * numpy.arange(COUNT) / COUNT


def tone(cycles, amplitude, phase=0.3):
    return amplitude * numpy.sin(cycles * PHASE + phase)


def test_harmonics_fold_where_expected():
    assert harmonic_bin(2, CYCLES, COUNT) == 2
    assert harmonic_bin(3, CYCLES, COUNT) == 29
    assert harmonic_bin(5, CYCLES, COUNT) == 27


def test_third_harmonic_sets_sndr():
    record = 0.75 + tone(CYCLES, 0.9) + tone(3 * CYCLES, 0.9e-3, phase=1.1)
    assert sndr_db(record, CYCLES) == pytest.approx(60, abs=1e-6)


def test_two_spurs_add_their_power():
    spur = 0.5e-3 * math.sqrt(2) / 2
    record = tone(CYCLES, 0.5) + tone(5, spur) + tone(2 * CYCLES, spur, phase=2.0)
    assert sndr_db(record, CYCLES) == pytest.approx(60, abs=1e-6)


def test_offset_is_not_noise():
    record = tone(CYCLES, 0.9) + tone(3 * CYCLES, 0.9e-3)
    assert sndr_db(record + 0.2, CYCLES) == pytest.approx(sndr_db(record, CYCLES), abs=1e-9)


def test_noise_of_known_power():
    generator = numpy.random.default_rng(7)
    noise = generator.normal(0, 1, COUNT)
    spectrum = numpy.fft.rfft(noise)
    spectrum[0] = 0
    spectrum[CYCLES] = 0
    noise = numpy.fft.irfft(spectrum, COUNT)
    noise *= 1e-3 / numpy.sqrt(numpy.mean(noise ** 2))
    record = tone(CYCLES, math.sqrt(2))
    assert sndr_db(record + noise, CYCLES) == pytest.approx(60, abs=1e-6)


def test_largest_harmonic_in_either_order():
    third_larger = tone(CYCLES, 1) + tone(3 * CYCLES, 1e-3) + tone(5 * CYCLES, 1e-4)
    fifth_larger = tone(CYCLES, 1) + tone(3 * CYCLES, 1e-4) + tone(5 * CYCLES, 1e-3)
    assert largest_harmonic_dbc(third_larger, CYCLES) == pytest.approx(-60, abs=1e-6)
    assert largest_harmonic_dbc(fifth_larger, CYCLES) == pytest.approx(-60, abs=1e-6)
    assert largest_harmonic_dbc(tone(CYCLES, 1) + tone(3 * CYCLES, 2e-3), CYCLES) == pytest.approx(-53.98, abs=0.01)


def test_coherent_cycles_of_the_bench_record():
    assert coherent_cycles(31 / 64 * 2e6, 2e6, 64) == 31


@pytest.mark.parametrize("frequency, count", [(0.96e6, 64), (1e6, 64), (31 / 64 * 2e6, 8), (-1e6, 64)])
def test_unusable_record_plans_raise(frequency, count):
    with pytest.raises(MeasurementError):
        coherent_cycles(frequency, 2e6, count)


def test_non_coherent_record_raises():
    times = numpy.arange(COUNT)
    leaky = numpy.sin(2 * math.pi * 12.5 / COUNT * times)
    with pytest.raises(MeasurementError):
        sndr_db(leaky, 31)


@pytest.mark.parametrize("record, cycles", [
    (tone(CYCLES, 1)[:8], CYCLES),
    (numpy.append(tone(CYCLES, 1)[:-1], math.nan), CYCLES),
    (tone(CYCLES, 1), 32),
    (tone(CYCLES, 1), 31.0),
    (tone(CYCLES, 1).reshape(2, 32), CYCLES),
    (numpy.zeros(COUNT), CYCLES),
])
def test_garbled_records_raise(record, cycles):
    with pytest.raises(MeasurementError):
        sndr_db(record, cycles)


LSB = 1.921e-3


def ramp(count=33):
    return numpy.linspace(-0.98, 0.98, count)


def test_known_bow_gives_its_height():
    inputs = ramp()
    bow = 2 * LSB * (1 - (inputs / 0.98) ** 2)
    held = 0.97 * (inputs + bow) + 0.004
    assert static_nonlinearity_lsb(inputs, held, LSB) == pytest.approx(2, abs=1e-9)
    assert static_nonlinearity_lsb(inputs, 0.97 * (inputs - bow), LSB) == pytest.approx(2, abs=1e-9)


def test_worst_step_in_either_order():
    inputs = ramp(9)
    first = inputs.copy()
    first[2] += 3 * LSB
    first[6] -= 1 * LSB
    second = inputs.copy()
    second[2] += 1 * LSB
    second[6] -= 3 * LSB
    assert static_nonlinearity_lsb(inputs, first, LSB) == pytest.approx(3, abs=1e-9)
    assert static_nonlinearity_lsb(inputs, second, LSB) == pytest.approx(3, abs=1e-9)
    assert static_nonlinearity_lsb(inputs[::-1], first[::-1], LSB) == pytest.approx(3, abs=1e-9)


def test_straight_transfer_has_no_error():
    inputs = ramp()
    assert static_nonlinearity_lsb(inputs, 0.95 * inputs - 0.01, LSB) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("inputs, held, lsb", [
    (ramp(), ramp()[:-1], LSB),
    (ramp(2), ramp(2), LSB),
    (ramp(), numpy.where(ramp() > 0.5, math.nan, ramp()), LSB),
    (ramp(), -ramp(), LSB),
    (numpy.zeros(33), ramp(), LSB),
    (ramp(), ramp(), 0),
])
def test_garbled_transfers_raise(inputs, held, lsb):
    with pytest.raises(MeasurementError):
        static_nonlinearity_lsb(inputs, held, lsb)


# SHORTENED RECORDS
FREQUENCY = 31 / 64 * 2e6


def test_shortest_coherent_period():
    cycles, period = record_period(FREQUENCY, COUNT, 270e-9)
    assert cycles == 17 and period == pytest.approx(274.1935e-9, abs=1e-13)
    assert record_period(FREQUENCY, COUNT, 500e-9) == (31, pytest.approx(500e-9))


@pytest.mark.parametrize("frequency, shortest", [(FREQUENCY, 600e-9), (0, 270e-9), (FREQUENCY, -1)])
def test_impossible_periods_raise(frequency, shortest):
    with pytest.raises(MeasurementError):
        record_period(frequency, COUNT, shortest)


def edges_at(period, start=200.05e-9):
    return start + numpy.arange(1, COUNT + 1) * period


def test_short_record_reorders_into_the_long_one():
    cycles, period = record_period(FREQUENCY, COUNT, 270e-9)
    short, long = edges_at(period), edges_at(500e-9)
    order = phase_order(short, FREQUENCY, long[0], CYCLES, COUNT)
    wave = numpy.sin(2 * math.pi * FREQUENCY * short + 0.4) + 0.01 * numpy.sin(6 * math.pi * FREQUENCY * short + 1.1)
    reference = numpy.sin(2 * math.pi * FREQUENCY * long + 0.4) + 0.01 * numpy.sin(6 * math.pi * FREQUENCY * long + 1.1)
    assert numpy.allclose(wave[order], reference, atol=1e-9)
    assert sndr_db(wave[order], CYCLES) == pytest.approx(sndr_db(wave, cycles), abs=1e-9)


@pytest.mark.parametrize("edges", [edges_at(274.1935e-9)[:-1], edges_at(274.1935e-9) + 20e-9, edges_at(2 * 274.1935e-9),
                                   numpy.append(edges_at(274.1935e-9)[:-1], math.nan)])
def test_edges_off_the_record_raise(edges):
    with pytest.raises(MeasurementError):
        phase_order(edges, FREQUENCY, 700.05e-9, CYCLES, COUNT)


# FULL SCALE FROM CODE STEPS
def code_steps(full_scale, vref=1.5):
    return {"p": [(0, full_scale / 4 + 0.01, vref), (1023, -full_scale / 4 + 0.01, vref)],
            "n": [(0, -full_scale / 4 + 0.01, vref), (1023, full_scale / 4 + 0.01, vref)]}


def test_full_scale_of_code_steps():
    assert full_scale_from_steps(code_steps(1.913)) == pytest.approx(1.913)


@pytest.mark.parametrize("steps", [
    {"p": code_steps(1.9)["p"]},
    {"p": code_steps(1.9)["p"][:1], "n": code_steps(1.9)["n"]},
    {"p": [(0, math.nan, 1.5), (1023, -0.5, 1.5)], "n": code_steps(1.9)["n"]},
    {"p": [(0, "0.48", 1.5), (1023, -0.5, 1.5)], "n": code_steps(1.9)["n"]},
    code_steps(-1.9),
])
def test_garbled_code_steps_raise(steps):
    with pytest.raises(MeasurementError):
        full_scale_from_steps(steps)


def test_level_against_full_scale():
    assert level_dbfs(1.913 / 2 * 10 ** (-0.5 / 20), 1.913) == pytest.approx(-0.5)
    assert level_dbfs(0.9, 1.8) == pytest.approx(0)
    with pytest.raises(MeasurementError):
        level_dbfs(0.9, 0)
    with pytest.raises(MeasurementError):
        level_dbfs(math.nan, 1.9)


def test_level_off_its_plan_fails():
    amplitude = 1.913 / 2 * 10 ** (-0.5 / 20)
    assert checked_level(amplitude, 1.904, -0.5, 0.1) == pytest.approx(-0.459, abs=1e-3)
    with pytest.raises(MeasurementError, match="more than 0.1 dB off -0.5 dBFS"):
        checked_level(amplitude, 1.87, -0.5, 0.1)
    with pytest.raises(MeasurementError):
        checked_level(amplitude, 1.96, -0.5, 0.1)


def test_fitted_amplitude_of_a_held_record():
    peak = 1.913 / 2 * 10 ** (-0.5 / 20)
    record = 0.75 + tone(CYCLES, peak, phase=1.3) + tone(3 * CYCLES, 0.01) + tone(5, 0.02)
    assert fitted_amplitude(record, CYCLES) == pytest.approx(peak, rel=1e-12)
    assert level_dbfs(fitted_amplitude(record, CYCLES), 1.913) == pytest.approx(-0.5, abs=1e-9)
    assert fitted_amplitude(0.987 * record, CYCLES) == pytest.approx(0.987 * peak, rel=1e-12)
    with pytest.raises(MeasurementError):
        fitted_amplitude(record, 30)
    with pytest.raises(MeasurementError):
        fitted_amplitude(record[:10], CYCLES)
