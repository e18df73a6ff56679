#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boule import logic  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        try:
            reset, _ = logic.reset_test(folder)
            print(f"unknown_outputs = {reset['unknown_outputs']}")
            sys.stdout.flush()
            counts, log = logic.model_bench(folder)
            failures, listed = logic.split_failures(log, logic.listed_misses())
        except logic.LogicError as error:
            sys.exit(f"logic bench failed: {error}")

    # Failing cases go to the log, ahead of the figures. A listed case is a known miss
    # (tests/logic/listed_misses.txt) and is counted apart.
    for line in failures:
        print(line)
    for line in listed:
        print("LISTED " + line)
    for name in ("conversions", "test_conversions", "special_cases"):
        print(f"{name} = {counts[name]}")
    print(f"listed_misses = {len(listed)}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    finally:
        print_cpu_time()
