# ------------------------------------------------------------------------------
# inl.py  endpoint INL and DNL of the DAC sweep
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("inl: SIGNOFF_DIR is not set")
    try:
        lsb, inl, dnl = endpoint_fit(read(Path(folder) / DATA_FILE))
    except DataError as error:
        sys.exit(f"inl: {error}")

    worst_inl = max(inl, key=lambda code: abs(inl[code]))
    worst_dnl = max(dnl, key=lambda code: abs(dnl[code]))
    print(f"lsb_ua = {lsb * 1e6:.6g}")
    print(f"inl_lsb = {abs(inl[worst_inl]):.6g}")
    print(f"inl_code = {worst_inl}")
    print(f"dnl_lsb = {abs(dnl[worst_dnl]):.6g}")
    print(f"dnl_code = {worst_dnl}")


if __name__ == "__main__":
    main()
