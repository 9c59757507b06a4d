#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model.py  model plots of DAC error, INL, noise and spurs
# ------------------------------------------------------------------------------
"""Plots the model's predictions for the samples of one run, read from a JSON
file, into current_error.png, inl.png, phase_noise.png and spur.png."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import model  # noqa: E402

SAMPLE_KEYS = ("bits_trim", "bits_corner", "base_trim", "legs_trim", "base_corner", "legs_corner")
SOURCES = ("schematic", "extracted layout")
MISMATCH = np.geomspace(0.001, 0.03, 16)
FIGURE_SIZE = (5.0, 3.0)
DPI = 80


def read(path):
    """Run name, source, samples and noise density from the JSON file."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"plot_model: {path}: {error}") from None
    if not isinstance(data, dict):
        raise SystemExit(f"plot_model: {path} does not hold a JSON object")
    missing = [key for key in ("run", "source", "samples", "noise_density") if key not in data]
    if missing:
        raise SystemExit(f"plot_model: {path} has no '{missing[0]}'")
    if data["source"] not in SOURCES:
        raise SystemExit(f"plot_model: source must be one of {SOURCES}, not '{data['source']}'")
    if not data["samples"]:
        raise SystemExit(f"plot_model: {path} holds no sample")
    for number, sample in enumerate(data["samples"], 1):
        missing = [key for key in SAMPLE_KEYS if key not in sample]
        if missing:
            raise SystemExit(f"plot_model: sample {number} has no '{missing[0]}'")
    return data


def caption(data, what):
    return f"{what}, model\n{data['run']} ({data['source']})"


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(folder / name, dpi=DPI)


SAMPLE_FIELDS = ("bits_trim", "bits_corner", "base_trim", "legs_trim", "base_corner", "legs_corner",
                 "balance_codes", "balance_nets", "down_trim", "down_corner")


def plot(data, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7})

    # current error and INL of every sample
    codes = np.array(model.CODES)
    error_figure, error_axes = plt.subplots(figsize=FIGURE_SIZE)
    inl_figure, inl_axes = plt.subplots(figsize=FIGURE_SIZE)
    for number, sample in enumerate(data["samples"], 1):
        try:
            fields = {name: sample[name] for name in SAMPLE_FIELDS}
            fields["gain_corner"] = tuple(sample.get("gain_corner", ()))
            result = model.fit(model.Parameters(**fields, noise_density=data["noise_density"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"sample {number}: {error!r}") from None
        fstrim = result["fstrim"]
        line, = error_axes.plot(codes, result["error_untrimmed_pct"], linestyle="--", linewidth=0.8)
        error_axes.plot(codes, result["error_trimmed_pct"], color=line.get_color(), linewidth=0.8,
                        label=f"sample {number}, fstrim {fstrim}, baltrim {result['baltrim']}")

        inl_axes.plot(codes, result["inl"], linewidth=0.8, label=f"sample {number}")

    error_axes.set_xlabel("code")
    error_axes.set_ylabel("error against code x 1.25 uA (%)")
    error_axes.set_xlim(8, 255)
    error_axes.grid(True, alpha=0.3)
    error_axes.legend(title="dashed untrimmed, solid trimmed", fontsize=6, title_fontsize=6)
    error_axes.set_title(caption(data, "DAC current error at the corner"))
    save(error_figure, folder, "current_error.png")

    inl_axes.set_xlabel("code")
    inl_axes.set_ylabel("endpoint INL (LSB)")
    inl_axes.set_xlim(8, 255)
    inl_axes.grid(True, alpha=0.3)
    inl_axes.legend(fontsize=6)
    inl_axes.set_title(caption(data, "DAC INL at the corner"))
    save(inl_figure, folder, "inl.png")

    # in-band phase noise, code following N
    n_values = codes.astype(float)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(n_values, model.phase_noise_vs_n(data["noise_density"], n_values), linewidth=1.0)
    axes.set_xlabel("N (code = N)")
    axes.set_ylabel("in-band phase noise (dBc/Hz)")
    axes.set_xlim(8, 255)
    axes.grid(True, alpha=0.3)
    density = data["noise_density"] * 1e12
    axes.set_title(caption(data, f"Pump phase noise, {density:.3g} pA/rtHz at code 255"))
    save(figure, folder, "phase_noise.png")

    # fractional spur against residual mismatch
    spurs = [model.fractional_spur_dbc(mismatch, model.SPUR_N, model.SPUR_FRACTION, model.SPUR_N)[0]
             for mismatch in MISMATCH]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(100 * MISMATCH, spurs, marker=".", linewidth=1.0)
    axes.set_xlabel("residual UP/DN mismatch (%)")
    axes.set_ylabel("largest spur (dBc)")
    axes.grid(True, which="both", alpha=0.3)
    case = f"N = {model.SPUR_N + model.SPUR_FRACTION}, code {model.SPUR_N}, MASH 1-1-1, in band"
    axes.set_title(caption(data, f"Fractional spur, {case}"))
    save(figure, folder, "spur.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="JSON file of one run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args()
    data = read(args.data)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        plot(data, args.out)
    except (ValueError, TypeError) as error:
        raise SystemExit(f"plot_model: {args.data}: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
