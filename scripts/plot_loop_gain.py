#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_loop_gain.py  datasheet plot of the whole-circuit pulse response
# ------------------------------------------------------------------------------
"""Plots the code-255 waveforms that the loop_gain bench writes, as
doc/loop_gain_tt.png. Run `make plots`, which runs the bench at tt first."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "build/signoff/swale_pump.sim.loop_gain/spec/loop_gain/tt/loop_gain_255.txt"


def read(path):
    """Time in ns and the three waveforms of a wrdata file (time, value pairs)."""
    columns = np.loadtxt(path)
    if columns.ndim != 2 or columns.shape[1] != 6 or len(columns) < 10:
        raise SystemExit(f"plot_loop_gain: {path} is not a loop_gain waveform file")
    return columns[:, 0] * 1e9, columns[:, 1], columns[:, 3], columns[:, 5]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", type=Path, default=DEFAULT)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "loop_gain_tt.png")
    args = parser.parse_args()
    time, vod, vgp, vgn = read(args.data)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time, vod, color="tab:blue")
    top.set_ylabel("V(outp) - V(outn) (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(time, vgp, label="VGP", color="tab:red")
    bottom.plot(time, vgn, label="VGN", color="tab:green")
    bottom.set_ylabel("virtual grounds (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="best")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("loop_gain bench, extracted DAC array, tt 3.3 V 27 C: eight 5 ns UP pulses at code 255", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
