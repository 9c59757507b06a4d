# ------------------------------------------------------------------------------
# test_balance.py  balance-trim search and charge arithmetic
# ------------------------------------------------------------------------------

import pytest

from swale import balance


def test_share_of_one_pulse():
    assert balance.share_pct(50e-15, 8) == pytest.approx(100.0)
    assert balance.share_pct(-15.9375e-15, 255) == pytest.approx(-1.0)


def test_interpolates_to_zero():
    # 0.5 % a step, zero at code 6; a low + share/slope slip would give 2
    assert balance.pick_trim(-1.0, 3.0)[0] == 6
    assert balance.pick_trim(1.0, -3.0)[0] == 6
    assert balance.pick_trim(-2.0, 2.0) == (8, 0.5)


def test_clamps_to_the_trim_range():
    assert balance.pick_trim(-10.0, -6.0)[0] == 15
    assert balance.pick_trim(10.0, 14.0)[0] == 0


def test_flat_trim_fails():
    with pytest.raises(ValueError):
        balance.pick_trim(1.0, 1.0)


def test_held_runs_set_each_trim_before_its_point():
    lines = balance.balance_bits(12, 3.3).splitlines()
    assert lines == ["alter vbal0 dc=0", "alter vbal1 dc=0", "alter vbal2 dc=3.3", "alter vbal3 dc=3.3"]


def test_pulse_edges_are_five_ns_wide():
    points = balance.edges([20], 3.3).split()
    times = [float(word[:-1]) for word in points[0::2]]
    assert times == [20.0, 20.2, 25.0, 25.2]
    assert (times[2] + times[3]) / 2 - (times[0] + times[1]) / 2 == pytest.approx(5.0)


def test_missing_environment_fails():
    with pytest.raises(SystemExit):
        balance.settings_from({"SIGNOFF_DIR": "/tmp"})


def test_corner_trains_read_their_own_windows():
    captured = {}

    def stand_in(text, folder, name):
        captured[name] = text
        return {}

    settings = {"header": "h", "netlist": "n", "root": "r", "iref": 1e-5, "folder": "f", "vdd": 3.0, "temp": -40.0}
    original = balance.ngspice.run
    balance.ngspice.run = stand_in
    try:
        balance.corner_train(settings, 255, 9, 11)
        balance.corner_train(settings, 8, 9, 11)
    finally:
        balance.ngspice.run = original
    full, low = captured["corner255"], captured["corner8"]
    assert "tran 0.5n 120n" in full and "net integ id from=15n to=115n" in full and "qup" not in full
    assert full.count("n 3.0 ") == 4
    assert "tran 0.5n 600n" in low and "net integ id from=215n to=315n" in low
    assert "qup integ id from=395n to=495n" in low and "qdn integ id from=495n to=595n" in low
    assert ".param vdd=3.0 iref=1e-05 code=255 fstrim=11 baltrim=9" in full
    assert ".param vdd=3.0 iref=1e-05 code=8 fstrim=11 baltrim=9" in low


def test_a_cold_corner_repeats_its_trains_at_85_c():
    temperatures = []

    def stand_in(settings, code, baltrim, fstrim, temp=None):
        temperatures.append((code, temp))
        charge = code * balance.UNIT * balance.WIDTH
        return {"net": 0.01 * charge * (2 if temp == 85.0 else 1), "nctl_v": 1.6, "rep_v": 1.65,
                "qup": 1.02 * charge, "qdn": -0.97 * charge}

    originals = balance.fs_trim.find_code, balance.overlap_shares, balance.corner_train
    balance.fs_trim.find_code = lambda settings: 9
    balance.overlap_shares = lambda settings, fstrim: {4: -2.0, 12: 2.0}
    balance.corner_train = stand_in
    try:
        cold = balance.measure({"vdd": 3.0, "temp": -40.0})
        temperatures_cold = list(temperatures)
        temperatures.clear()
        hot = balance.measure({"vdd": 3.6, "temp": 85.0})
    finally:
        balance.fs_trim.find_code, balance.overlap_shares, balance.corner_train = originals
    assert temperatures_cold == [(255, -40.0), (8, -40.0), (255, 85.0), (8, 85.0)]
    assert temperatures == [(255, 85.0), (8, 85.0)]
    assert cold["net255_pct"] == pytest.approx(1.0) and cold["net255_hot_pct"] == pytest.approx(2.0)
    assert cold["up8_abs_pct"] == pytest.approx(2.0) and cold["dn8_abs_hot_pct"] == pytest.approx(-3.0)
    assert "net255_hot_pct" not in hot and hot["baltrim"] == 8
