#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# collect_inl_sweep.py  sweep against the model, one row a sample
# ------------------------------------------------------------------------------
"""Prints, for every mismatch sample of `make inl-sweep`, the endpoint INL of
the full code sweep, the INL that swale.model gives from the same sample's
bit currents and gain codes, and the largest difference between the two over
the codes, with that of the bits alone beside it, as the rows of a datasheet
table."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import inl  # noqa: E402


def rows(folder):
    """(sample, swept INL, modelled INL, difference, its code, bits-alone difference, its code) of every sample."""
    paths = sorted(Path(folder).glob(f"*_sample_*/{inl.DATA_FILE}"),
                   key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not paths:
        raise inl.DataError(f"no {inl.DATA_FILE} under {folder}")
    found = []
    for path in paths:
        currents = inl.read(path)
        _, swept, _ = inl.endpoint_fit(currents)
        difference, code, predicted = inl.superposition_difference(currents)
        bits_difference, bits_code, _ = inl.superposition_difference(currents, ())
        found.append((int(path.parent.name.rsplit("_", 1)[1]), max(map(abs, swept.values())),
                      max(map(abs, predicted.values())), difference, code, bits_difference, bits_code))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the dac_inl_sweep or dac_inl_sweep_held folder of a run")
    arguments = parser.parse_args()
    try:
        table = rows(arguments.folder)
    except inl.DataError as error:
        sys.exit(f"collect_inl_sweep: {error}")
    print("sample  sweep_lsb  model_lsb  difference_lsb  at_code  bits_difference_lsb  at_code")
    for sample, swept, predicted, difference, code, bits_difference, bits_code in table:
        print(f"{sample:6d}  {swept:9.3f}  {predicted:9.3f}  {difference:14.3f}  {code:7d}"
              f"  {bits_difference:19.3f}  {bits_code:7d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
