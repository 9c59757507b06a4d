# ------------------------------------------------------------------------------
# test_replica_loop.py  decks and figures of the replica_loop bench
# ------------------------------------------------------------------------------

import pytest

from swale import ngspice, replica_loop, settle

SETTINGS = {"folder": "/tmp/replica", "header": "/tmp/replica/header.spice",
            "netlist": "/tmp/replica/cells.spice", "root": "/work/main"}

WRNODEV = """* Intermediate Transient Solution
* Circuit: replica_loop: swale_repbuf loop gain with the steering cell on rep
* Recorded at simulation time: 0
.ic v(vdd) = 3.3
.ic v(vgx) = 1.65
.ic v(rep) = 1.64934
.ic v(xrep.x) = 2.16627
"""


def write(folder, name, voltages):
    text = "* Intermediate Transient Solution\n"
    (folder / name).write_text(text + "".join(f".ic v({node}) = {volts}\n" for node, volts in voltages.items()))


# ==============================================================================
# Decks
# ==============================================================================

def test_second_deck_holds_the_nodesets_and_three_cases():
    text = replica_loop.deck(SETTINGS, ".nodeset v(xrep.x)=2.16627", replica_loop.cases_text("1e-4"))
    assert ".nodeset v(xrep.x)=2.16627" in text
    assert ".nodeset v(rep)={vdd/2}" not in text
    for case, current in (("nominal", "0"), ("sink", "50u"), ("source", "-50u")):
        assert f"alter imis dc = {current}\noption reltol=1e-6\nop\nwrnodev op_{case}.ic\n" in text
        assert f"option reltol=1e-4\ntran 100n 5u\nwrnodev end_{case}.ic" in text
    assert text.count("ac dec 20 100 1g") == 3
    assert 'echo "pm_deg = $&pm_deg"' in text


def test_both_stages_share_the_circuit():
    first = replica_loop.deck(SETTINGS, replica_loop.COLD_NODESETS, replica_loop.START_CONTROL)
    second = replica_loop.deck(SETTINGS, ".nodeset v(rep)=1.65", replica_loop.cases_text("1e-4"))
    circuit = first.split(replica_loop.COLD_NODESETS)[0]
    assert second.startswith(circuit)
    assert ".option klu" in circuit
    assert f"wrnodev {replica_loop.START}" in first


def test_reltol_comes_from_the_header():
    assert replica_loop.header_reltol(".option seed=1 method=gear reltol=1e-4\n.temp 27\n") == "1e-4"
    assert replica_loop.header_reltol(".options klu\n") == replica_loop.DEFAULT_RELTOL


def test_temperature_comes_from_the_header():
    assert replica_loop.header_temp("* sf_cold_lowv\n.temp 27\n.temp -40\n.param vdd=3.0\n") == -40


@pytest.mark.parametrize("text", [".option seed=1 reltol=1e-4\n", ".temp -40C\n", ".temp nan\n"])
def test_missing_or_garbled_temperature_fails(text):
    with pytest.raises(ngspice.SimulationError):
        replica_loop.header_temp(text)


def test_walk_steps_down_to_the_corner():
    assert replica_loop.walk_control(-40).startswith("dc temp 85 -40 -5.0\n")
    assert replica_loop.walk_control(-37).startswith("dc temp 85 -37 -4.88\n")
    assert f"wrnodev {replica_loop.WALK}" in replica_loop.walk_control(27)
    with pytest.raises(ngspice.SimulationError):
        replica_loop.walk_control(85)


# ==============================================================================
# Hand-over
# ==============================================================================

def test_nodesets_leave_out_nodes_held_only_by_sources(tmp_path):
    (tmp_path / replica_loop.START).write_text(WRNODEV)
    lines = replica_loop.start_nodesets(tmp_path).splitlines()
    assert lines == [".nodeset v(vdd)=3.3", ".nodeset v(rep)=1.64934", ".nodeset v(xrep.x)=2.16627"]


@pytest.mark.parametrize("text", ["* Recorded at simulation time: 0\n", WRNODEV + ".ic v(rep) 1.5\n",
                                  WRNODEV + ".ic v(rep) = nan\n"])
def test_garbled_wrnodev_fails(tmp_path, text):
    (tmp_path / replica_loop.START).write_text(text)
    with pytest.raises(ngspice.SimulationError):
        replica_loop.start_nodesets(tmp_path)


def test_missing_wrnodev_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        replica_loop.start_nodesets(tmp_path)


def fake_run(calls, first_log):
    """An ngspice.run that writes what the decks ask for and fails the cold start with first_log."""
    def run(text, folder, name):
        calls.append((name, text))
        (folder / f"{name}.log").write_text(first_log if name == "replica_start" else "")
        if name == "replica_start" and first_log:
            raise ngspice.SimulationError("replica_start failed")
        for file in (replica_loop.START, replica_loop.WALK):
            if f"wrnodev {file}" in text:
                (folder / file).write_text(WRNODEV)
        return {"rep_offset_mv": -0.0337919}
    return run


def test_only_a_fallback_starts_the_walk(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp -40\n")
    settings = SETTINGS | {"folder": tmp_path, "header": tmp_path / "header.spice"}
    calls, log = [], "Note: Starting source stepping\nNote: Transient op started\n"
    monkeypatch.setattr(ngspice, "run", fake_run(calls, log))
    nodesets, offset = replica_loop.start(settings)
    assert [name for name, _ in calls] == ["replica_start", "replica_walk", "replica_restart"]
    assert "dc temp 85 -40 -5.0" in calls[1][1]
    assert ".nodeset v(xrep.x)=2.16627" in calls[2][1] and ".nodeset v(vgx)" not in calls[2][1]
    assert nodesets.splitlines()[-1] == ".nodeset v(xrep.x)=2.16627" and offset == -0.0337919


@pytest.mark.parametrize("log", ["", "Error: no such vector rep\n"])
def test_no_walk_without_a_fallback(tmp_path, monkeypatch, log):
    settings = SETTINGS | {"folder": tmp_path}
    calls = []
    monkeypatch.setattr(ngspice, "run", fake_run(calls, log))
    if log:
        with pytest.raises(ngspice.SimulationError):
            replica_loop.start(settings)
    else:
        replica_loop.start(settings)
    assert [name for name, _ in calls] == ["replica_start"]


def test_missing_log_shows_no_fallback(tmp_path):
    assert not replica_loop.fell_back(tmp_path / "replica_start.log")


def test_both_runs_must_find_the_same_nominal_point():
    replica_loop.check_same_point(-0.0295484, -0.0295491)
    with pytest.raises(ngspice.SimulationError):
        replica_loop.check_same_point(-0.0295484, 0.8)


def test_missing_environment_fails():
    with pytest.raises(SystemExit):
        replica_loop.settings_from({"SIGNOFF_DIR": "/tmp"})


# ==============================================================================
# Figures
# ==============================================================================

def test_settle_figures_of_known_files(tmp_path):
    for number, case in enumerate(settle.CASES, 1):
        write(tmp_path, f"op_{case}.ic", {"rep": 1.65, "xrep.x": 2.3})
        write(tmp_path, f"end_{case}.ic", {"rep": 1.65, "xrep.x": 2.3 + number * 2e-5})
    drifts = replica_loop.settling(tmp_path)
    assert drifts["sink"] == (pytest.approx(4e-5), "xrep.x")
    values = dict.fromkeys(replica_loop.FIGURES, 1.0)
    lines = replica_loop.report(values, drifts).splitlines()
    assert lines[len(replica_loop.FIGURES):] == [
        "settle_nominal_uv = 20", "settle_nominal_node: xrep.x",
        "settle_sink_uv = 40", "settle_sink_node: xrep.x",
        "settle_source_uv = 60", "settle_source_node: xrep.x",
        "settle_uv = 60"]
    assert [line.split(" = ")[0] for line in lines[:len(replica_loop.FIGURES)]] == list(replica_loop.FIGURES)


def test_missing_case_fails(tmp_path):
    write(tmp_path, "op_nominal.ic", {"rep": 1.65})
    write(tmp_path, "end_nominal.ic", {"rep": 1.65})
    with pytest.raises(settle.DataError):
        replica_loop.settling(tmp_path)


def test_main_exits_on_a_failed_run(tmp_path, monkeypatch):
    def fail(settings):
        raise ngspice.SimulationError("an operating point took ngspice's transient fallback")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(replica_loop, "start", fail)
    with pytest.raises(SystemExit, match="fallback"):
        replica_loop.main()
