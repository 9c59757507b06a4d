# ------------------------------------------------------------------------------
# test_dac_fs.py  DAC full-scale bench on a stand-in DAC
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from swale import dac_fs, ngspice

ROOT = Path(__file__).parent.parent

# The stand-in sinks a full-scale current from iout that scales with the
# current into iref and the trim code, carries a gain error, rises by 1 % for
# each volt across vdd to iout above 1.25 V and falls by 0.01 %/K below 27 C.
STAND_IN = """* stand-in DAC
.subckt swale_dac iref code0 code1 code2 code3 code4 code5 code6 code7
+ fstrim0 fstrim1 fstrim2 fstrim3 iout vdd vss
viref iref vss 0
bcode code vss v=(v(fstrim0) + 2*v(fstrim1) + 4*v(fstrim2) + 8*v(fstrim3))/v(vdd)
bon   on   vss v=(v(code0) + v(code1) + v(code2) + v(code3) + v(code4) + v(code5) + v(code6) + v(code7))/v(vdd)
bout  iout vss i=318.75u*{gain}*i(viref)/10u*v(on)/8*(0.92 + 0.01*v(code))*(1 + 0.01*(v(vdd, iout) - 1.25))*(1 + 1e-4*(temper - 27))
.ends swale_dac
"""

DROPS = (1.25, 1.10)


def settings_for(tmp_path, gain, iref=10e-6, vdd=3.0, temp=-40.0):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "swale_dac.spice").write_text(STAND_IN.format(gain=gain))
    (tmp_path / "circuits" / "swale_dac_ref.spice").write_text("* reference inside the stand-in\n")
    (tmp_path / "header.spice").write_text(f".temp 27\n.param iref={iref}\n")
    (tmp_path / "netlist.spice").write_text("* array inside the stand-in\n")
    return {"folder": tmp_path / "run", "header": str(tmp_path / "header.spice"),
            "netlist": str(tmp_path / "netlist.spice"), "root": str(tmp_path),
            "vdd": vdd, "temp": temp, "drops": DROPS}


def drift(temp, drop):
    return (1 + 0.01 * (drop - 1.25)) * (1 + 1e-4 * (temp - 27))


@pytest.mark.parametrize("gain, code", [(1 / 1.03, 11), (1 / 0.98, 6)])
def test_trim_then_corner(tmp_path, gain, code):
    values = dac_fs.trim_and_measure(settings_for(tmp_path, gain))
    assert values["fstrim"] == code
    assert values["ifs_trim_ua"] == pytest.approx(318.75 * gain * (0.92 + 0.01 * code), rel=1e-5)
    corner = drift(-40.0, DROPS[1])
    trimmed = 318.75 * gain * (0.92 + 0.01 * code) * corner
    assert values["ifs_untrimmed_ua"] == pytest.approx(318.75 * gain * corner, rel=1e-5)
    assert values["ifs_ua"] == pytest.approx(trimmed, rel=1e-5)
    assert values["error_pct"] == pytest.approx(100 * (trimmed / 318.75 - 1), abs=1e-3)


@pytest.mark.parametrize("gain, code", [(1 / 1.03, 11), (1 / 0.98, 6)])
def test_corner_at_trim_condition_reuses_the_search(tmp_path, gain, code):
    settings = settings_for(tmp_path, gain, vdd=3.3, temp=27.0) | {"drops": (1.25, 1.25)}
    values = dac_fs.trim_and_measure(settings)
    deck = (tmp_path / "run" / "dac_fs.sp").read_text()
    assert deck.count("\nop\n") + deck.count("  op\n") == 3
    assert values["fstrim"] == code
    trimmed = 318.75 * gain * (0.92 + 0.01 * code)
    assert values["ifs_untrimmed_ua"] == pytest.approx(318.75 * gain, rel=1e-5)
    assert values["ifs_ua"] == pytest.approx(trimmed, rel=1e-5)
    assert values["error_pct"] == pytest.approx(100 * (trimmed / 318.75 - 1), abs=1e-3)
    assert values["idac_drop_v"] == pytest.approx(1.25, rel=1e-9)


def test_output_is_held_below_vdd(tmp_path):
    values = dac_fs.trim_and_measure(settings_for(tmp_path, 1.0))
    assert values["idac_drop_trim_v"] == pytest.approx(DROPS[0], rel=1e-9)
    assert values["idac_drop_v"] == pytest.approx(DROPS[1], rel=1e-9)


def test_full_scale_follows_iref(tmp_path):
    values = dac_fs.trim_and_measure(settings_for(tmp_path, 1.0, iref=5e-6))
    assert values["fstrim"] == 15
    assert values["ifs_trim_ua"] == pytest.approx(318.75 * 0.5 * 1.07, rel=1e-5)


def test_every_corner_has_a_level():
    for corner in ("tt", "ss_cold", "ff_hot"):
        trim, level = dac_fs.drops(corner)
        assert 0.9 < trim < 2.0 and 0.9 < level < 2.0


def test_unknown_corner_stops():
    with pytest.raises(SystemExit):
        dac_fs.drops("sf_hot")


def test_missing_environment_stops():
    with pytest.raises(SystemExit):
        dac_fs.settings_from({"SIGNOFF_DIR": "/tmp", "SIGNOFF_CORNER": "tt"})


def test_a_missing_array_fails(tmp_path):
    (tmp_path / "netlist.spice").write_text("* no array here\n")
    (tmp_path / "header.spice").write_text(".param iref=10u\n")
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, "-m", "swale.dac_fs"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_pct" not in done.stdout


def test_a_simulation_without_figures_fails(tmp_path):
    settings = settings_for(tmp_path, 1.0)
    (tmp_path / "circuits" / "swale_dac.spice").write_text("* no DAC here\n")
    with pytest.raises(ngspice.SimulationError):
        dac_fs.trim_and_measure(settings)
