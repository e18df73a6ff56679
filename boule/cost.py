"""The CPU time that a command bench spent in its child processes, in the line that sweeps/bench_times.py reads."""

import re
import resource
import sys

LINE = re.compile(r"^cpu time of child processes: (\S+) s \(user (\S+) s, system (\S+) s\)$", re.M)


def child_seconds():
    """(user, system) CPU seconds of every child process that has ended and been waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime, usage.ru_stime


def cpu_line(user, system):
    return f"cpu time of child processes: {user + system:.1f} s (user {user:.1f} s, system {system:.1f} s)"


def print_cpu_time():
    """Print the children's CPU time. Call it once every child has ended, as the last thing a bench does."""
    print(cpu_line(*child_seconds()))
    sys.stdout.flush()


def read_cpu_seconds(text):
    """The CPU seconds of the last such line in a log, or None where there is none."""
    found = LINE.findall(text)
    if not found:
        return None
    total, user, system = (float(value) for value in found[-1])
    return total
