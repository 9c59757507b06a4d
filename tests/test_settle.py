# ------------------------------------------------------------------------------
# test_settle.py  node drift of the replica_loop operating points
# ------------------------------------------------------------------------------

import pytest

from swale import settle

HEADER = "* Intermediate Transient Solution\n* Circuit: test\n"


def write(folder, name, voltages):
    path = folder / name
    path.write_text(HEADER + "".join(f".ic v({node}) = {volts}\n" for node, volts in voltages.items()))
    return path


def test_largest_drift_and_its_node(tmp_path):
    start = settle.read(write(tmp_path, "a.ic", {"rep": 1.65, "x": 0.9, "xrep.xz": 2.0}))
    end = settle.read(write(tmp_path, "b.ic", {"rep": 1.6502, "x": 0.9, "xrep.xz": 1.9995}))
    volts, node = settle.drift(start, end)
    assert volts == pytest.approx(5e-4)
    assert node == "xrep.xz"


def test_drift_is_a_magnitude_in_both_orders(tmp_path):
    low = settle.read(write(tmp_path, "a.ic", {"rep": 1.0, "x": 2.0}))
    high = settle.read(write(tmp_path, "b.ic", {"rep": 1.001, "x": 2.0}))
    assert settle.drift(low, high) == settle.drift(high, low) == (pytest.approx(1e-3), "rep")


def test_different_nodes_fail(tmp_path):
    start = settle.read(write(tmp_path, "a.ic", {"rep": 1.0}))
    end = settle.read(write(tmp_path, "b.ic", {"sense": 1.0}))
    with pytest.raises(settle.DataError):
        settle.drift(start, end)


@pytest.mark.parametrize("text", ["", HEADER, HEADER + ".ic v(rep) = nan1\n", HEADER + ".ic v(rep) = nan\n", HEADER + "v(rep) 1.0\n"])
def test_empty_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.ic"
    path.write_text(text)
    with pytest.raises(settle.DataError):
        settle.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(settle.DataError):
        settle.read(tmp_path / "none.ic")


def test_main_prints_every_case_and_the_worst(tmp_path, monkeypatch, capsys):
    for number, case in enumerate(settle.CASES, 1):
        write(tmp_path, f"op_{case}.ic", {"rep": 1.65})
        write(tmp_path, f"end_{case}.ic", {"rep": 1.65 - number * 1e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 0
    out = capsys.readouterr().out
    for number, case in enumerate(settle.CASES, 1):
        assert f"settle_{case}_uv = {number}" in out
    assert "settle_uv = 3\n" in out


def test_main_fails_on_a_missing_case(tmp_path, monkeypatch):
    write(tmp_path, "op_nominal.ic", {"rep": 1.65})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        settle.main()
