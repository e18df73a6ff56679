import os

import pytest

from boule.jobs import VARIABLE, side_by_side
from boule.linearity import MeasurementError

CORES = len(os.sched_getaffinity(0))


def test_no_more_runs_than_cores_or_runs(monkeypatch):
    monkeypatch.delenv(VARIABLE, raising=False)
    assert side_by_side(1000) == CORES
    assert side_by_side(1) == 1


def test_affinity_is_followed(monkeypatch):
    monkeypatch.delenv(VARIABLE, raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert side_by_side(9) == 2


def test_variable_lowers_but_never_raises(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2, 3})
    monkeypatch.setenv(VARIABLE, "3")
    assert side_by_side(9) == 3
    monkeypatch.setenv(VARIABLE, "64")
    assert side_by_side(9) == 4


@pytest.mark.parametrize("setting", ["0", "-2", "two", "", "1.5"])
def test_garbled_variable_fails(monkeypatch, setting):
    monkeypatch.setenv(VARIABLE, setting)
    with pytest.raises(MeasurementError):
        side_by_side(4)


@pytest.mark.parametrize("runs", [0, -1, 2.0, True])
def test_no_runs_fails(runs):
    with pytest.raises(MeasurementError):
        side_by_side(runs)
