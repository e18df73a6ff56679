"""How many ngspice runs a bench starts side by side."""

import os

from .linearity import MeasurementError

VARIABLE = "BOULE_JOBS"  # may lower the count while a shared machine is busy, never raise it


def side_by_side(runs):
    """One run a core that this process may use (taskset is followed), and no more than there are runs."""
    if not isinstance(runs, int) or isinstance(runs, bool) or runs < 1:
        raise MeasurementError(f"no runs to place: {runs!r}")
    count = min(len(os.sched_getaffinity(0)), runs)
    limit = os.environ.get(VARIABLE)
    if limit is not None:
        if not limit.strip().isdigit() or int(limit) < 1:
            raise MeasurementError(f"{VARIABLE}={limit!r} is not a positive whole number")
        count = min(count, int(limit))
    return count
