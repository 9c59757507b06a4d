# ------------------------------------------------------------------------------
# settle.py  node drift between an operating point and a later time
# ------------------------------------------------------------------------------
"""Compares the node voltages that ngspice's wrnodev wrote at an operating
point (op_CASE.ic) with those after a transient from it (end_CASE.ic), and
prints the largest drift of each case and of all cases in uV."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")
CASES = ("nominal", "sink", "source")


class DataError(ValueError):
    pass


def read(path):
    """Return {node: volts} from a wrnodev file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} does not exist")
    voltages = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise DataError(f"{path}:{number}: '{line.strip()}' is no .ic line")
        try:
            volts = float(match[2])
        except ValueError:
            volts = math.nan
        if not math.isfinite(volts):
            raise DataError(f"{path}:{number}: '{match[2]}' is not a finite number")
        voltages[match[1]] = volts
    if not voltages:
        raise DataError(f"{path} holds no node voltage")
    return voltages


def drift(start, end):
    """Largest |end - start| over the nodes, and the node where it is."""
    if start.keys() != end.keys():
        missing = sorted(start.keys() ^ end.keys())
        raise DataError(f"the two files hold different nodes, for example {missing[0]}")
    node = max(start, key=lambda name: abs(end[name] - start[name]))
    return abs(end[node] - start[node]), node


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = 0.0
    try:
        for case in CASES:
            volts, node = drift(read(folder / f"op_{case}.ic"), read(folder / f"end_{case}.ic"))
            print(f"settle_{case}_uv = {volts * 1e6:.6g}")
            print(f"settle_{case}_node: {node}")
            worst = max(worst, volts)
    except DataError as error:
        sys.exit(f"settle: {error}")
    print(f"settle_uv = {worst * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
