# ------------------------------------------------------------------------------
# test_fs_trim.py  full-scale trim search on a stand-in pump
# ------------------------------------------------------------------------------

import pytest

from swale import fs_trim, ngspice

# The pump's differential current is a B-source of the trim pins, with a gain
# error, a supply slope of 1 %/V and a temperature slope of 0.01 %/K. The
# mirror input sits 1.25 V below vdd at 27 C and moves by 0.2 %/K.
STAND_IN = """fs_trim stand-in
vsup  vdd 0 3.3
vmp   vgp 0 0
vmn   vgn 0 0
bidac idac 0 v=v(vdd) - 1.25*(1 + 2e-3*(temper - 27))
bcode code 0 v=(v(fstrim0) + 2*v(fstrim1) + 4*v(fstrim2) + 8*v(fstrim3))/v(vdd)
bp    0   vgp i=318.75u*{gain}*(0.92 + 0.01*v(code))*(1 + 0.01*(v(vdd) - 3.3))*(1 + 1e-4*(temper - 27))
bn    vgn 0   i=318.75u*{gain}*(0.92 + 0.01*v(code))*(1 + 0.01*(v(vdd) - 3.3))*(1 + 1e-4*(temper - 27))
rl0   fstrim0 0 1g
rl1   fstrim1 0 1g
rl2   fstrim2 0 1g
rl3   fstrim3 0 1g
{bits}
.control
{control}
.endc
.end
"""


CURRENT = "(i(vmp) - i(vmn))/2"


def simulate(tmp_path, gain, vdd=3.0, temp=-40.0):
    corner = {"vdd": vdd, "temp": temp}
    deck = STAND_IN.format(gain=gain, bits=fs_trim.trim_bits(),
                           control=fs_trim.search_text(CURRENT) + fs_trim.corner_text(corner, CURRENT))
    return ngspice.run(deck, tmp_path, "stand_in")


@pytest.mark.parametrize("gain, code", [(1 / 1.03, 11), (1 / 0.98, 6), (1.0, 8)])
def test_search_finds_the_code(tmp_path, gain, code):
    values = simulate(tmp_path, gain)
    assert values["fstrim"] == code
    assert values["ifs_trim_ua"] == pytest.approx(318.75 * gain * (0.92 + 0.01 * code), rel=1e-6)
    assert values["ifs_nominal_ua"] == pytest.approx(318.75 * gain, rel=1e-6)


def test_corner_is_measured_at_its_own_supply_and_temperature(tmp_path):
    values = simulate(tmp_path, 1 / 1.03, vdd=3.0, temp=-40.0)
    drift = (1 + 0.01 * (3.0 - 3.3)) * (1 + 1e-4 * (-40 - 27))
    trimmed = 318.75 / 1.03 * 1.03 * drift
    assert values["ifs_ua"] == pytest.approx(trimmed, rel=1e-6)
    assert values["ifs_untrimmed_ua"] == pytest.approx(318.75 / 1.03 * drift, rel=1e-6)
    assert values["error_pct"] == pytest.approx(100 * (drift - 1), rel=1e-4)


def test_mirror_input_drop_is_read_at_trim_and_at_the_corner(tmp_path):
    values = simulate(tmp_path, 1.0, vdd=3.0, temp=-40.0)
    assert values["idac_drop_trim_v"] == pytest.approx(1.25, rel=1e-6)
    assert values["idac_drop_v"] == pytest.approx(1.25 * (1 + 2e-3 * (-40 - 27)), rel=1e-6)


def test_search_aims_at_a_value_of_the_nominal_current(tmp_path):
    # aimed 3 % below 318.75 uA, the code is three steps lower
    corner = {"vdd": 3.0, "temp": -40.0}
    deck = STAND_IN.format(gain=1.0, bits=fs_trim.trim_bits(),
                           control=fs_trim.search_text(CURRENT, "0.97*ifs") + fs_trim.corner_text(corner, CURRENT))
    values = ngspice.run(deck, tmp_path, "aimed")
    assert values["fstrim"] == 5
    assert values["ifs_nominal_ua"] == pytest.approx(318.75, rel=1e-6)


@pytest.mark.parametrize("gain, code, points", [(1 / 1.03, 11, 3), (1.0, 8, 2), (1 / 1.007, 9, 2)])
def test_search_simulates_the_guess_and_one_neighbour(tmp_path, gain, code, points):
    deck = STAND_IN.format(gain=gain, bits=fs_trim.trim_bits(), control=fs_trim.search_text(CURRENT))
    values = ngspice.run(deck, tmp_path, "counted")
    assert values["fstrim"] == code
    assert (tmp_path / "counted.log").read_text().count("Doing analysis at TEMP") == points


def test_pins_start_at_the_nominal_code():
    levels = {line.split()[0]: float(line.split()[-1]) for line in fs_trim.trim_bits().splitlines() if line.startswith("vfsd")}
    assert levels == {"vfsd0": 0.0, "vfsd1": 0.0, "vfsd2": 0.0, "vfsd3": 3.3}


def test_pins_at_another_code_and_supply():
    levels = {line.split()[0]: float(line.split()[-1]) for line in fs_trim.trim_bits(11, 3.0).splitlines() if line.startswith("vfsd")}
    assert levels == {"vfsd0": 3.0, "vfsd1": 3.0, "vfsd2": 0.0, "vfsd3": 3.0}


@pytest.mark.parametrize("gain, code", [(1 / 1.07, 15), (1 / 0.92, 0), (1 / 1.095, 15)])
def test_search_reaches_both_ends(tmp_path, gain, code):
    assert simulate(tmp_path, gain)["fstrim"] == code


@pytest.mark.parametrize("value", [7.5, -1.0, 16.0])
def test_a_bad_code_is_refused(value):
    with pytest.raises(ngspice.SimulationError):
        fs_trim.check_code(value)


def test_pump_pins_hold_every_code_bit_high():
    lines = fs_trim.code_pins().splitlines()
    assert [line.split()[1:] for line in lines] == [["vdd", f"code{bit}", "1k"] for bit in range(8)]
