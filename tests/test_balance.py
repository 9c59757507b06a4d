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


def test_refine_steps_towards_zero():
    assert balance.refine(8, 0.4, 0.5) == 7
    assert balance.refine(8, -0.4, 0.5) == 9
    assert balance.refine(8, 0.4, -0.5) == 9
    assert balance.refine(8, 0.2, 0.5) == 8
    assert balance.refine(15, -0.4, 0.5) == 15


def test_refine_takes_as_many_steps_as_the_slope_gives():
    assert balance.refine(8, 1.2, 0.5) == 6
    assert balance.refine(8, -1.2, 0.5) == 10
    assert balance.refine(8, 1.2, -0.5) == 10
    assert balance.refine(1, 2.0, 0.5) == 0


def test_pulse_edges_are_five_ns_wide():
    points = balance.edges([20], 3.3).split()
    times = [float(word[:-1]) for word in points[0::2]]
    assert times == [20.0, 20.2, 25.0, 25.2]
    assert (times[2] + times[3]) / 2 - (times[0] + times[1]) / 2 == pytest.approx(5.0)


def test_missing_environment_fails():
    with pytest.raises(SystemExit):
        balance.settings_from({"SIGNOFF_DIR": "/tmp"})
