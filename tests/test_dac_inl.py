# ------------------------------------------------------------------------------
# test_dac_inl.py  INL from bit currents
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from swale import dac_inl, model

LSB = 1.25e-6


def flat(fraction):
    return 1.0


def mirror(fraction):
    """A steer mirror 0.45 % strong at code 8 and 0.1 % at mid-scale, against code 255."""
    return (1 + 0.002 / (0.3 + fraction)) / (1 + 0.002 / 1.3)


def sweep(bits, gain=flat):
    """{label: current} that the table's rows read from a DAC with these bit currents, through a gain."""
    def current(code):
        summed = sum(weight for bit, weight in enumerate(bits) if code >> bit & 1)
        return summed * gain(summed / sum(bits))
    return {row[0]: current(row[1]) for row in dac_inl.table()}


def direct_inl(bits, gain=flat):
    summed = model.dac_current(bits, np.arange(256))
    return model.endpoint_inl(summed * np.array([gain(level) for level in summed / summed[255]]))


def test_table_clears_one_bit_a_row_then_reads_the_gain_codes():
    rows = dac_inl.table()
    assert [row[1] for row in rows] == [255, 254, 253, 251, 247, 239, 223, 191, 127, 8, 32, 64, 128, 192]
    assert {row[2:] for row in rows} == {(8, 8, 1, 0)}
    assert len({row[0] for row in rows}) == len(rows)


def test_ideal_bits_give_no_error():
    bits = [LSB * (1 << bit) for bit in range(8)]
    assert dac_inl.bit_currents(sweep(bits)) == pytest.approx(bits)
    found, gain = dac_inl.gain_fit(sweep(bits))
    assert found == pytest.approx(bits, rel=1e-9)
    assert np.max(np.abs(gain)) < 1e-9
    values = dac_inl.figures(found, gain)
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["lsb_ua"] == pytest.approx(1.25)
    assert values["ifs_ua"] == pytest.approx(318.75)
    assert values["i8_ua"] == pytest.approx(10.0)


def test_major_carry_error():
    # bit 7 one LSB light: code 128 carries 127 LSB, the same as code 127
    bits = [LSB * (1 << bit) for bit in range(8)]
    bits[7] -= LSB
    values = dac_inl.figures(bits)
    assert values["lsb_ua"] == pytest.approx(1.25 * 246 / 247)
    assert values["inl_code"] == 128
    assert values["inl_lsb"] == pytest.approx(127 / 246)
    assert values["dnl_code"] == 128
    assert values["dnl_lsb"] == pytest.approx(1.0)


def endpoint_worst(bits):
    """Worst endpoint INL code and magnitude, summed code by code."""
    current = [sum(bits[bit] for bit in range(8) if code >> bit & 1) for code in range(256)]
    step = (current[255] - current[8]) / 247
    errors = {code: (current[code] - current[8]) / step - (code - 8) for code in range(8, 256)}
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, abs(errors[code])


def test_worst_in_both_orders():
    ideal = [LSB * (1 << bit) for bit in range(8)]
    first = list(ideal)
    first[6] += 0.6 * LSB
    first[4] -= 0.3 * LSB
    second = list(ideal)
    second[6] += 0.3 * LSB
    second[4] -= 0.6 * LSB
    found = []
    for bits in (first, second):
        values = dac_inl.figures(bits)
        code, worst = endpoint_worst(bits)
        assert (values["inl_code"], values["inl_lsb"]) == (code, pytest.approx(worst))
        found.append(code)
    assert found[0] != found[1]


def test_mirror_gain_is_followed():
    bits = [LSB * (1 << bit) * (1 + 0.01 * (-1) ** bit) for bit in range(8)]
    direct = direct_inl(bits, mirror)
    worst = int(np.argmax(np.abs(direct)))
    values = dac_inl.figures(*dac_inl.gain_fit(sweep(bits, mirror)))
    assert values["inl_lsb"] == pytest.approx(abs(direct[worst]), abs=0.01)
    assert abs(values["inl_code"] - (8 + worst)) <= 2

    # the bits alone read the same transfer 0.1 LSB off
    alone = dac_inl.figures(dac_inl.bit_currents(sweep(bits, mirror)))
    assert abs(alone["inl_lsb"] - abs(direct[worst])) > 0.1


def test_a_bit_that_does_not_add_current_fails():
    bits = [LSB * (1 << bit) for bit in range(8)]
    currents = sweep(bits)
    currents["bit2"] = currents["full"]
    with pytest.raises(ValueError):
        dac_inl.bit_currents(currents)
    del currents["bit2"]
    with pytest.raises(KeyError):
        dac_inl.bit_currents(currents)


def test_missing_or_garbled_gain_codes_fail():
    bits = [LSB * (1 << bit) for bit in range(8)]
    currents = sweep(bits, mirror)
    currents["code64"] = float("nan")
    with pytest.raises(ValueError):
        dac_inl.gain_fit(currents)
    del currents["code64"]
    with pytest.raises(KeyError):
        dac_inl.gain_fit(currents)


def test_missing_environment_fails():
    with pytest.raises(SystemExit):
        dac_inl.settings_from({"SIGNOFF_DIR": "/tmp"})
