#!/usr/bin/env python3
"""Print the CPU, ngspice analysis and wall time of every bench and corner of a finished signoff run."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boule.cost import read_cpu_seconds  # noqa: E402

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
BENCH_LOGS = ("command.log", "run.log")


class TimesError(RuntimeError):
    """A run folder that the table cannot be made from."""


def folder_times(folder):
    """(CPU seconds of a command bench's children, ngspice analysis seconds, wall seconds) of one run folder.

    The CPU time is the command bench's own line, "deck" for a deck, and None where the bench
    printed none. The analysis time is summed over every ngspice log below the folder, and is None
    where no log gives one. The wall time runs from the first file written to the last.
    """
    files = [path for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not files:
        raise TimesError(f"{folder} is empty")
    logs = {path: path.read_text(errors="replace") for path in files if path.suffix == ".log"}
    own = [folder / name for name in BENCH_LOGS if folder / name in logs]
    if not own:
        raise TimesError(f"{folder} holds no bench log ({' or '.join(BENCH_LOGS)})")
    try:
        cpu = read_cpu_seconds(logs[folder / "command.log"]) if folder / "command.log" in logs else "deck"
    except ValueError as error:
        raise TimesError(f"an unreadable CPU time in {folder / 'command.log'}: {error}") from error
    try:
        found = [float(value) for text in logs.values() for value in ANALYSIS.findall(text)]
    except ValueError as error:
        raise TimesError(f"an unreadable analysis time below {folder}: {error}") from error
    stamps = [path.stat().st_mtime for path in files]
    return cpu, sum(found) if found else None, max(stamps) - min(stamps)


def minutes(values, missing):
    """The sum in minutes, or why there is none."""
    if any(value == "deck" for value in values):
        return "none, a deck"
    if any(value is None for value in values):
        return missing
    return f"{sum(values) / 60:.1f}"


def rows(spec):
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise TimesError(f"no bench folders in {spec}")
    for bench in benches:
        groups = {}
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            groups.setdefault(corner.name.split("_sample_")[0], []).append(corner)
        for name, folders in groups.items():
            times = [folder_times(folder) for folder in folders]
            cpu = minutes([cpu for cpu, _, _ in times], "not printed")
            analysis = minutes([analysis for _, analysis, _ in times], "none")
            yield f"| {bench.name} | {name} | {len(folders)} | {cpu} | {analysis} | {max(wall for _, _, wall in times) / 60:.1f} |"


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/boule") / "spec"
    try:
        lines = list(rows(spec))
    except (TimesError, OSError) as error:
        sys.exit(f"bench_times: {error}")
    print("| Bench | Corner | Runs | CPU of the bench's child processes (min) | ngspice analysis, elapsed (min) | Wall (min) |")
    print("|---|---|---|---|---|---|")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
