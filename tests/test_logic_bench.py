import os
import shutil
import subprocess
import sys

import pytest

from boule import logic

KNOWN_MISSES = tuple(logic.listed_misses())
FAULT = logic.ROOT / "tests" / "faults" / "ctrl_hold_without_reset.patch"

LOG = """\
FAIL just above level 512: input 0.0010 LSB from mid-scale gave 511
conversions = 12
test_conversions = 4
failures = 1
"""


@pytest.fixture(autouse=True)
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def case(line):
    return line.removeprefix("FAIL ").split(":")[0]


# LOG READING
def test_figures_known_answer():
    assert logic.figures(LOG, ["conversions", "test_conversions", "failures"]) == {
        "conversions": 12, "test_conversions": 4, "failures": 1}


@pytest.mark.parametrize("log", [
    LOG + "failures = 1\n",
    LOG.replace("conversions = 12\n", ""),
    LOG.replace("failures = 1", "failures = x"),
    LOG.replace("failures = 1", "failures = -1"),
    LOG.replace("conversions = 12", "conversions = 1.5"),
    LOG.replace("failures = 1", "failures = 0"),
    LOG.replace("FAIL just", "FAIL twice\nFAIL just"),
], ids=["doubled", "missing", "word", "negative", "fraction", "fewer than FAIL lines", "more FAIL lines"])
def test_figures_garbled_log_raises(log):
    with pytest.raises(logic.LogicError):
        logic.figures(log, ["conversions", "test_conversions", "failures"])


def test_compile_error_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial $display(\"failures = 0\") endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.simulate([source], tmp_path, "broken")


def test_stopped_run_raises(tmp_path):
    source = tmp_path / "stopped.sv"
    source.write_text("module stopped; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(logic.LogicError, match="exit code"):
        logic.simulate([source], tmp_path, "stopped")


# MODEL BENCH
def test_model_bench_fails_only_listed_cases(tmp_path):
    counts, log = logic.model_bench(tmp_path)
    assert counts["conversions"] > 400 and counts["test_conversions"] > 40 and counts["special_cases"] == 4, counts
    assert {case(line) for line in logic.failure_lines(log)} <= set(KNOWN_MISSES), log


def test_planted_fault_is_caught(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(logic.CONTROL, tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], check=True, timeout=30)
    counts, log = logic.model_bench(tmp_path, control=tmp_path / "rtl" / logic.CONTROL.name)
    missed = [line for line in logic.failure_lines(log) if case(line) not in KNOWN_MISSES]
    assert missed and all(case(line).startswith("reset during a conversion") for line in missed), log


def test_bench_prints_each_figure_once(tmp_path):
    run = subprocess.run([sys.executable, str(logic.ROOT / "benches" / "logic.py")], cwd=logic.ROOT,
                         env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("unknown_outputs", "conversions", "test_conversions", "special_cases", "listed_misses", "failures"):
        assert sum(line.startswith(f"{name} = ") for line in run.stdout.splitlines()) == 1, run.stdout


def test_listed_cases_are_counted_apart():
    log = "FAIL first case: wrong\nFAIL second case: wrong\nFAIL first case: again\n"
    failures, listed = logic.split_failures(log, ["first case"])
    assert failures == ["FAIL second case: wrong"] and len(listed) == 2


def test_empty_list_of_misses_raises(tmp_path):
    (tmp_path / "listed.txt").write_text("# no case\n")
    with pytest.raises(logic.LogicError):
        logic.listed_misses(tmp_path / "listed.txt")
