# ------------------------------------------------------------------------------
# inl.py  endpoint INL and DNL of the DAC sweep
# ------------------------------------------------------------------------------
"""Post of the full code sweep (`make inl-sweep`). Besides the sweep's own
INL it gives the INL that swale.model predicts from the sweep's own points at
code 255, code 255 with each bit cleared and the gain codes, as the CI's
dac_inl bench computes it, and the largest difference between the two over
the codes. The same difference for the bits alone, each the drop of clearing
it from code 255, is printed beside it."""

import math
import os
import sys
from pathlib import Path

from swale import model

FIRST_CODE = 8
LAST_CODE = 255
DATA_FILE = "dac_inl.txt"


class DataError(ValueError):
    pass


def read(path):
    """Return {code: current} from a wrdata file with one scale column and one current column."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} does not exist")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise DataError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
        if len(values) != 2 or not all(map(math.isfinite, values)):
            raise DataError(f"{path}:{number}: expected a code and a finite current, found '{line.strip()}'")
        code = round(values[0])
        if abs(values[0] - code) > 1e-3:
            raise DataError(f"{path}:{number}: {values[0]} is not a whole code")
        if code in currents:
            raise DataError(f"{path}:{number}: code {code} appears twice")
        currents[code] = values[1]
    missing = [code for code in range(FIRST_CODE, LAST_CODE + 1) if code not in currents]
    if missing:
        raise DataError(f"{path}: {len(missing)} codes are missing, the first is {missing[0]}")
    return currents


def endpoint_fit(currents, first=FIRST_CODE, last=LAST_CODE):
    """Return (lsb, {code: inl}, {code: dnl}) in LSB against the line through the first and last codes."""
    lsb = (currents[last] - currents[first]) / (last - first)
    if not lsb > 0:
        raise DataError(f"the current falls from code {first} to code {last}, so the sweep has the wrong sign")
    inl = {code: (currents[code] - currents[first]) / lsb - (code - first) for code in range(first, last + 1)}
    dnl = {code: (currents[code] - currents[code - 1]) / lsb - 1 for code in range(first + 1, last + 1)}
    return lsb, inl, dnl


def superposed(currents, gain_codes=model.GAIN_CODES, first=FIRST_CODE):
    """{code: current} that swale.model gives from the sweep's points at code 255, code 255 with
    each bit cleared and gain_codes; with no gain codes, the sum of the bits alone."""
    try:
        full, cleared = currents[LAST_CODE], [currents[code] for code in model.CLEARED]
        if gain_codes:
            bits, gain = model.gain_fit(full, cleared, gain_codes, [currents[code] for code in gain_codes])
        else:
            bits, gain = [full - current for current in cleared], ()
        predicted = model.dac_current(bits, range(first, LAST_CODE + 1), gain)
    except ValueError as error:
        raise DataError(f"the model cannot be fitted to the sweep: {error}") from None
    return dict(zip(range(first, LAST_CODE + 1), predicted.tolist()))


def superposition_difference(currents, gain_codes=model.GAIN_CODES):
    """Largest |INL of the sweep - INL of the model| over the codes, in LSB, its code and the model's INL."""
    _, swept, _ = endpoint_fit(currents)
    _, predicted, _ = endpoint_fit(superposed(currents, gain_codes))
    code = max(swept, key=lambda key: abs(swept[key] - predicted[key]))
    return abs(swept[code] - predicted[code]), code, predicted


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("inl: SIGNOFF_DIR is not set")
    try:
        currents = read(Path(folder) / DATA_FILE)
        lsb, inl, dnl = endpoint_fit(currents)
        difference, difference_code, predicted = superposition_difference(currents)
        bits_difference, bits_code, _ = superposition_difference(currents, ())
    except DataError as error:
        sys.exit(f"inl: {error}")

    worst_inl = max(inl, key=lambda code: abs(inl[code]))
    worst_dnl = max(dnl, key=lambda code: abs(dnl[code]))
    print(f"lsb_ua = {lsb * 1e6:.6g}")
    print(f"inl_lsb = {abs(inl[worst_inl]):.6g}")
    print(f"inl_code = {worst_inl}")
    print(f"dnl_lsb = {abs(dnl[worst_dnl]):.6g}")
    print(f"dnl_code = {worst_dnl}")
    print(f"inl_superposition_lsb = {max(abs(value) for value in predicted.values()):.6g}")
    print(f"superposition_difference_lsb = {difference:.6g}")
    print(f"superposition_difference_code = {difference_code}")
    print(f"bits_difference_lsb = {bits_difference:.6g}")
    print(f"bits_difference_code = {bits_code}")


if __name__ == "__main__":
    main()
