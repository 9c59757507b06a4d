#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# collect_model_runs.py  model parameters of sampled runs into one file
# ------------------------------------------------------------------------------
"""Gathers model_parameters.json of every mismatch sample of one model run
(signoff sim ... model --samples N --out FOLDER) into the input of
plot_model.py."""

import argparse
import json
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of signoff sim")
    parser.add_argument("corner")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="words naming the run for the plot captions")
    arguments = parser.parse_args()

    folder = Path(arguments.runs) / "spec" / "model"
    paths = sorted(folder.glob(f"{arguments.corner}_sample_*/model_parameters.json"),
                   key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not paths:
        sys.exit(f"collect_model_runs: no sample of {arguments.corner} under {folder}")
    samples = [json.loads(path.read_text()) for path in paths]
    density = max(sample["noise_density"] for sample in samples)
    data = {"run": arguments.run, "source": "extracted layout", "samples": samples, "noise_density": density}
    Path(arguments.output).write_text(json.dumps(data, indent=1) + "\n")
    print(f"collect_model_runs: {len(samples)} samples of {arguments.corner} into {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
