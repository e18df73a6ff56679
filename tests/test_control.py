import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "boule_sar_ctrl.sv"
BENCHES = ROOT / "tests" / "logic"


def simulate(testbench, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    binary = folder / f"{testbench}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(RTL), str(BENCHES / f"{testbench}.sv")],
        check=True, capture_output=True, text=True, timeout=30,
    )
    run = subprocess.run(
        ["vvp", "-n", str(binary)], cwd=folder,
        capture_output=True, text=True, timeout=30,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def figure(log, name):
    match = re.search(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert match, f"no '{name}' line in:\n{log}"
    return int(match.group(1))


def test_reset_leaves_no_unknown_output(tmp_path):
    log = simulate("tb_reset", tmp_path)
    assert figure(log, "unknown_outputs") == 0, log
    assert figure(log, "failures") == 0, log
    assert "FAIL" not in log, log


def test_conversions_late_decision_and_test_mode(tmp_path):
    log = simulate("tb_convert", tmp_path)
    assert figure(log, "failures") == 0, log
    assert "FAIL" not in log, log
    assert log.count("PASS") == 11, log
