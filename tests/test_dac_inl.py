# ------------------------------------------------------------------------------
# test_dac_inl.py  INL from bit currents
# ------------------------------------------------------------------------------

import pytest

from swale import dac_inl

LSB = 1.25e-6


def sweep(bits):
    """{label: current} that the table's rows read from a DAC with these bit currents."""
    full = sum(bits)
    return {"full": full} | {f"bit{bit}": full - bits[bit] for bit in range(8)}


def test_table_clears_one_bit_a_row():
    rows = dac_inl.table()
    assert [row[1] for row in rows] == [255, 254, 253, 251, 247, 239, 223, 191, 127]
    assert {row[2:] for row in rows} == {(8, 8, 1, 0)}


def test_ideal_bits_give_no_error():
    bits = [LSB * (1 << bit) for bit in range(8)]
    assert dac_inl.bit_currents(sweep(bits)) == pytest.approx(bits)
    values = dac_inl.figures(bits)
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


def test_a_bit_that_does_not_add_current_fails():
    bits = [LSB * (1 << bit) for bit in range(8)]
    currents = sweep(bits)
    currents["bit2"] = currents["full"]
    with pytest.raises(ValueError):
        dac_inl.bit_currents(currents)
    del currents["bit2"]
    with pytest.raises(KeyError):
        dac_inl.bit_currents(currents)


def test_missing_environment_fails():
    with pytest.raises(SystemExit):
        dac_inl.settings_from({"SIGNOFF_DIR": "/tmp"})
