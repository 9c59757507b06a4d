# ------------------------------------------------------------------------------
# test_model_bench.py  pin table and sweep reading of the model bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from swale import model, model_bench, ngspice

ROWS = model_bench.table()
BITS = [1.25e-6 * 2 ** bit * (1 + 0.01 * bit) for bit in range(8)]
BASE, LEGS = 9.2e-6, [0.1e-6, 0.2e-6, 0.4e-6, 0.8e-6]


def currents_of(row):
    """Pump current and trim-device currents that a linear circuit gives for a row."""
    label, code, fstrim, baltrim, up, dn = row
    current = sum(weight for bit, weight in enumerate(BITS) if code >> bit & 1)
    if up and dn:
        current = (baltrim - 8) * 0.005 * model.FULL_SCALE - 0.001 * model.FULL_SCALE
    elif dn:
        current = -0.99 * current
    legs = [leg if fstrim >> bit & 1 else 0.0 for bit, leg in enumerate(LEGS)]
    return [current, BASE, *legs]


def write_sweep(path, rows=ROWS, garble=None, sub_steps=1):
    """The sweep as wrdata writes it, with each row's currents at its free point and zeros elsewhere."""
    lines = []
    last = 3 * len(rows) - 1
    for step in range(last * sub_steps + 1):
        point = step / sub_steps
        index, phase = divmod(point, 3)
        values = currents_of(rows[int(index)]) if phase == 2 else [0.0] * 6
        lines.append(" ".join(f"{point:.10e} {value:.10e}" for value in values))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_changes_the_trim_once_and_last():
    trims = [row[2] for row in ROWS]
    assert trims[-1] == 15 and set(trims[:-1]) == {8}
    assert [row[0] for row in ROWS[1:9]] == [f"bit{bit}" for bit in range(8)]
    assert all(row[1] == 255 - (1 << bit) for bit, row in enumerate(ROWS[1:9]))
    assert [row[1] for row in ROWS if row[0].startswith("code")] == list(model.GAIN_CODES)


def test_pin_levels_follow_the_row():
    row = ("x", 0b10100101, 0b1001, 0b0110, 1, 0)
    assert [model_bench.pin_level(row, f"code{bit}") for bit in range(8)] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert [model_bench.pin_level(row, f"fstrim{bit}") for bit in range(4)] == [1, 0, 0, 1]
    assert [model_bench.pin_level(row, f"baltrim{bit}") for bit in range(4)] == [0, 1, 1, 0]
    assert (model_bench.pin_level(row, "up"), model_bench.pin_level(row, "dn")) == (1, 0)


def test_steps_hold_the_last_row_then_change():
    rows = [("a", 8, 8, 8, 1, 0), ("b", 16, 8, 8, 1, 0)]
    points = model_bench.steps(rows, lambda row: row[1])
    assert points == "0, 8, 1, 8, 2, 8, 3, 8, 4, 16, 5, 16"


def test_steps_jump_on_the_last_sub_step():
    rows = [("a", 8, 8, 8, 1, 0), ("b", 16, 8, 8, 1, 0)]
    points = model_bench.steps(rows, lambda row: row[1], jump=0.125)
    assert points == "0, 8, 0.875, 8, 1, 8, 2, 8, 3, 8, 3.875, 8, 4, 16, 5, 16"


def test_deck_ramps_the_code_pins_alone(tmp_path):
    settings = {"header": "h.spice", "netlist": "n.spice", "root": str(tmp_path), "iref": 10e-6}
    text = model_bench.deck(settings, ROWS, [(27.0, 3.3, "trim.txt")], sub_steps=8)
    assert "dc vstep 0 53 0.125" in text
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("b")}
    assert all(".875," not in lines[f"bcode{bit}"] for bit in range(8))
    assert "6.875, 1, 7, 1," in lines["bup"] and "42.875, 1, 43, 0," in lines["bup"]
    single = model_bench.deck(settings, ROWS, [(27.0, 3.3, "trim.txt")])
    assert "dc vstep 0 53 1\n" in single and ".875" not in single


def test_free_points_of_a_sub_stepped_sweep(tmp_path):
    path = write_sweep(tmp_path / "s.txt", sub_steps=8)
    figures = model_bench.block_figures(model_bench.read_sweep(path, ROWS, 8))
    assert figures["bits"] == pytest.approx(BITS, rel=1e-9)
    assert figures["legs"] == pytest.approx(LEGS)
    with pytest.raises(ngspice.SimulationError):
        model_bench.read_sweep(path, ROWS)


def test_bits_legs_and_nets_from_a_sweep(tmp_path):
    figures = model_bench.block_figures(model_bench.read_sweep(write_sweep(tmp_path / "s.txt"), ROWS))
    assert figures["bits"] == pytest.approx(BITS, rel=1e-9)
    assert figures["base"] == pytest.approx(BASE)
    assert figures["legs"] == pytest.approx(LEGS)
    # held at baltrim 4 and 12: -2.1 % and +1.9 % of one pulse
    assert figures["nets"] == pytest.approx((-2.1, 1.9))
    # DN alone reads positive, and a linear pump has no gain over the total current
    assert figures["down"] == pytest.approx(0.99 * sum(BITS), rel=1e-9)
    assert figures["gain"] == pytest.approx([0.0] * model.GAIN_ORDER, abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        model_bench.read_sweep(tmp_path / "none.txt", ROWS)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        model_bench.read_sweep(write_sweep(tmp_path / "s.txt", garble=5), ROWS)


def test_short_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "s.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(ngspice.SimulationError):
        model_bench.read_sweep(path, ROWS)


def test_sweep_of_another_table_fails(tmp_path):
    path = write_sweep(tmp_path / "s.txt")
    data = np.loadtxt(path)
    data[:, 0::2] += 1
    np.savetxt(path, data)
    with pytest.raises(ngspice.SimulationError):
        model_bench.read_sweep(path, ROWS)
