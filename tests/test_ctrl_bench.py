# ------------------------------------------------------------------------------
# test_ctrl_bench.py  log reader and runs of the control-logic testbenches
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from swale import ctrl_bench

CASES = Path(__file__).resolve().parent / "cases"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def log(name):
    return (CASES / name).read_text()


# ==============================================================================
# Log reader
# ==============================================================================

def test_failure_count_is_read():
    assert ctrl_bench.parse(log("ctrl_bench_three.log"), "failures") == 3


def test_unknown_count_is_read():
    assert ctrl_bench.parse(log("ctrl_bench_reset.log"), "reset_unknowns") == 16


def test_other_figure_is_not_taken():
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse(log("ctrl_bench_reset.log"), "failures")


@pytest.mark.parametrize("name", ["ctrl_bench_cut.log", "ctrl_bench_garbled.log", "ctrl_bench_twice.log"])
def test_missing_garbled_or_repeated_line_fails(name):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse(log(name), "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = -1", "failures = 1.5", "failures: 0"])
def test_line_without_a_count_fails(line):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse(f"bench: done\n{line}\n", "failures")


# ==============================================================================
# Runs
# ==============================================================================

@needs_icarus
def test_clean_design_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_bench.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknowns = 0"]


@needs_icarus
def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ctrl_bench, "DESIGN", CASES / "ctrl_bench_broken.sv")
    with pytest.raises(SystemExit) as stop:
        ctrl_bench.main()
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        ctrl_bench.main()
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out
