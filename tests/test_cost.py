import os
import subprocess
import sys

import pytest

from boule import cost

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sweeps"))
import bench_times  # noqa: E402


# CPU LINE
def test_cpu_line_reads_back():
    text = "codes: 10->14\n" + cost.cpu_line(61.25, 2.5) + "\nagree_lsb = 0\n"
    assert cost.read_cpu_seconds(text) == pytest.approx(63.8, abs=0.05)


def test_last_cpu_line_counts():
    text = cost.cpu_line(1.0, 0.0) + "\n" + cost.cpu_line(5.0, 1.0) + "\n"
    assert cost.read_cpu_seconds(text) == pytest.approx(6.0)


def test_cpu_line_is_no_figure():
    # The sign-off command judges every "name = number" line.
    assert "=" not in cost.cpu_line(12.0, 3.0)


def test_missing_or_garbled_cpu_line():
    assert cost.read_cpu_seconds("ngspice analysis time 12 s\n") is None
    with pytest.raises(ValueError):
        cost.read_cpu_seconds("cpu time of child processes: x s (user 1.0 s, system 0.1 s)\n")


def test_children_counted_once_they_end():
    before = sum(cost.child_seconds())
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert sum(cost.child_seconds()) > before


# TIME TABLE
def bench_folder(root, bench, corner, log, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_table_of_a_command_bench_and_a_deck(tmp_path):
    folder = bench_folder(tmp_path, "adc_dc", "tt", "command.log", "agree_lsb = 0\n" + cost.cpu_line(300.0, 6.0) + "\n")
    (folder / "adc_dc.log").write_text("Total analysis time (seconds) = 240\n")
    deck = bench_folder(tmp_path, "comparator", "tt", "run.log", "Total analysis time (seconds) = 30\n" * 2)
    (deck / "run.log.cmd").write_text("ngspice\n")
    rows = list(bench_times.rows(tmp_path / "spec"))
    assert rows[0].startswith("| adc_dc | tt | 1 | 5.1 | 4.0 |")
    assert rows[1].startswith("| comparator | tt | 1 | none, a deck | 1.0 |")


def test_samples_add_up(tmp_path):
    for sample in range(3):
        bench_folder(tmp_path, "comparator", f"tt_sample_{sample}", "run.log", "Total analysis time (seconds) = 20\n")
    assert list(bench_times.rows(tmp_path / "spec"))[0].startswith("| comparator | tt | 3 | none, a deck | 1.0 |")


def test_bench_without_its_line(tmp_path):
    bench_folder(tmp_path, "model", "tt", "command.log", "sndr_db = 58\n")
    assert "| not printed | none |" in list(bench_times.rows(tmp_path / "spec"))[0]


def test_unreadable_folders_fail(tmp_path):
    bench_folder(tmp_path, "adc_dc", "tt", "command.log", "cpu time of child processes: many s (user 1 s, system 1 s)\n")
    with pytest.raises(bench_times.TimesError):
        list(bench_times.rows(tmp_path / "spec"))
    empty = tmp_path / "empty"
    (empty / "spec" / "cdac" / "tt").mkdir(parents=True)
    with pytest.raises(bench_times.TimesError):
        list(bench_times.rows(empty / "spec"))
    garbled = tmp_path / "garbled"
    bench_folder(garbled, "cdac", "tt", "run.log", "Total analysis time (seconds) = fast\n")
    with pytest.raises(bench_times.TimesError):
        list(bench_times.rows(garbled / "spec"))
