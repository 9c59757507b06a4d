# ------------------------------------------------------------------------------
# test_ngspice.py  deck runner and figure reader
# ------------------------------------------------------------------------------

import pytest

from swale import ngspice

DIVIDER = """divider
v1 top 0 3
r1 top mid 2k
r2 mid 0 1k
.control
op
let low = v(mid)
let high = v(top) - v(mid)
print low high
{extra}
.endc
.end
"""


def test_known_divider(tmp_path):
    values = ngspice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert values["low"] == pytest.approx(1.0)
    assert values["high"] == pytest.approx(2.0)
    assert (tmp_path / "divider.sp").is_file()
    assert (tmp_path / "divider.log").is_file()


def test_failed_measure_raises(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran edge when v(mid)=5\n").format(extra="")
    with pytest.raises(ngspice.SimulationError, match="edge"):
        ngspice.run(deck, tmp_path, "measure")


def test_error_line_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DIVIDER.format(extra="let wrong = v(nowhere)\nprint wrong"), tmp_path, "error")


def test_bad_netlist_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DIVIDER.replace("r2 mid 0 1k", "x2 mid 0 absent_cell"), tmp_path, "netlist")


def test_value_without_number_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="gap"):
        ngspice.run(DIVIDER.format(extra="echo gap ="), tmp_path, "gap")


def test_nothing_printed_raises(tmp_path):
    deck = DIVIDER.replace("print low high", "").format(extra="")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "silent")
