# ------------------------------------------------------------------------------
# model.py  equations of the DAC, trims, noise and spurs
# ------------------------------------------------------------------------------
"""Behavioural model of the pump. Currents are in A, times in s, charges in C
and the balance net charge in % of one pulse's charge. A mismatch is a ratio
(0.01 is 1 %)."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize
from scipy.signal import windows

LSB        = 1.25e-6
FULL_SCALE = 318.75e-6
F_REF      = 10e6
PULSE      = 5e-9
CODES      = range(8, 256)

BITS       = 8
TRIM_CODES = range(16)
NOMINAL    = 8

SPUR_N        = 100
SPUR_FRACTION = 0.3141


# ==============================================================================
# Input checks
# ==============================================================================

def _values(values, name, count=None, low=None):
    array = np.asarray(values, dtype=float)
    if count is not None and array.shape != (count,):
        raise ValueError(f"{name} must hold {count} values, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite")
    if low is not None and np.any(array < low):
        raise ValueError(f"{name} must not be below {low}")
    return array


def _integers(values, name, allowed):
    array = np.asarray(values)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must be whole numbers")
    if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
        raise ValueError(f"{name} must be whole numbers")
    array = array.astype(np.int64)
    if np.any(array < allowed[0]) or np.any(array > allowed[-1]):
        raise ValueError(f"{name} must lie in {allowed[0]}..{allowed[-1]}")
    return array


def _nearest_to_nominal(costs, codes):
    """Code of the smallest cost, ties going to the code nearer NOMINAL."""
    # Costs within 1 ppb count as tied, so that rounding does not split a tie.
    costs = np.asarray(costs)
    tied = [code for code, cost in zip(codes, costs) if cost <= costs.min() * (1 + 1e-9)]
    return min(tied, key=lambda code: abs(code - NOMINAL))


# ==============================================================================
# DAC and INL
# ==============================================================================

def dac_current(bit_currents, codes, gain=()):
    """Current of each code, the sum of the currents of its set bits (bit 0 first), times the
    gain at that sum where gain holds coefficients from gain_fit."""
    bits = _values(bit_currents, "bit_currents", BITS, low=0.0)
    codes = _integers(codes, "codes", range(256))
    set_bits = (codes[..., None] >> np.arange(BITS)) & 1
    summed = set_bits @ bits
    if len(gain) == 0:
        return summed
    if not bits.sum() > 0:
        raise ValueError("bit_currents must not all be zero where a gain is applied")
    on = summed > 0
    return np.where(on, summed * current_gain(gain, np.where(on, summed, 1) / bits.sum()), 0.0)


def endpoint_inl(currents, first=8):
    """INL in LSB of codes first..255 against the line through codes first and 255."""
    first = int(_integers(first, "first", range(255)))
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (256,):
        raise ValueError(f"currents must hold 256 values indexed by code, not shape {currents.shape}")
    used = _values(currents[first:], "currents", low=0.0)

    step = (used[-1] - used[0]) / (255 - first)
    if not step > 0:
        raise ValueError(f"the current does not rise from code {first} to code 255")
    return (used - used[0]) / step - np.arange(256 - first)


def inl_lsb(currents, first=8):
    """Largest endpoint INL magnitude in LSB."""
    return float(np.max(np.abs(endpoint_inl(currents, first))))


# ==============================================================================
# Gain over the total current
# ==============================================================================
# The code's current reaches the output through the P0 to P1 mirror of the
# steer, whose degeneration runs from 8 mV at code 8 to 0.2 V at code 255, so a
# threshold offset between the two gives a ratio that moves with the total
# current. Bits read by clearing each from code 255 carry the gain at their own
# level as well, so the fit solves for the bits and the gain together.
#
# The gain is a polynomial in the logarithm of the summed current over its
# full-scale value, which is zero at code 255. On some dies it rises toward
# code 8 nearly as the inverse of the current, which a polynomial in the
# current itself does not follow, so code 8 is one of the gain codes.

CLEARED    = tuple(255 - (1 << bit) for bit in range(BITS))
GAIN_CODES = (8, 32, 64, 128, 192)
GAIN_ORDER = 4


def _gain_terms(fraction, order):
    """Powers 1..order of ln(fraction), each zero at full scale."""
    return np.log(np.asarray(fraction, dtype=float))[..., None] ** np.arange(1, order + 1)


def current_gain(gain, fraction):
    """Gain at a summed bit current given as a fraction of the full-scale sum."""
    gain = _values(gain, "gain")
    if gain.ndim != 1 or not 1 <= len(gain) <= 8:
        raise ValueError(f"gain must hold 1 to 8 coefficients, not shape {gain.shape}")
    fraction = _values(fraction, "fraction")
    if not np.all(fraction > 0):
        raise ValueError("fraction must be positive")
    return 1 + _gain_terms(fraction, len(gain)) @ gain


def gain_fit(full, cleared, codes, currents, order=GAIN_ORDER):
    """(bit currents, gain) that give the currents of code 255, code 255 with each bit cleared
    (bit 0 first) and the whole codes, through dac_current."""
    full = float(_values(full, "full"))
    if not full > 0:
        raise ValueError("the full-scale current must be positive")
    cleared = _values(cleared, "cleared", BITS, low=0.0)
    codes = _integers(codes, "codes", range(1, 255))
    if codes.ndim != 1 or len(set(codes.tolist())) != len(codes) or set(codes.tolist()) & set(CLEARED):
        raise ValueError("codes must be distinct and none may be code 255 with one bit cleared")
    currents = _values(currents, "currents", len(codes), low=0.0)
    order = int(_integers(order, "order", range(1, 9)))
    if order > len(codes):
        raise ValueError(f"a gain of order {order} needs as many gain codes, not {len(codes)}")

    # rows of the fit, in units of the full-scale current
    rows = np.concatenate([[255], CLEARED, codes])
    measured = np.concatenate([[full], cleared, currents]) / full
    set_bits = (rows[:, None] >> np.arange(BITS)) & 1

    # Each row is linear in the bits and the gain once the gain's terms are
    # taken at the summed current of the pass before. The gain moves those
    # sums by about its own departure from 1, a percent or so, and the passes
    # settle in three or four.
    bits = 1 - cleared / full
    if not np.all(bits > 0):
        raise ValueError("clearing a bit must lower the current below that of code 255")
    for _ in range(20):
        summed = set_bits @ bits
        matrix = np.hstack([set_bits, summed[:, None] * _gain_terms(summed / bits.sum(), order)])
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ValueError(f"codes {codes.tolist()} cannot fix a gain of order {order}")
        solution = np.linalg.lstsq(matrix, measured, rcond=None)[0]
        settled = np.max(np.abs(solution[:BITS] - bits)) < 1e-12
        bits, gain = solution[:BITS], solution[BITS:]
        if not np.all(bits > 0):
            raise ValueError(f"a bit current is not positive: {(bits * full).tolist()}")
        if settled:
            return bits * full, gain
    raise ValueError("the gain fit did not settle")


# ==============================================================================
# Full-scale trim
# ==============================================================================

def trim_ratio(base, legs, trim):
    """Reference current at this fstrim over that at fstrim 8."""
    base = float(_values(base, "base"))
    if not base > 0:
        raise ValueError("base must be positive")
    legs = _values(legs, "legs", 4, low=0.0)
    trim = _integers(trim, "trim", TRIM_CODES)
    switched = ((trim[..., None] >> np.arange(4)) & 1) @ legs
    return (base + switched) / (base + legs[3])


def full_scale_trim(full_scale_at_8, base, legs, target=FULL_SCALE):
    """fstrim whose predicted full-scale current is nearest the target."""
    full_scale_at_8 = float(_values(full_scale_at_8, "full_scale_at_8"))
    target = float(_values(target, "target"))
    if not (full_scale_at_8 > 0 and target > 0):
        raise ValueError("full-scale currents must be positive")
    predicted = full_scale_at_8 * trim_ratio(base, legs, np.array(TRIM_CODES))
    return _nearest_to_nominal(np.abs(predicted - target), TRIM_CODES)


def trimmed_current(bit_currents, base, legs, trim, codes):
    """DAC current of each code at this fstrim, from bit currents taken at fstrim 8."""
    return dac_current(bit_currents, codes) * trim_ratio(base, legs, trim)


# ==============================================================================
# Balance trim
# ==============================================================================

def balance_fit(code_a, net_a, code_b, net_b):
    """(offset, slope) of net = offset + slope * code, from two balance runs."""
    code_a, code_b = (int(_integers(code, "balance code", TRIM_CODES)) for code in (code_a, code_b))
    if code_a == code_b:
        raise ValueError("the two balance runs must use different codes")
    net_a, net_b = (float(_values(net, "net")) for net in (net_a, net_b))
    slope = (net_b - net_a) / (code_b - code_a)
    return net_a - slope * code_a, slope


def balanced_up(up_nominal, slope_pct, baltrim, up_reference):
    """UP current at baltrim from that at the nominal code.

    The balance runs give the net in % of one nominal full-scale pulse, so a step moves UP by
    slope_pct % of FULL_SCALE where UP was up_reference; the corner keeps that share."""
    up_nominal, up_reference = (float(_values(value, name)) for value, name in
                                ((up_nominal, "up_nominal"), (up_reference, "up_reference")))
    if not (up_nominal > 0 and up_reference > 0):
        raise ValueError("UP currents must be positive")
    slope_pct = float(_values(slope_pct, "slope_pct"))
    baltrim = int(_integers(baltrim, "baltrim", TRIM_CODES))
    return up_nominal * (1 + slope_pct / 100 * FULL_SCALE / up_reference * (baltrim - NOMINAL))


def balance_trim(code_a, net_a, code_b, net_b):
    """(baltrim, predicted net) for the code with the smallest predicted |net|."""
    offset, slope = balance_fit(code_a, net_a, code_b, net_b)
    if slope == 0:
        raise ValueError("the balance trim does not move the net charge")
    predicted = offset + slope * np.array(TRIM_CODES)
    code = _nearest_to_nominal(np.abs(predicted), TRIM_CODES)
    return code, float(predicted[code])


# ==============================================================================
# In-band phase noise
# ==============================================================================
# The pump noise reaches the VCO as S_phi = (2 pi N / I_cp)^2 D i_n^2 inside the
# loop bandwidth, the phase-detector noise multiplied up by N (Rohde and Klage,
# "Recent Advances in Linear VCO Calculations, VCO Design and Spurious Analyses
# of Fractional-N Synthesizers", section Fractional-N Synthesizer, and Diorio et
# al., "A Low-Noise, GaAs/AlGaAs, Microwave Frequency-Synthesizer IC", Section II,
# where it varies as N / K_phi with K_phi = I_cp / 2 pi). The output is blanked
# between pulses, so the noise power is weighted by the duty D (Diorio et al.,
# Section II.E and Section IV).

def pump_phase_noise_dbc(noise_density, n, code, duty=PULSE * F_REF, noise_code=255, exponent=1.0):
    """In-band VCO phase noise in dBc/Hz from the pump noise density given at noise_code."""
    noise_density = float(_values(noise_density, "noise_density"))
    if not noise_density > 0:
        raise ValueError("noise_density must be positive")
    n = _values(n, "n")
    if np.any(n < 1):
        raise ValueError("n must be at least 1")
    code = _integers(code, "code", CODES)
    noise_code = int(_integers(noise_code, "noise_code", range(1, 256)))
    duty = float(_values(duty, "duty"))
    if not 0 < duty <= 1:
        raise ValueError("duty must lie in (0, 1]")
    exponent = float(_values(exponent, "exponent"))

    i_cp = code * LSB
    i_n = noise_density * (code / noise_code) ** (exponent / 2)
    s_phi = (2 * np.pi * n / i_cp) ** 2 * duty * i_n ** 2
    return 10 * np.log10(s_phi / 2)


def phase_noise_vs_n(noise_density, n_values, code_of_n=lambda n: n, duty=PULSE * F_REF,
                     noise_code=255, exponent=1.0):
    """pump_phase_noise_dbc over n_values, with the code that follows each N."""
    n_values = _values(n_values, "n_values")
    codes = np.array([code_of_n(n) for n in n_values.ravel()]).reshape(n_values.shape)
    return pump_phase_noise_dbc(noise_density, n_values, codes, duty, noise_code, exponent)


# ==============================================================================
# Fractional spur
# ==============================================================================
# The modulator is three cascaded first-order accumulators, and the spurs come
# from the nonlinearity of the phase detector and pump (Rohde and Klage, section
# Fractional-N Synthesizer and Summary).

def _fraction_word(fraction, bits):
    bits = int(_integers(bits, "bits", range(1, 41)))
    modulus = 1 << bits
    if isinstance(fraction, (bool, np.bool_)):
        raise ValueError("fraction must be a number")
    if isinstance(fraction, (int, np.integer)):
        word = int(fraction)
    else:
        fraction = float(_values(fraction, "fraction"))
        if not 0 < fraction < 1:
            raise ValueError("a float fraction must lie in (0, 1)")
        word = round(fraction * modulus)
    if not 0 < word < modulus:
        raise ValueError(f"the fraction word must lie in 1..{modulus - 1}")
    return word, modulus


def mash3(fraction, length, bits=20):
    """Divide offsets y[n] (-3..+4) of a MASH 1-1-1 modulator for this fraction."""
    word, modulus = _fraction_word(fraction, bits)
    length = int(_integers(length, "length", range(1, 2 ** 40)))
    if length * modulus >= 2 ** 62:
        raise ValueError("length and bits are too large for 64-bit accumulators")

    # The first accumulator starts at 1, not 0, so that a fraction word with
    # few set bits does not settle into a short limit cycle. The carries of an
    # accumulator are the steps in the quotient of its running sum by the modulus.
    total_1 = 1 + np.arange(1, length + 1, dtype=np.int64) * word
    carry_1 = np.diff(total_1 // modulus, prepend=0)
    total_2 = np.cumsum(total_1 % modulus)
    carry_2 = np.diff(total_2 // modulus, prepend=0)
    total_3 = np.cumsum(total_2 % modulus)
    carry_3 = np.diff(total_3 // modulus, prepend=0)

    # error cancellation
    return carry_1 + np.diff(carry_2, prepend=0) + np.diff(carry_3, n=2, prepend=[0, 0])


def pump_charge(phase_error, i_cp, mismatch):
    """Net charge per cycle for a phase error (positive when UP leads).

    Both pulses last PULSE and the leading one is longer by the phase error,
    with UP at i_cp (1 + mismatch/2) and DN at i_cp (1 - mismatch/2)."""
    phase_error = _values(phase_error, "phase_error")
    i_cp = float(_values(i_cp, "i_cp"))
    if not i_cp > 0:
        raise ValueError("i_cp must be positive")
    mismatch = float(_values(mismatch, "mismatch"))
    if not abs(mismatch) < 1:
        raise ValueError("mismatch must lie within (-1, 1)")

    up = i_cp * (1 + mismatch / 2) * (PULSE + np.maximum(phase_error, 0))
    down = i_cp * (1 - mismatch / 2) * (PULSE + np.maximum(-phase_error, 0))
    return up - down


def fractional_spur_dbc(mismatch, n_int, fraction, code, f_ref=F_REF, length=2 ** 16, bits=20):
    """(spur in dBc, its frequency in Hz) at the VCO for a residual UP/DN mismatch."""
    word, modulus = _fraction_word(fraction, bits)
    n_int = int(_integers(n_int, "n_int", range(4, 2 ** 20)))
    code = int(_integers(code, "code", CODES))
    f_ref = float(_values(f_ref, "f_ref"))
    if not f_ref > 0:
        raise ValueError("f_ref must be positive")
    length = int(_integers(length, "length", range(64, 2 ** 30)))
    i_cp = code * LSB

    # divider phase error
    mean_fraction = word / modulus
    t_vco = 1 / (f_ref * (n_int + mean_fraction))
    divider = np.cumsum(mash3(word, length, bits) - mean_fraction) * t_vco

    # static offset for zero mean charge
    span = np.max(np.abs(divider)) + 4 * PULSE
    offset = optimize.brentq(lambda shift: pump_charge(divider + shift, i_cp, mismatch).mean(),
                             -span, span, xtol=1e-18, rtol=1e-12)
    phase_error = divider + offset

    # The share i_cp * phase_error of an ideal pump is the shaped noise of the
    # modulator, which the loop filters like other out-of-band noise. It is
    # taken off so that the tone search sees only the charge the mismatch adds.
    excess = pump_charge(phase_error, i_cp, mismatch) - i_cp * phase_error
    excess -= excess.mean()

    # Flat-top window, so a tone between bins reads within 0.01 dB. Its sum
    # over the record is the coherent gain, so 2 |X| / sum(w) is the amplitude.
    window = windows.flattop(length, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(excess * window)) / window.sum()
    frequency = np.fft.rfftfreq(length, 1 / f_ref)

    # Skip the main lobe of the window around DC (5 bins) and the bin at f_ref/2.
    search = slice(6, (length - 1) // 2 + 1)
    peak = search.start + int(np.argmax(amplitude[search]))

    # in-band loop response
    phase_peak = 2 * np.pi * (amplitude[peak] / i_cp) / t_vco
    with np.errstate(divide="ignore"):
        spur = 20 * np.log10(phase_peak / 2)
    return float(spur), float(frequency[peak])


# ==============================================================================
# One corner and sample
# ==============================================================================

@dataclass
class Parameters:
    """Measurements of one corner and sample. The *_trim fields and the balance
    runs are taken at 3.3 V and 27 C, and the bit currents (UP on) and the DN
    currents at fstrim 8 and baltrim 8."""
    bits_trim:      list     # A, bit 0 first
    bits_corner:    list     # A, bit 0 first
    base_trim:      float    # reference base, any unit
    legs_trim:      list     # four legs, same unit as the base
    base_corner:    float
    legs_corner:    list
    balance_codes:  tuple    # two baltrim codes
    balance_nets:   tuple    # their nets, % of one pulse
    noise_density:  float    # A/rtHz at code 255, both switches on
    down_trim:      float    # A, DN alone at code 255, both trims at 8
    down_corner:    float
    gain_corner:    tuple = ()   # gain_fit coefficients over the total current


def fit(params):
    """Trim codes, currents, INL, noise and spur of one corner and sample."""
    codes = np.array(CODES)
    ideal = codes * LSB

    # Production trims the full scale on the DN current, which the balance
    # trim leaves alone, aimed where the mean of UP and DN at the nominal
    # codes is right, then the balance at code 255.
    down_trim, down_corner = (float(_values(value, name, low=0.0)) for value, name in
                              ((params.down_trim, "down_trim"), (params.down_corner, "down_corner")))
    up_trim = dac_current(params.bits_trim, 255)
    aim = 2 * FULL_SCALE * down_trim / (up_trim + down_trim)
    fstrim = full_scale_trim(down_trim, params.base_trim, params.legs_trim, aim)
    (code_a, code_b), (net_a, net_b) = params.balance_codes, params.balance_nets
    baltrim, residual = balance_trim(code_a, net_a, code_b, net_b)
    _, slope = balance_fit(code_a, net_a, code_b, net_b)

    # Shipped state at the corner: the mean of UP and DN held alone at code
    # 255. The other codes keep the UP bits' shape at that full scale.
    untrimmed = dac_current(params.bits_corner, codes, params.gain_corner)
    up_corner = untrimmed[-1]
    ratio = trim_ratio(params.base_corner, params.legs_corner, fstrim)
    shipped = ratio * (balanced_up(up_corner, slope, baltrim, up_trim) + down_corner) / 2
    trimmed = untrimmed * shipped / up_corner
    by_code = np.zeros(256)
    by_code[codes] = untrimmed

    # With equal pulses the net is i_cp * mismatch * PULSE, so the balance
    # residual in % of one pulse is the mismatch in %.
    n_values = codes.astype(float)
    spur, spur_hz = fractional_spur_dbc(residual / 100, SPUR_N, SPUR_FRACTION, SPUR_N)

    return {
        "fstrim":               fstrim,
        "full_scale":           float(trimmed[-1]),
        "full_scale_error_pct": float(100 * (trimmed[-1] / FULL_SCALE - 1)),
        "codes":                codes,
        "error_untrimmed_pct":  100 * (untrimmed / ideal - 1),
        "error_trimmed_pct":    100 * (trimmed / ideal - 1),
        "inl":                  endpoint_inl(by_code),
        "inl_lsb":              inl_lsb(by_code),
        "baltrim":              baltrim,
        "balance_residual_pct": residual,
        "n_values":             n_values,
        "phase_noise_dbc":      phase_noise_vs_n(params.noise_density, n_values),
        "spur_n":               SPUR_N + SPUR_FRACTION,
        "spur_dbc":             spur,
        "spur_hz":              spur_hz,
    }
