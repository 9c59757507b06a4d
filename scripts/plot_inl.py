#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_inl.py  datasheet plot of the untrimmed DAC INL
# ------------------------------------------------------------------------------
"""Plots the endpoint INL of every mismatch sample of the full code sweep
(`make inl-sweep`) as doc/dac_inl_tt.png, with the INL that swale.model gives
from the same sample's bit currents and gain codes as a dashed line."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import inl  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build/inl_sweep/spec/dac_inl_sweep",
                        help="the dac_inl_sweep folder of a run of make inl-sweep")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "dac_inl_tt.png")
    args = parser.parse_args()
    files = sorted(args.run.glob(f"*/{inl.DATA_FILE}"))
    if not files:
        raise SystemExit(f"plot_inl: no {inl.DATA_FILE} under {args.run}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.6))
    for path in files:
        currents = inl.read(path)
        _, errors, _ = inl.endpoint_fit(currents)
        _, _, predicted = inl.superposition_difference(currents)
        codes = sorted(errors)
        line, = axes.plot(codes, [errors[code] for code in codes], linewidth=0.8,
                          label=path.parent.name.replace("_", " "))
        axes.plot(codes, [predicted[code] for code in codes], linewidth=0.6, linestyle="--", color=line.get_color())
    axes.axhline(1.5, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(-1.5, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("endpoint INL (LSB)")
    axes.set_xlim(8, 255)
    axes.grid(True, alpha=0.3)
    axes.set_title(f"dac_inl_sweep, extracted DAC array, tt, {len(files)} samples, untrimmed "
                   "(dashed: model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
