# ------------------------------------------------------------------------------
# test_bench_times.py  run times read from run folders
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "bench_times.py"
sys.path.insert(0, str(SCRIPT.parent))

import bench_times  # noqa: E402


def run_folder(root, bench, run, start, end, command="run.log.cmd"):
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, stamp in ((command, start), ("run.log", end), ("run.sp", start)):
        (folder / name).write_text(name)
        os.utime(folder / name, (stamp, stamp))
    return folder


def test_run_lasts_from_its_command_to_its_newest_file(tmp_path):
    assert bench_times.run_seconds(run_folder(tmp_path, "pulse8", "tt", 1000, 1090)) == pytest.approx(90)
    folder = run_folder(tmp_path, "balance", "tt_sample_1", 2000, 2300, "command.log.cmd")
    assert bench_times.run_seconds(folder) == pytest.approx(300)


def test_benches_in_order_of_total(tmp_path):
    run_folder(tmp_path, "pulse8", "tt", 1000, 1060)
    run_folder(tmp_path, "balance", "tt_sample_1", 1000, 1300)
    run_folder(tmp_path, "balance", "tt_sample_2", 1000, 1120)
    times = bench_times.bench_times(tmp_path)
    assert sorted(times["balance"]) == [pytest.approx(120), pytest.approx(300)]
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[1].split() == ["balance", "2", "2.0", "5.0", "7.0"]
    assert lines[2].split() == ["pulse8", "1", "1.0", "1.0", "1.0"]
    assert lines[-1].split() == ["all", "3", "8.0"]


def test_a_run_without_its_command_file_or_an_empty_folder_fails(tmp_path):
    (tmp_path / "pulse8" / "tt").mkdir(parents=True)
    (tmp_path / "pulse8" / "tt" / "run.log").write_text("x")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    empty = tmp_path / "empty"
    empty.mkdir()
    assert subprocess.run([sys.executable, str(SCRIPT), str(empty)], capture_output=True).returncode != 0
