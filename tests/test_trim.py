# ------------------------------------------------------------------------------
# test_trim.py  trim bench on a stand-in pump
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from swale import ngspice, trim

ROOT = Path(__file__).resolve().parent.parent

# The stand-in pump is a set of B-sources of the pins. The DN current is the
# code current with a gain error, a trim of 1 % a step, a supply slope of
# 1 %/V and a temperature slope of 0.01 %/K. The UP current is larger by the
# pair mismatch and moves by 0.5 % a balance step. Each side follows its pin
# level, so a 5 ns pulse with 200 ps edges carries the current for 5 ns.
PUMP = """* stand-in pump stage
rref  iref    0 1k
rcm   vcmnode 0 1k
bidac idac    0 v=v(vdd) - 1.25*(1 + 2e-3*(temper - 27))
vnctl nctl    0 1.6
vrep  rep     0 1.65
bcode code    0 v=(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7))/v(vdd)
bfs   fs      0 v=(v(fstrim0) + 2*v(fstrim1) + 4*v(fstrim2) + 8*v(fstrim3))/v(vdd)
bbal  bal     0 v=(v(baltrim0) + 2*v(baltrim1) + 4*v(baltrim2) + 8*v(baltrim3))/v(vdd)
bidn  idn     0 v=1.25u*v(code)*{gain}*(0.92 + 0.01*v(fs))*(1 + 0.01*(v(vdd) - 3.3))*(1 + 1e-4*(temper - 27))
biup  iup     0 v=v(idn)*(1 + {mismatch})*(1 + 0.005*(v(bal) - 8))
bpu   0   vgp i=v(iup)*v(up)/v(vdd)
bnu   vgn 0   i=v(iup)*v(up)/v(vdd)
bpd   vgp 0   i=v(idn)*v(dn)/v(vdd)
bnd   0   vgn i=v(idn)*v(dn)/v(vdd)
rl0   fstrim0 0 1g
"""

GAIN, MISMATCH = 1 / 1.03, 0.03


def settings_for(tmp_path, vdd=3.0, temp=-40.0, gain=GAIN, mismatch=MISMATCH):
    for folder in ("benches", "circuits"):
        (tmp_path / folder).mkdir(exist_ok=True)
    (tmp_path / "benches" / "pump_core.inc").write_text(PUMP.format(gain=gain, mismatch=mismatch))
    (tmp_path / "benches" / "pins.inc").write_text((ROOT / "benches" / "pins.inc").read_text())
    (tmp_path / "circuits" / "swale_dac.spice").write_text("* DAC inside the stand-in\n")
    (tmp_path / "header.spice").write_text(".temp 27\n.param iref=10u\n")
    (tmp_path / "netlist.spice").write_text("* array inside the stand-in\n")
    return {"folder": tmp_path / "run", "header": str(tmp_path / "header.spice"),
            "netlist": str(tmp_path / "netlist.spice"), "root": str(tmp_path),
            "vdd": vdd, "temp": temp, "iref": 10e-6}


def down(code, fstrim, vdd, temp, gain=GAIN):
    return 1.25e-6 * code * gain * (0.92 + 0.01 * fstrim) * (1 + 0.01 * (vdd - 3.3)) * (1 + 1e-4 * (temp - 27))


def up(code, fstrim, baltrim, vdd, temp, gain=GAIN, mismatch=MISMATCH):
    return down(code, fstrim, vdd, temp, gain) * (1 + mismatch) * (1 + 0.005 * (baltrim - 8))


# ==============================================================================
# Trims
# ==============================================================================

def test_full_scale_is_trimmed_on_the_down_current_for_the_mean(tmp_path):
    # DN aimed at 318.75 uA would take 11 and UP would take 8; the mean of
    # both at the nominal codes is right at 9
    figures = trim.trim_die(settings_for(tmp_path))
    assert figures["fstrim"] == 9
    assert figures["ifs_dn_trim_ua"] == pytest.approx(1e6 * down(255, 9, 3.3, 27), rel=1e-5)
    assert figures["ifs_dn_untrimmed_ua"] == pytest.approx(1e6 * down(255, 8, 3.3, 27), rel=1e-5)
    assert figures["ifs_up_untrimmed_ua"] == pytest.approx(1e6 * up(255, 8, 8, 3.3, 27), rel=1e-5)
    assert figures["idac_drop_trim_v"] == pytest.approx(1.25, rel=1e-6)


def test_balance_trim_comes_from_the_held_points(tmp_path):
    figures = trim.trim_die(settings_for(tmp_path))
    low, high = (100 * (up(255, 9, code, 3.3, 27) - down(255, 9, 3.3, 27)) / 318.75e-6 for code in (4, 12))
    assert figures["held_low_pct"] == pytest.approx(low, rel=1e-5)
    assert figures["held_high_pct"] == pytest.approx(high, rel=1e-5)
    assert figures["baltrim"] == 2
    assert figures["trim_slope_pct"] > 0


def test_a_negative_mismatch_trims_upwards(tmp_path):
    figures = trim.trim_die(settings_for(tmp_path, mismatch=-0.015))
    assert figures["baltrim"] == 11


def test_interpolates_to_zero():
    # 0.5 % a step, zero at code 6; a low + share/slope slip would give 2
    assert trim.pick_trim(-1.0, 3.0)[0] == 6
    assert trim.pick_trim(1.0, -3.0)[0] == 6
    assert trim.pick_trim(-2.0, 2.0) == (8, 0.5)


def test_clamps_to_the_trim_range():
    assert trim.pick_trim(-10.0, -6.0)[0] == 15
    assert trim.pick_trim(10.0, 14.0)[0] == 0


def test_flat_trim_fails():
    with pytest.raises(ValueError):
        trim.pick_trim(1.0, 1.0)


def test_share_of_one_pulse():
    assert trim.share_pct(50e-15, 8) == pytest.approx(100.0)
    assert trim.share_pct(-15.9375e-15, 255) == pytest.approx(-1.0)


def test_balance_pins_follow_the_code():
    lines = trim.balance_bits(12, 3.3).splitlines()
    assert lines == ["alter vbal0 dc=0", "alter vbal1 dc=0", "alter vbal2 dc=3.3", "alter vbal3 dc=3.3"]


# ==============================================================================
# Shipped state
# ==============================================================================

def test_shipped_full_scale_is_the_mean_of_both_sides(tmp_path):
    figures = trim.shipped(settings_for(tmp_path), 11, 6)
    mean = (up(255, 11, 6, 3.0, -40) + down(255, 11, 3.0, -40)) / 2
    assert figures["fs_ua"] == pytest.approx(mean * 1e6, rel=1e-6)
    assert figures["fs_error_pct"] == pytest.approx(100 * (mean / 318.75e-6 - 1), abs=1e-4)
    assert figures["fs_up_ua"] == pytest.approx(1e6 * up(255, 11, 6, 3.0, -40), rel=1e-6)
    assert figures["fs_dn_ua"] == pytest.approx(1e6 * down(255, 11, 3.0, -40), rel=1e-6)
    assert figures["idac_drop_v"] == pytest.approx(1.25 * (1 + 2e-3 * (-40 - 27)), rel=1e-6)


def test_up_current_at_the_nominal_balance_code_is_printed_beside_it(tmp_path):
    figures = trim.shipped(settings_for(tmp_path), 11, 6)
    nominal = up(255, 11, 8, 3.0, -40)
    assert figures["fs_up_baltrim8_error_pct"] == pytest.approx(100 * (nominal / 318.75e-6 - 1), abs=1e-4)
    assert figures["fs_up_baltrim8_error_pct"] - figures["fs_error_pct"] == pytest.approx(
        100 * (nominal - (up(255, 11, 6, 3.0, -40) + down(255, 11, 3.0, -40)) / 2) / 318.75e-6, abs=1e-4)


def test_at_the_nominal_balance_code_the_up_point_serves_both(tmp_path):
    figures = trim.shipped(settings_for(tmp_path), 11, 8)
    assert figures["fs_up_baltrim8_error_pct"] == pytest.approx(100 * (figures["fs_up_ua"] / 318.75 - 1))
    assert "fs_up_baltrim8" not in (tmp_path / "run" / "shipped.sp").read_text()


def test_a_cold_corner_reads_its_die_again_at_85_c(tmp_path):
    figures = trim.shipped(settings_for(tmp_path), 11, 6)
    mean = (up(255, 11, 6, 3.0, 85) + down(255, 11, 3.0, 85)) / 2
    assert figures["fs_hot_ua"] == pytest.approx(mean * 1e6, rel=1e-6)
    assert figures["fs_error_hot_pct"] != pytest.approx(figures["fs_error_pct"])


def test_at_the_trim_condition_the_search_gives_the_down_current(tmp_path):
    settings = settings_for(tmp_path, vdd=3.3, temp=27.0)
    figures = trim.shipped(settings, 11, 6, down_at_trim=300.0)
    assert figures["fs_dn_ua"] == 300.0
    assert figures["fs_ua"] == pytest.approx((1e6 * up(255, 11, 6, 3.3, 27) + 300.0) / 2, rel=1e-6)
    assert "fs_dn_ua" not in (tmp_path / "run" / "shipped.sp").read_text()


def test_away_from_the_trim_condition_the_down_current_is_measured(tmp_path):
    figures = trim.shipped(settings_for(tmp_path), 11, 6, down_at_trim=300.0)
    assert figures["fs_dn_ua"] == pytest.approx(1e6 * down(255, 11, 3.0, -40), rel=1e-6)
    assert figures["fs_dn_hot_ua"] == pytest.approx(1e6 * down(255, 11, 3.0, 85), rel=1e-6)


def test_a_hot_corner_reads_one_temperature(tmp_path):
    figures = trim.shipped(settings_for(tmp_path, vdd=3.6, temp=85.0), 11, 6, nominal_too=False)
    assert "fs_hot_ua" not in figures and "fs_up_baltrim8_error_pct" not in figures
    mean = (up(255, 11, 6, 3.6, 85) + down(255, 11, 3.6, 85)) / 2
    assert figures["fs_ua"] == pytest.approx(mean * 1e6, rel=1e-6)


# ==============================================================================
# Trains and the whole bench
# ==============================================================================

def test_trains_read_net_charge_and_single_pulses(tmp_path):
    settings = settings_for(tmp_path, vdd=3.6, temp=85.0)
    figures = trim.trains(settings, 11, 10, 85.0)
    net = (up(255, 11, 10, 3.6, 85) - down(255, 11, 3.6, 85)) / (255 * 1.25e-6)
    assert figures["net255_pct"] == pytest.approx(100 * net, rel=1e-3)
    assert figures["net8_pct"] == pytest.approx(100 * net, rel=1e-3)
    assert figures["up8_abs_pct"] == pytest.approx(100 * (up(8, 11, 10, 3.6, 85) / 10e-6 - 1), abs=1e-3)
    assert figures["dn8_abs_pct"] == pytest.approx(100 * (down(8, 11, 3.6, 85) / 10e-6 - 1), abs=1e-3)
    assert figures["servo8_mv"] == pytest.approx(50.0)


def test_whole_bench_at_a_cold_corner(tmp_path):
    figures = trim.measure(settings_for(tmp_path))
    assert (figures["fstrim"], figures["baltrim"]) == (9, 2)
    for name in ("fs_error_pct", "fs_error_hot_pct", "net255_pct", "net255_hot_pct", "net8_hot_pct",
                 "servo8_hot_mv", "fs_up_baltrim8_error_hot_pct"):
        assert name in figures
    assert figures["net8_hot_pct"] != pytest.approx(figures["net8_pct"])


def test_the_hot_code_8_train_stops_after_its_pairs(tmp_path):
    figures = trim.measure(settings_for(tmp_path))
    assert "up8_abs_hot_pct" not in figures and "dn8_abs_hot_pct" not in figures
    hot = (tmp_path / "run" / "trains_hot.sp").read_text()
    assert "tran 0.5n 320n 0 5n" in hot and "q_up" not in hot
    assert "tran 0.5n 600n 0 5n" in (tmp_path / "run" / "trains.sp").read_text()


def test_the_code_8_train_runs_first_with_the_train_step_control(tmp_path):
    trim.measure(settings_for(tmp_path))
    text = (tmp_path / "run" / "trains.sp").read_text()
    control = text[text.index(".control"):]
    assert "code=8 " in text
    assert control.index("option itl2=15 trtol=3") < control.index("tran 0.5n 600n 0 5n")
    assert control.index("tran 0.5n 600n 0 5n") < control.index("alter vcode7") < control.index("tran 0.5n 120n 0 5n")


def test_missing_environment_fails():
    with pytest.raises(SystemExit):
        trim.settings_from({"SIGNOFF_DIR": "/tmp"})


def test_the_code_255_train_runs_at_code_255(tmp_path):
    settings = settings_for(tmp_path, vdd=3.6, temp=85.0)
    values = ngspice.run(trim.trains_text(settings, 11, 10, 85.0), tmp_path / "run", "trains")
    assert values["net255"] == pytest.approx(
        (up(255, 11, 10, 3.6, 85) - down(255, 11, 3.6, 85)) * 5e-9, rel=1e-3)
    assert values["net8"] == pytest.approx((up(8, 11, 10, 3.6, 85) - down(8, 11, 3.6, 85)) * 5e-9, rel=1e-3)
