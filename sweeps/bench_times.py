#!/usr/bin/env python3
"""Print the ngspice analysis time and the wall time of every bench and corner of a finished signoff run."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def folder_times(folder):
    """(ngspice analysis seconds summed over every log, wall seconds from the first to the last file)."""
    files = [path for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not files:
        raise SystemExit(f"bench_times: {folder} is empty")
    found = [float(value) for log in files if log.suffix == ".log" for value in ANALYSIS.findall(log.read_text(errors="replace"))]
    analysis = sum(found) if found else None
    stamps = [path.stat().st_mtime for path in files]
    return analysis, max(stamps) - min(stamps)


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/boule") / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"bench_times: no bench folders in {spec}")
    print("| Bench | Corner | Runs | ngspice analysis (CPU min) | Wall (min) |")
    print("|---|---|---|---|---|")
    for bench in benches:
        corners = sorted(path for path in bench.iterdir() if path.is_dir())
        groups = {}
        for corner in corners:
            groups.setdefault(corner.name.split("_sample_")[0], []).append(corner)
        for name, folders in groups.items():
            times = [folder_times(folder) for folder in folders]
            counted = [t[0] for t in times if t[0] is not None]
            cpu = f"{sum(counted) / 60:.1f}" if len(counted) == len(times) else "not printed by the deck"
            print(f"| {bench.name} | {name} | {len(folders)} | {cpu} | {max(t[1] for t in times) / 60:.1f} |")


if __name__ == "__main__":
    main()
