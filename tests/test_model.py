# ------------------------------------------------------------------------------
# test_model.py  known answers of the pump model
# ------------------------------------------------------------------------------

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from swale import model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LSB = model.LSB
IDEAL_BITS = [LSB * 2 ** bit for bit in range(8)]
NOMINAL_LEGS = [1.0, 2.0, 4.0, 8.0]


def by_code(bits):
    currents = np.zeros(256)
    currents[8:] = model.dac_current(bits, np.arange(8, 256))
    return currents


# ==============================================================================
# DAC and INL
# ==============================================================================

def test_code_is_the_sum_of_its_bits():
    bits = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7]
    assert model.dac_current(bits, 0) == 0
    assert model.dac_current(bits, 5) == pytest.approx(101.0)
    assert model.dac_current(bits, 255) == pytest.approx(11111111.0)
    assert model.dac_current(bits, [128, 3]) == pytest.approx([1e7, 11.0])
    assert model.dac_current(IDEAL_BITS, 255) == pytest.approx(model.FULL_SCALE)


def test_heavy_msb_gives_a_known_inl():
    # Bit 7 is 0.5 LSB heavy. The endpoint step is 247.5/247 LSB, so the INL is
    # -0.5 (c - 8)/247.5 below code 128 and 0.5 (255 - c)/247.5 from it on,
    # -0.2404 at code 127 and +0.2566 at code 128.
    bits = IDEAL_BITS[:7] + [128.5 * LSB]
    inl = model.endpoint_inl(by_code(bits))
    codes = np.arange(8, 256)
    expected = np.where(codes < 128, -0.5 * (codes - 8), 0.5 * (255 - codes)) / 247.5
    assert inl == pytest.approx(expected, abs=1e-12)
    assert inl[127 - 8] == pytest.approx(-0.240404, abs=1e-6)
    assert inl[128 - 8] == pytest.approx(0.256566, abs=1e-6)
    assert model.inl_lsb(by_code(bits)) == pytest.approx(0.256566, abs=1e-6)

    light = IDEAL_BITS[:7] + [127.5 * LSB]
    assert model.endpoint_inl(by_code(light))[128 - 8] == pytest.approx(-127 * 0.5 / 246.5, abs=1e-9)


def test_inl_ignores_gain_offset_and_low_codes():
    currents = 1.04 * by_code(IDEAL_BITS) + 3e-7
    currents[:8] = [-1.0, np.nan, 0, 0, 0, 0, 0, 0]
    assert model.inl_lsb(currents) < 1e-9


def test_inl_worst_in_both_orders():
    low, high = by_code(IDEAL_BITS), by_code(IDEAL_BITS)
    low[60] -= 0.7 * LSB
    low[200] += 0.3 * LSB
    high[60] -= 0.3 * LSB
    high[200] += 0.7 * LSB
    assert model.inl_lsb(low) == pytest.approx(0.7)
    assert model.inl_lsb(high) == pytest.approx(0.7)
    assert model.endpoint_inl(low)[60 - 8] == pytest.approx(-0.7)
    assert model.endpoint_inl(high)[200 - 8] == pytest.approx(0.7)


def test_inl_from_another_first_code():
    inl = model.endpoint_inl(by_code(IDEAL_BITS[:7] + [128.5 * LSB]), first=16)
    assert len(inl) == 240
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("bits", [
    IDEAL_BITS[:7],
    IDEAL_BITS + [LSB],
    IDEAL_BITS[:7] + [np.nan],
    IDEAL_BITS[:7] + [-LSB],
])
def test_bad_bits_are_refused(bits):
    with pytest.raises(ValueError):
        model.dac_current(bits, 100)


@pytest.mark.parametrize("code", [-1, 256, 12.5, np.nan, "8"])
def test_bad_codes_are_refused(code):
    with pytest.raises(ValueError):
        model.dac_current(IDEAL_BITS, code)


def test_bad_sweeps_are_refused():
    currents = by_code(IDEAL_BITS)
    with pytest.raises(ValueError):
        model.endpoint_inl(currents[:255])
    for code, value in ((100, np.nan), (100, -1e-6), (8, np.inf)):
        broken = currents.copy()
        broken[code] = value
        with pytest.raises(ValueError):
            model.endpoint_inl(broken)
    with pytest.raises(ValueError):
        model.endpoint_inl(currents[::-1].copy())
    with pytest.raises(ValueError):
        model.endpoint_inl(currents, first=255)


# ==============================================================================
# Gain over the total current
# ==============================================================================

UNEVEN_BITS = [weight * (1 + error) for weight, error in
               zip(IDEAL_BITS, [0.02, -0.015, 0.01, -0.01, 0.006, -0.004, 0.003, -0.002])]


def compressive(fraction, offset=0.002, knee=0.3):
    """Gain of a mirror whose offset weighs offset / (knee + fraction), 1 at full scale."""
    return (1 + offset / (knee + fraction)) / (1 + offset / (knee + 1))


def through_mirror(bits, gain=compressive):
    summed = model.dac_current(bits, np.arange(256))
    return summed * gain(summed / summed[255])


def fitted(currents, order=model.GAIN_ORDER):
    return model.gain_fit(currents[255], currents[list(model.CLEARED)], model.GAIN_CODES,
                          currents[list(model.GAIN_CODES)], order)


def test_no_gain_leaves_the_sum():
    codes = np.arange(256)
    assert np.array_equal(model.dac_current(UNEVEN_BITS, codes, ()), model.dac_current(UNEVEN_BITS, codes))
    assert model.dac_current(UNEVEN_BITS, codes, [0.0, 0.0]) == pytest.approx(model.dac_current(UNEVEN_BITS, codes))
    assert model.current_gain([0.01, 0.02], 1.0) == 1.0
    assert model.current_gain([0.01, 0.02], 0.5) == pytest.approx(1 + 0.01 * math.log(0.5) + 0.02 * math.log(0.5) ** 2)
    assert model.dac_current(UNEVEN_BITS, 0, [0.01]) == 0


def test_polynomial_gain_is_recovered_exactly():
    gain = [-0.004, 0.003, 0.001, 0.0002]
    currents = model.dac_current(UNEVEN_BITS, np.arange(256), gain)
    bits, found = fitted(currents)
    assert bits == pytest.approx(UNEVEN_BITS, rel=1e-9)
    assert found == pytest.approx(gain, rel=1e-6)


def test_compressive_mirror_is_followed():
    direct = model.endpoint_inl(through_mirror(UNEVEN_BITS))
    bits, gain = fitted(through_mirror(UNEVEN_BITS))
    for code in (8, 32, 127, 128, 191, 250):
        level = model.dac_current(bits, code) / sum(bits)
        assert model.current_gain(gain, level) == pytest.approx(compressive(level), abs=5e-5)

    # 0.01 LSB holds the model, and a gain twice as strong or of the other sign misses it
    modelled = model.endpoint_inl(model.dac_current(bits, np.arange(256), gain))
    assert np.max(np.abs(modelled - direct)) < 0.01
    for wrong in (2 * gain, -gain):
        assert np.max(np.abs(model.endpoint_inl(model.dac_current(bits, np.arange(256), wrong)) - direct)) > 0.1

    # the bits alone, each the drop from code 255, miss the mirror by 0.12 LSB
    currents = through_mirror(UNEVEN_BITS)
    drops = currents[255] - currents[list(model.CLEARED)]
    assert np.max(np.abs(model.endpoint_inl(model.dac_current(drops, np.arange(256))) - direct)) > 0.1


def test_ideal_transfer_needs_no_gain():
    bits, gain = fitted(model.dac_current(IDEAL_BITS, np.arange(256)))
    assert bits == pytest.approx(IDEAL_BITS, rel=1e-9)
    assert np.max(np.abs(gain)) < 1e-9


@pytest.mark.parametrize("change", [
    {"full": np.nan},
    {"full": -1e-4},
    {"cleared": "short"},
    {"cleared": "nan"},
    {"cleared": "above"},
    {"codes": (8, 32, 64, 128, 127)},
    {"codes": (8, 32, 64, 64, 192)},
    {"codes": (8, 32, 64, 128, 255)},
    {"codes": (8, 32, 64, 128, 192.5)},
    {"currents": "short"},
    {"currents": "nan"},
    {"order": 6},
    {"order": 0},
])
def test_garbled_fit_inputs_are_refused(change):
    currents = through_mirror(UNEVEN_BITS)
    arguments = {"full": currents[255], "cleared": currents[list(model.CLEARED)], "codes": model.GAIN_CODES,
                 "currents": currents[list(model.GAIN_CODES)], "order": model.GAIN_ORDER}
    for name, value in change.items():
        if value == "short":
            value = arguments[name][:-1]
        elif value == "nan":
            value = np.where(np.arange(len(arguments[name])) == 1, np.nan, arguments[name])
        elif value == "above":
            value = np.where(np.arange(len(arguments[name])) == 2, 1.01 * arguments["full"], arguments[name])
        arguments[name] = value
    with pytest.raises(ValueError):
        model.gain_fit(**arguments)


def test_a_fit_without_enough_codes_fails():
    currents = through_mirror(UNEVEN_BITS)
    with pytest.raises(ValueError):
        model.gain_fit(currents[255], currents[list(model.CLEARED)], (), [], 1)
    with pytest.raises(ValueError):
        model.gain_fit(currents[255], currents[list(model.CLEARED)], (128,), [currents[128]], 2)


@pytest.mark.parametrize("gain", [[np.nan], [[0.01]], list(np.zeros(9))])
def test_bad_gains_are_refused(gain):
    with pytest.raises(ValueError):
        model.dac_current(IDEAL_BITS, 100, gain)


# ==============================================================================
# Full-scale trim
# ==============================================================================

def test_trim_ratio_on_nominal_legs():
    assert model.trim_ratio(92.0, NOMINAL_LEGS, 8) == pytest.approx(1.0)
    assert model.trim_ratio(92.0, NOMINAL_LEGS, 0) == pytest.approx(0.92)
    assert model.trim_ratio(92.0, NOMINAL_LEGS, 15) == pytest.approx(1.07)
    assert model.trim_ratio(92.0, NOMINAL_LEGS, [5, 9]) == pytest.approx([0.97, 1.01])


def test_trim_ratio_on_uneven_legs():
    legs = [1.1, 1.9, 4.2, 7.7]
    assert model.trim_ratio(92.0, legs, 3) == pytest.approx(95.0 / 99.7)
    assert model.trim_ratio(92.0, legs, 12) == pytest.approx(103.9 / 99.7)
    assert model.trim_ratio(9.2e-6, [leg * 1e-7 for leg in legs], 3) == pytest.approx(95.0 / 99.7)


def test_trim_pick():
    target = model.FULL_SCALE
    assert model.full_scale_trim(target, 92.0, NOMINAL_LEGS) == 8
    assert model.full_scale_trim(target / 0.97, 92.0, NOMINAL_LEGS) == 5
    assert model.full_scale_trim(target * 1.03, 92.0, NOMINAL_LEGS) == 5
    assert model.full_scale_trim(target / 1.034, 92.0, NOMINAL_LEGS) == 11
    assert model.full_scale_trim(target * 2, 92.0, NOMINAL_LEGS) == 0
    assert model.full_scale_trim(target / 2, 92.0, NOMINAL_LEGS) == 15
    assert model.full_scale_trim(1.0, 92.0, NOMINAL_LEGS, target=0.95) == 3


def test_trim_pick_on_uneven_legs():
    # ratios 1.0, 1.011 and 1.019 at codes 8, 9 and 10 over base + leg 3 = 99.7
    legs = [1.1, 1.9, 4.2, 7.7]
    assert model.full_scale_trim(1.0, 92.0, legs, target=100.8 / 99.7) == 9
    assert model.full_scale_trim(1.0, 92.0, legs, target=101.7 / 99.7) == 10


def test_trim_ties_go_toward_8():
    target = model.FULL_SCALE
    assert model.full_scale_trim(target / 0.975, 92.0, NOMINAL_LEGS) == 6
    assert model.full_scale_trim(target / 1.025, 92.0, NOMINAL_LEGS) == 10


def test_trimmed_current():
    current = model.trimmed_current(IDEAL_BITS, 92.0, NOMINAL_LEGS, 5, [255, 8])
    assert current == pytest.approx([0.97 * model.FULL_SCALE, 0.97 * 8 * LSB])


@pytest.mark.parametrize("base, legs, trim", [
    (0.0, NOMINAL_LEGS, 8),
    (np.nan, NOMINAL_LEGS, 8),
    (92.0, NOMINAL_LEGS[:3], 8),
    (92.0, [1.0, -2.0, 4.0, 8.0], 8),
    (92.0, NOMINAL_LEGS, 16),
    (92.0, NOMINAL_LEGS, -1),
])
def test_bad_trim_inputs_are_refused(base, legs, trim):
    with pytest.raises(ValueError):
        model.trim_ratio(base, legs, trim)


def test_bad_full_scale_is_refused():
    for full_scale in (0.0, -1e-4, np.nan):
        with pytest.raises(ValueError):
            model.full_scale_trim(full_scale, 92.0, NOMINAL_LEGS)


# ==============================================================================
# Balance trim
# ==============================================================================

def test_balance_fit_in_both_orders():
    # net = -3.2 + 0.5 code (%), so -1.2 at code 4 and +2.8 at code 12
    assert model.balance_fit(4, -1.2, 12, 2.8) == pytest.approx((-3.2, 0.5))
    assert model.balance_fit(12, 2.8, 4, -1.2) == pytest.approx((-3.2, 0.5))
    assert model.balance_fit(4, 1.2, 12, -2.8) == pytest.approx((3.2, -0.5))


def test_balance_trim_in_both_orders():
    # zero at code 6.4, so code 6 leaves -0.2 %
    for runs in ((4, -1.2, 12, 2.8), (12, 2.8, 4, -1.2)):
        code, residual = model.balance_trim(*runs)
        assert code == 6
        assert residual == pytest.approx(-0.2)
    code, residual = model.balance_trim(4, 1.2, 12, -2.8)
    assert (code, residual) == (6, pytest.approx(0.2))


def test_balance_trim_ends_and_ties():
    # zero at code 20 beyond the range, then ties at 6.5 and at 9.5
    assert model.balance_trim(0, -10.0, 8, -6.0) == (15, pytest.approx(-2.5))
    assert model.balance_trim(4, -1.25, 12, 2.75)[0] == 7
    assert model.balance_trim(4, 2.75, 12, -1.25)[0] == 9


@pytest.mark.parametrize("runs", [
    (4, -1.0, 4, 2.0),
    (4, -1.0, 16, 2.0),
    (-1, -1.0, 12, 2.0),
    (4, np.nan, 12, 2.0),
    (4.5, -1.0, 12, 2.0),
])
def test_bad_balance_runs_are_refused(runs):
    with pytest.raises(ValueError):
        model.balance_trim(*runs)


def test_balance_trim_that_does_not_move_is_refused():
    with pytest.raises(ValueError):
        model.balance_trim(4, 1.0, 12, 1.0)


# ==============================================================================
# In-band phase noise
# ==============================================================================

def test_phase_noise_by_hand():
    # 10 pA/rtHz at code 255, N = code = 100, D = 5 ns x 10 MHz = 0.05:
    # i_n^2 = 1e-22 x 100/255 = 3.9216e-23 A^2/Hz
    # (2 pi 100 / 125 uA)^2 = 2.5266e13 rad^2/A^2
    # S_phi = 2.5266e13 x 0.05 x 3.9216e-23 = 4.9542e-11 rad^2/Hz
    # L = 10 log10(2.4771e-11) = -106.061 dBc/Hz
    assert model.pump_phase_noise_dbc(10e-12, 100, 100) == pytest.approx(-106.061, abs=0.002)


def test_phase_noise_scaling():
    base = model.pump_phase_noise_dbc(10e-12, 100, 100)
    assert model.pump_phase_noise_dbc(10e-12, 200, 100) - base == pytest.approx(20 * math.log10(2))
    assert model.pump_phase_noise_dbc(20e-12, 100, 100) - base == pytest.approx(20 * math.log10(2))
    assert model.pump_phase_noise_dbc(10e-12, 100, 100, duty=0.1) - base == pytest.approx(10 * math.log10(2))
    assert model.pump_phase_noise_dbc(10e-12, 100, 100, noise_code=100) - base == pytest.approx(
        10 * math.log10(2.55))
    # noise current fixed (exponent 0) against noise power following the current
    assert model.pump_phase_noise_dbc(10e-12, 100, 100, exponent=0.0) - base == pytest.approx(
        10 * math.log10(2.55))


def test_phase_noise_vs_n_follows_the_code():
    # with code = N the phase noise grows as the code, 10 dB a decade
    noise = model.phase_noise_vs_n(10e-12, [10, 100, 255])
    assert noise[1] == pytest.approx(-106.061, abs=0.002)
    assert noise[1] - noise[0] == pytest.approx(10.0)
    fixed = model.phase_noise_vs_n(10e-12, [50.0, 100.0], code_of_n=lambda n: 100)
    assert fixed[1] - fixed[0] == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("density, n, code, duty", [
    (0.0, 100, 100, 0.05),
    (-1e-11, 100, 100, 0.05),
    (np.nan, 100, 100, 0.05),
    (1e-11, 0.5, 100, 0.05),
    (1e-11, 100, 7, 0.05),
    (1e-11, 100, 256, 0.05),
    (1e-11, 100, 100, 0.0),
    (1e-11, 100, 100, 1.5),
])
def test_bad_noise_inputs_are_refused(density, n, code, duty):
    with pytest.raises(ValueError):
        model.pump_phase_noise_dbc(density, n, code, duty=duty)


# ==============================================================================
# MASH 1-1-1
# ==============================================================================

def mash_by_loop(word, length, bits):
    """Three accumulators stepped one cycle at a time, the first starting at 1."""
    modulus = 1 << bits
    first, second, third = 1, 0, 0
    carry_2_last = carry_3_last = carry_3_before = 0
    offsets = []
    for _ in range(length):
        first += word
        second += first % modulus
        third += second % modulus
        carry_1, carry_2, carry_3 = first // modulus, second // modulus, third // modulus
        first, second, third = first % modulus, second % modulus, third % modulus
        offsets.append(carry_1 + carry_2 - carry_2_last + carry_3 - 2 * carry_3_last + carry_3_before)
        carry_2_last, carry_3_before, carry_3_last = carry_2, carry_3_last, carry_3
    return np.array(offsets)


@pytest.mark.parametrize("word, bits", [(329361, 20), (1, 20), (2 ** 19, 20), (77, 10)])
def test_mash_matches_a_cycle_by_cycle_model(word, bits):
    assert np.array_equal(model.mash3(word, 3000, bits), mash_by_loop(word, 3000, bits))


@pytest.mark.parametrize("fraction", [0.3141, 1 / 3, 0.001, 0.5, 0.999])
def test_mash_mean_and_range(fraction):
    # The sum of y is length x word/2^20 plus end terms of the three carries,
    # each within one, so the mean lands within 2/length.
    length = 2 ** 14
    offsets = model.mash3(fraction, length)
    word = round(fraction * 2 ** 20)
    assert abs(offsets.mean() - word / 2 ** 20) <= 2 / length
    assert offsets.min() >= -3 and offsets.max() <= 4


def test_mash_reaches_its_extremes_and_repeats():
    offsets = model.mash3(0.3141, 2 ** 16)
    assert offsets.min() == -3 and offsets.max() == 4
    assert np.array_equal(offsets, model.mash3(0.3141, 2 ** 16))
    assert np.array_equal(model.mash3(0.25, 500), model.mash3(2 ** 18, 500))


def test_mash_noise_is_high_pass():
    # third-order shaping: at 0.5 % of f_ref the noise power is about 90 dB
    # below that near f_ref/2
    length = 2 ** 16
    offsets = model.mash3(0.3141, length)
    spectrum = np.abs(np.fft.rfft((offsets - offsets.mean()) * np.hanning(length))) ** 2
    low = spectrum[8:length // 200].mean()
    high = spectrum[-length // 20:].mean()
    assert low < 1e-7 * high


@pytest.mark.parametrize("fraction, length, bits", [
    (0.0, 100, 20), (1.0, 100, 20), (1.5, 100, 20), (-0.2, 100, 20), (np.nan, 100, 20),
    (0, 100, 20), (2 ** 20, 100, 20), (True, 100, 20), (0.3, 0, 20), (0.3, 100.5, 20),
])
def test_bad_mash_inputs_are_refused(fraction, length, bits):
    with pytest.raises(ValueError):
        model.mash3(fraction, length, bits)


# ==============================================================================
# Pump charge and fractional spur
# ==============================================================================

def test_pump_charge_by_hand():
    # 100 uA, 2 % mismatch: UP 101 uA, DN 99 uA, 5 ns pulses
    assert model.pump_charge(0.0, 100e-6, 0.02) == pytest.approx(101e-6 * 5e-9 - 99e-6 * 5e-9)
    assert model.pump_charge(1e-9, 100e-6, 0.02) == pytest.approx(101e-6 * 6e-9 - 99e-6 * 5e-9)
    assert model.pump_charge(-1e-9, 100e-6, 0.02) == pytest.approx(101e-6 * 5e-9 - 99e-6 * 6e-9)
    assert model.pump_charge([2e-9, -2e-9], 100e-6, 0.0) == pytest.approx([200e-15, -200e-15])


def spur_by_direct_sum(mismatch, n_int, word, code, bits, periods):
    """Spur in dBc from an exact number of modulator periods, rectangular window."""
    modulus = 1 << bits
    length = periods * 2 * modulus
    i_cp = code * LSB
    t_vco = 1 / (model.F_REF * (n_int + word / modulus))
    divider = np.cumsum(mash_by_loop(word, length, bits) - word / modulus) * t_vco

    def charge(shift):
        error = divider + shift
        up = i_cp * (1 + mismatch / 2) * (model.PULSE + np.maximum(error, 0))
        down = i_cp * (1 - mismatch / 2) * (model.PULSE + np.maximum(-error, 0))
        return up - down

    low, high = -1e-7, 1e-7
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if charge(middle).mean() < 0 else (low, middle)
    excess = charge(low) - i_cp * (divider + low)
    amplitude = 2 * np.abs(np.fft.rfft(excess - excess.mean())) / length
    peak = 1 + int(np.argmax(amplitude[1:length // 2]))
    phase = 2 * np.pi * amplitude[peak] / i_cp / t_vco
    return 20 * math.log10(phase / 2), peak * model.F_REF / length


def test_spur_matches_a_direct_sum():
    # An odd word repeats after 2 x 2^bits cycles, so 16 whole periods put
    # every tone on a bin.
    direct, where = spur_by_direct_sum(0.01, 60, 333, 60, bits=10, periods=16)
    spur, frequency = model.fractional_spur_dbc(0.01, 60, 333, 60, length=16 * 2048, bits=10)
    assert spur == pytest.approx(direct, abs=0.5)
    assert frequency == pytest.approx(where)


def test_spur_grows_with_mismatch():
    half = model.fractional_spur_dbc(0.005, 100, 0.3141, 100)[0]
    full = model.fractional_spur_dbc(0.01, 100, 0.3141, 100)[0]
    negative = model.fractional_spur_dbc(-0.01, 100, 0.3141, 100)[0]
    none = model.fractional_spur_dbc(0.0, 100, 0.3141, 100)[0]
    assert full - half == pytest.approx(6.02, abs=0.5)
    assert negative == pytest.approx(full, abs=1.0)
    assert none < full - 100


def test_spur_case_reads():
    # 1 % at N = 100.3141 gives about -63 dBc at the fractional offset 3.14 MHz
    spur, frequency = model.fractional_spur_dbc(0.01, 100, 0.3141, 100)
    assert -70 < spur < -55
    assert frequency == pytest.approx(3.141e6, rel=1e-3)


def test_spur_is_fast():
    import time
    start = time.perf_counter()
    model.fractional_spur_dbc(0.01, 100, 0.3141, 100, length=2 ** 16)
    assert time.perf_counter() - start < 1.0


@pytest.mark.parametrize("mismatch, n_int, fraction, code", [
    (np.nan, 100, 0.3141, 100),
    (1.0, 100, 0.3141, 100),
    (0.01, 3, 0.3141, 100),
    (0.01, 100.5, 0.3141, 100),
    (0.01, 100, 1.2, 100),
    (0.01, 100, 0.0, 100),
    (0.01, 100, 0.3141, 0),
    (0.01, 100, 0.3141, 300),
])
def test_bad_spur_inputs_are_refused(mismatch, n_int, fraction, code):
    with pytest.raises(ValueError):
        model.fractional_spur_dbc(mismatch, n_int, fraction, code)


def test_bad_pump_inputs_are_refused():
    for phase_error, i_cp, mismatch in ((np.nan, 1e-4, 0.0), (0.0, -1e-4, 0.0), (0.0, 1e-4, 2.0)):
        with pytest.raises(ValueError):
            model.pump_charge(phase_error, i_cp, mismatch)


# ==============================================================================
# One corner and sample
# ==============================================================================

def parameters(**changes):
    values = dict(
        bits_trim=[1.02 * bit for bit in IDEAL_BITS],
        bits_corner=[0.99 * bit for bit in IDEAL_BITS[:7]] + [0.99 * 128.5 * LSB],
        base_trim=9.2e-6, legs_trim=[1e-7, 2e-7, 4e-7, 8e-7],
        base_corner=9.2e-6, legs_corner=[1e-7, 2e-7, 4e-7, 8e-7],
        balance_codes=(4, 12), balance_nets=(-1.2, 2.8),
        noise_density=10e-12, down_trim=1.02 * model.FULL_SCALE, down_corner=0.99 * model.FULL_SCALE)
    values.update(changes)
    return model.Parameters(**values)


def test_fit_of_one_sample():
    result = model.fit(parameters())
    # DN 2 % high at the trim condition takes fstrim 6, 0.98 of nominal, and
    # baltrim 6 takes UP down by two steps of 0.5 % of full scale
    assert result["fstrim"] == 6
    up_corner = 0.99 * (model.FULL_SCALE + 0.5 * LSB)
    up_balanced = up_corner * (1 - 0.01 / 1.02)
    full_scale = 0.98 * (up_balanced + 0.99 * model.FULL_SCALE) / 2
    assert result["full_scale"] == pytest.approx(full_scale)
    assert result["full_scale_error_pct"] == pytest.approx(100 * (full_scale / model.FULL_SCALE - 1))
    assert len(result["codes"]) == 248
    assert result["error_untrimmed_pct"][0] == pytest.approx(-1.0)
    assert result["error_trimmed_pct"][0] == pytest.approx(100 * (0.99 * full_scale / up_corner - 1))
    assert result["inl_lsb"] == pytest.approx(0.256566, abs=1e-6)
    assert (result["baltrim"], result["balance_residual_pct"]) == (6, pytest.approx(-0.2))
    assert result["phase_noise_dbc"][100 - 8] == pytest.approx(-106.061, abs=0.002)
    assert result["spur_dbc"] == pytest.approx(model.fractional_spur_dbc(
        -0.002, model.SPUR_N, model.SPUR_FRACTION, model.SPUR_N)[0])


def test_full_scale_is_trimmed_on_the_down_current_for_the_mean():
    # UP 2 % high alone would take fstrim 6 and DN 2 % low alone 10; their
    # mean is right at 8
    result = model.fit(parameters(down_trim=0.98 * model.FULL_SCALE))
    assert result["fstrim"] == 8
    result = model.fit(parameters(down_trim=1.00 * model.FULL_SCALE))
    assert result["fstrim"] == 7


def test_balanced_up_moves_by_its_slope():
    assert model.balanced_up(300e-6, 0.5, 6, model.FULL_SCALE) == pytest.approx(297e-6)
    assert model.balanced_up(300e-6, 0.5, 10, model.FULL_SCALE) == pytest.approx(303e-6)
    assert model.balanced_up(300e-6, -0.5, 10, model.FULL_SCALE) == pytest.approx(297e-6)
    assert model.balanced_up(300e-6, 0.5, 10, model.FULL_SCALE / 2) == pytest.approx(306e-6)
    assert model.balanced_up(300e-6, 0.5, 8, model.FULL_SCALE) == pytest.approx(300e-6)


@pytest.mark.parametrize("arguments", [(-1e-6, 0.5, 6, 3e-4), (3e-4, np.nan, 6, 3e-4), (3e-4, 0.5, 16, 3e-4),
                                       (3e-4, 0.5, 6, 0.0)])
def test_balanced_up_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        model.balanced_up(*arguments)


def test_fit_reads_the_corner_through_its_gain():
    # a gain 1 % low at a tenth of full scale bows the INL down at low codes
    gain = (-0.01 / np.log(0.1),)
    plain, bowed = model.fit(parameters()), model.fit(parameters(gain_corner=gain))
    currents = model.dac_current(parameters().bits_corner, np.arange(256), gain)
    assert bowed["inl_lsb"] == pytest.approx(model.inl_lsb(currents), rel=1e-9)
    assert bowed["inl_lsb"] != pytest.approx(plain["inl_lsb"], rel=1e-3)
    assert bowed["full_scale"] == pytest.approx(plain["full_scale"], rel=1e-12)


def test_fit_refuses_a_bad_sample():
    with pytest.raises(ValueError):
        model.fit(parameters(bits_corner=IDEAL_BITS[:7]))
    with pytest.raises(ValueError):
        model.fit(parameters(noise_density=np.nan))
    with pytest.raises(ValueError):
        model.fit(parameters(down_corner=-1e-6))


# ==============================================================================
# Plot script
# ==============================================================================

def test_plot_script_runs_on_the_example(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_model.py"),
                             str(CASES / "model_example.json"), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    for name in ("current_error.png", "inl.png", "phase_noise.png", "spur.png"):
        path = tmp_path / name
        assert path.is_file()
        assert 1000 < path.stat().st_size < 60_000


def test_plot_script_refuses_a_bad_sample(tmp_path):
    data = json.loads((CASES / "model_example.json").read_text())
    data["samples"][1]["bits_corner"] = data["samples"][1]["bits_corner"][:7]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_model.py"), str(path), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "sample 2" in result.stderr and "8 values" in result.stderr
