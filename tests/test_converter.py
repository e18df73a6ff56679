import numpy
import pytest

from boule.converter import residue_at_clock
from boule.linearity import MeasurementError

VDD = 1.8


def waves(clock_edges, topp=0.7512, topn=0.7500):
    time = numpy.linspace(0, 20e-9, 2001)
    clock = numpy.zeros_like(time)
    for rise, fall in clock_edges:
        clock[(time >= rise) & (time < fall)] = VDD
    # The top plates step at 8 ns, after the first clock edge, so a late reading shows up.
    late = time >= 8e-9
    return {"time": time, "v(xadc.xcomparator.clk)": clock,
            "v(xadc.topp)": numpy.where(late, 0.9, topp), "v(xadc.topn)": numpy.where(late, 0.6, topn)}


def test_residue_before_the_clock_edge():
    assert residue_at_clock(waves([(5e-9, 7e-9)]), 1e-9, 15e-9, VDD) == pytest.approx(1.2e-3)


def test_residue_sign_follows_the_plates():
    assert residue_at_clock(waves([(5e-9, 7e-9)], topp=0.75, topn=0.7512), 1e-9, 15e-9, VDD) == pytest.approx(-1.2e-3)


def test_no_clock_edge_fails():
    with pytest.raises(MeasurementError):
        residue_at_clock(waves([]), 1e-9, 15e-9, VDD)


def test_two_clock_edges_fail():
    with pytest.raises(MeasurementError):
        residue_at_clock(waves([(5e-9, 6e-9), (10e-9, 12e-9)]), 1e-9, 15e-9, VDD)


def test_edge_outside_the_window_is_not_taken():
    with pytest.raises(MeasurementError):
        residue_at_clock(waves([(5e-9, 7e-9)]), 6e-9, 15e-9, VDD)
