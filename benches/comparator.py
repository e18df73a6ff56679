#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boule import comparator  # noqa: E402
from boule.converter import Conditions, RunError  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.linearity import MeasurementError  # noqa: E402

RUNS = {"sign-off": comparator.SIGN_OFF, "offset": comparator.OFFSET_ONLY}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--load", choices=["array", "lumped"], help="top-plate load (default: array, lumped in a mismatch sample)")
    parser.add_argument("--runs", choices=sorted(RUNS), help="runs (default: sign-off, offset alone in a mismatch sample)")
    arguments = parser.parse_args()

    conditions = Conditions.from_environment()
    sample = comparator.mismatch_sample(conditions.header.read_text(), os.environ.get("SIGNOFF_SEED"))
    load = arguments.load or ("lumped" if sample else "array")
    runs = RUNS[arguments.runs or ("offset" if sample else "sign-off")]
    print(f"{'mismatch sample ' + os.environ['SIGNOFF_SEED'] if sample else 'nominal run'} at {conditions.corner}, "
          f"{load} load, runs: {', '.join(name.lower() for name in runs)}")
    if load == "lumped":
        loads, between = comparator.lumped_loads(conditions.netlist)
        print(f"lumped load: {loads['p'] * 1e15:.3f} fF on topp, {loads['n'] * 1e15:.3f} fF on topn, {between * 1e15:.3f} fF between them")

    figures, seconds = comparator.run(conditions.folder, conditions.header, conditions.netlist, load, runs)
    print("ngspice analysis time " + ", ".join(f"{value:.1f} s for the {name}" for name, value in seconds.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasurementError, OSError) as error:
        sys.exit(f"comparator: {error}")
    finally:
        print_cpu_time()
