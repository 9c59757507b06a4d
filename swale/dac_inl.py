# ------------------------------------------------------------------------------
# dac_inl.py  untrimmed INL from the bit currents, through the model
# ------------------------------------------------------------------------------
"""Endpoint INL over codes 8 to 255 of one mismatch sample, from nine
operating points: code 255 and code 255 with each bit cleared. Each bit's
current is the drop that clearing it gives, and swale.model sums the set bits
of every code. The pins step through the table in one .dc sweep with the idac
tie of the model bench. `make inl-sweep` runs every code instead and prints
how far superposition is from the sweep."""

import os
import sys

import numpy as np

from swale import model, model_bench, ngspice

FULL = 255
FIRST = model.CODES[0]
FILE = "bits.txt"


def table():
    """Rows of (label, code, fstrim, baltrim, up, dn): code 255, then each bit cleared, UP on."""
    return [("full", FULL, 8, 8, 1, 0)] + [(f"bit{bit}", FULL - (1 << bit), 8, 8, 1, 0) for bit in range(model.BITS)]


def bit_currents(currents):
    """Current of each bit, bit 0 first, from {label: current} of the table's rows."""
    full = currents["full"]
    bits = [full - currents[f"bit{bit}"] for bit in range(model.BITS)]
    if not all(bit > 0 for bit in bits):
        raise ValueError(f"a bit current is not positive: {bits}")
    return bits


def figures(bits):
    """INL, DNL and the end currents of the superposed transfer."""
    currents = model.dac_current(bits, np.arange(256))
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
    return figures(bit_currents({label: float(values[0]) for label, values in sweep.items()}))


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
