#!/usr/bin/env python3
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

with tempfile.TemporaryDirectory() as folder:
    binary = Path(folder) / "tb_reset.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary),
         str(ROOT / "rtl" / "boule_sar_ctrl.sv"), str(ROOT / "tests" / "logic" / "tb_reset.sv")],
        check=True,
    )
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)

lines = [line for line in run.stdout.splitlines() if line.startswith("unknown_outputs = ")]
if run.returncode != 0 or len(lines) != 1:
    sys.stderr.write(run.stdout + run.stderr)
    sys.exit("reset simulation failed")
print(lines[0])
