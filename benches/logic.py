#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boule import logic  # noqa: E402


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        try:
            reset, _ = logic.reset_test(folder)
            print(f"unknown_outputs = {reset['unknown_outputs']}")
            sys.stdout.flush()
            counts, log = logic.model_bench(folder)
        except logic.LogicError as error:
            sys.exit(f"logic bench failed: {error}")

    # Failing cases go to the log, ahead of the figures.
    for line in logic.failure_lines(log):
        print(line)
    for name in ("conversions", "test_conversions", "special_cases", "failures"):
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
