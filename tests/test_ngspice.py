# ------------------------------------------------------------------------------
# test_ngspice.py  deck runner and figure reader
# ------------------------------------------------------------------------------

from pathlib import Path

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


def test_name_printed_twice_raises(tmp_path):
    deck = DIVIDER.format(extra="op\nlet low = v(top)\nprint low")
    with pytest.raises(ngspice.SimulationError, match="low was printed twice"):
        ngspice.run(deck, tmp_path, "twice")


def test_measure_and_print_of_one_name_raises(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran mid_level find v(mid) at=5n\n").format(
        extra="print mid_level")
    with pytest.raises(ngspice.SimulationError, match="mid_level was printed twice"):
        ngspice.run(deck, tmp_path, "measure_twice")


def test_vector_missing_from_the_plot_raises(tmp_path):
    deck = DIVIDER.format(extra="op\nprint low")
    with pytest.raises(ngspice.SimulationError, match="not available"):
        ngspice.run(deck, tmp_path, "missing")


def test_nothing_printed_raises(tmp_path):
    deck = DIVIDER.replace("print low high", "").format(extra="")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "silent")


def test_transient_fallback_is_refused(tmp_path):
    deck = """fallback
v1 top 0 3
r1 top mid 2k
r2 mid 0 1k
c1 mid 0 1p
.control
optran 0 0 0 1n 100n 0
op
let low = v(mid)
print low
.endc
.end
"""
    with pytest.raises(ngspice.SimulationError, match="fallback"):
        ngspice.run(deck, tmp_path, "fallback")
    assert ngspice.run(deck.replace("optran 0 0 0 1n 100n 0\n", ""), tmp_path, "direct")["low"] == pytest.approx(1.0)


# ==============================================================================
# Warm start
# ==============================================================================

WRNODEV = """* Intermediate Transient Solution
* Circuit: * noise bench
* Recorded at simulation time: 0
.ic v(vdd) = 3
.ic v(xsteer.np1) = 1.81547
.ic v(xbias.du) = 2.4
.ic v(vcmnode) = -0.0125
"""


def test_ic_lines_become_nodesets():
    lines = ngspice.nodesets(WRNODEV).splitlines()
    assert lines == [".nodeset v(vdd)=3", ".nodeset v(xsteer.np1)=1.81547", ".nodeset v(xbias.du)=2.4",
                     ".nodeset v(vcmnode)=-0.0125"]


def test_inner_nodes_in_skip_are_left_out():
    lines = ngspice.nodesets(WRNODEV, {"du", "vdd"}).splitlines()
    assert lines == [".nodeset v(vdd)=3", ".nodeset v(xsteer.np1)=1.81547", ".nodeset v(vcmnode)=-0.0125"]


def test_garbled_wrnodev_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.nodesets(WRNODEV + ".ic v(rep) 1.5\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.nodesets(WRNODEV + ".ic v(rep) = one\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.nodesets("* Recorded at simulation time: 0\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.warm_nodesets(Path("/nonexistent/nominal.ic"))


def test_rppd_only_nodes_of_a_divider(tmp_path):
    (tmp_path / "cell.spice").write_text("""* cell
.subckt cell top bottom tap vss
xr1  top   mid1 vss rppd w=0.5u l=10u
xr2  mid1  tap  vss rppd w=0.5u l=10u $ tap is a port
xr3  tap   mid2 vss rppd w=0.5u l=10u
xm1  mid2  mid2 bottom bottom sg13_hv_nmos w=1u l=1u
cx   mid3  vss  1p
xr4  mid3  bottom vss rppd w=0.5u l=10u
.ends cell
""")
    assert ngspice.rppd_only_nodes(tmp_path) == {"mid1"}


def test_project_divider_nodes_are_found():
    assert {"du", "dl"} <= ngspice.rppd_only_nodes()


def test_corner_settings_are_numbers_and_a_missing_one_stops():
    environment = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                   "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "-40", "SIGNOFF_IREF": "9.7e-06"}
    settings = ngspice.corner_settings(environment, "balance")
    assert (settings["vdd"], settings["temp"], settings["iref"]) == (3.0, -40.0, 9.7e-6)
    assert settings["folder"] == Path("/tmp/run")
    del environment["SIGNOFF_IREF"]
    with pytest.raises(SystemExit, match="SIGNOFF_IREF"):
        ngspice.corner_settings(environment, "balance")
