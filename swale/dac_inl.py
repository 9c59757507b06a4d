# ------------------------------------------------------------------------------
# dac_inl.py  untrimmed INL from the bit currents, through the model
# ------------------------------------------------------------------------------
"""Endpoint INL over codes 8 to 255 of one mismatch sample, from fourteen
operating points: code 255, code 255 with each bit cleared, and the gain
codes of swale.model (8, 32, 64, 128 and 192). The model fits the bit
currents together with the gain that the total current sets in the steer's
mirror, and sums the set bits of every code through that gain. The pins step
through the table in one .dc sweep with the idac tie of the model bench.
`make inl-sweep` runs every code instead and prints how far the model is
from the sweep."""

import os
import sys

import numpy as np

from swale import model, model_bench, ngspice

FULL = 255
FIRST = model.CODES[0]
FILE = "bits.txt"


def table():
    """Rows of (label, code, fstrim, baltrim, up, dn): code 255, each bit cleared, then the gain codes, UP on."""
    rows = [("full", FULL, 8, 8, 1, 0)]
    rows += [(f"bit{bit}", code, 8, 8, 1, 0) for bit, code in enumerate(model.CLEARED)]
    rows += [(f"code{code}", code, 8, 8, 1, 0) for code in model.GAIN_CODES]
    return rows


def bit_currents(currents):
    """Current of each bit, bit 0 first, as the drop that clearing it from code 255 gives."""
    full = currents["full"]
    bits = [full - currents[f"bit{bit}"] for bit in range(model.BITS)]
    if not all(bit > 0 for bit in bits):
        raise ValueError(f"a bit current is not positive: {bits}")
    return bits


def gain_fit(currents):
    """(bit currents, gain) of the model, from {label: current} of the table's rows."""
    return model.gain_fit(currents["full"], [currents[f"bit{bit}"] for bit in range(model.BITS)],
                          model.GAIN_CODES, [currents[f"code{code}"] for code in model.GAIN_CODES])


def figures(bits, gain=()):
    """INL, DNL and the end currents of the modelled transfer."""
    currents = model.dac_current(bits, np.arange(256), gain)
    inl = model.endpoint_inl(currents, FIRST)
    used = currents[FIRST:]
    lsb = (used[-1] - used[0]) / (FULL - FIRST)
    dnl = np.diff(used) / lsb - 1
    worst_inl = int(np.argmax(np.abs(inl)))
    worst_dnl = int(np.argmax(np.abs(dnl)))
    return {"inl_lsb": float(abs(inl[worst_inl])), "inl_code": FIRST + worst_inl,
            "dnl_lsb": float(abs(dnl[worst_dnl])), "dnl_code": FIRST + 1 + worst_dnl,
            "lsb_ua": lsb * 1e6, "ifs_ua": used[-1] * 1e6, "i8_ua": used[0] * 1e6}


def measure(settings):
    rows = table()
    sweeps = [(settings["temp"], settings["vdd"], FILE)]
    ngspice.run(model_bench.deck(settings, rows, sweeps), settings["folder"], "dac_inl")
    sweep = model_bench.read_sweep(settings["folder"] / FILE, rows)
    currents = {label: float(values[0]) for label, values in sweep.items()}

    # The bits alone are kept beside the model for comparison with earlier runs.
    bits, gain = gain_fit(currents)
    values = figures(bits, gain)
    values["inl_bits_lsb"] = figures(bit_currents(currents))["inl_lsb"]
    values["gain_8_pct"] = 100 * float(model.current_gain(gain, model.dac_current(bits, 8) / sum(bits)) - 1)
    return values


def settings_from(environment):
    return ngspice.corner_settings(environment, "dac_inl")


def main():
    settings = settings_from(os.environ)
    try:
        values = measure(settings)
    except (ngspice.SimulationError, ValueError, OSError, KeyError) as error:
        sys.exit(f"dac_inl: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
