"""Icarus runs of the control's testbenches, and the figures read from their logs."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROL = ROOT / "rtl" / "boule_sar_ctrl.sv"
MODEL = ROOT / "model" / "boule_adc_model.sv"
BENCHES = ROOT / "tests" / "logic"
LISTED = BENCHES / "listed_misses.txt"
TIMEOUT = 120  # s, for each of iverilog and vvp

_FIGURE = re.compile(r"^(\w+) = (.*)$")


class LogicError(RuntimeError):
    """Icarus failed, or a testbench's log is not whole."""


def simulate(sources, folder, name):
    """Compile the sources into the folder and run them, returning the log. Any error raises."""
    folder = Path(folder)
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                                  capture_output=True, text=True, timeout=TIMEOUT)
        if compiled.returncode != 0 or not binary.exists():
            raise LogicError(f"iverilog failed on {name}: {(compiled.stdout + compiled.stderr).strip()[-2000:]}")
        run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{name} ran past {TIMEOUT} s") from error
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^(FATAL|ERROR)\b", log, re.M):
        raise LogicError(f"{name} stopped with exit code {run.returncode}: {log.strip()[-1000:]}")
    return run.stdout


def figures(log, names):
    """The named counts of a log, each printed exactly once as 'name = N'.

    A failures count must also equal the number of FAIL lines, so a log cut short or
    written by a broken bench raises instead of passing.
    """
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise LogicError(f"'{name}' is printed twice")
            if not re.fullmatch(r"\d+", value):
                raise LogicError(f"'{name}' is not a count: {value!r}")
            found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} line")
    if "failures" in found:
        listed = len(failure_lines(log))
        if listed != found["failures"]:
            raise LogicError(f"failures = {found['failures']}, but {listed} FAIL lines")
    return found


def failure_lines(log):
    return [line for line in log.splitlines() if line.startswith("FAIL ")]


def case_name(line):
    return line.removeprefix("FAIL ").split(":")[0]


def listed_misses(path=LISTED):
    """Case names whose failures are listed misses."""
    names = [line.strip() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not names:
        raise LogicError(f"{path} lists no case")
    return names


def split_failures(log, listed):
    """(FAIL lines of cases not listed, FAIL lines of listed cases)."""
    lines = failure_lines(log)
    return [line for line in lines if case_name(line) not in listed], [line for line in lines if case_name(line) in listed]


def reset_test(folder):
    """unknown_outputs and failures of the reset test of the control alone."""
    log = simulate([CONTROL, BENCHES / "tb_reset.sv"], folder, "tb_reset")
    return figures(log, ["unknown_outputs", "failures"]), log


def model_bench(folder, control=CONTROL):
    """Counts of cases and failures of the control's bench around the model."""
    log = simulate([control, MODEL, BENCHES / "tb_adc_model.sv"], folder, "tb_adc_model")
    counts = figures(log, ["conversions", "test_conversions", "special_cases", "failures"])
    empty = [name for name in ("conversions", "test_conversions", "special_cases") if counts[name] == 0]
    if empty:
        raise LogicError(f"the bench ran no {', '.join(empty)}")
    return counts, log
