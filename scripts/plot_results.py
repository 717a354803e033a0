"""Plots of the typical-corner ramp and thresholds from a signoff run folder, for the README."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from murflash import halves, measure


def ramp_plot(folder, output):
    inputs, codes = halves.joined_codes(sorted(folder.glob("half*")))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.step(inputs, codes, where="post", linewidth=1)
    axis.plot(inputs, codes, ".", markersize=3)
    axis.set_xlabel("differential input at the pins (V)")
    axis.set_ylabel("code")
    axis.set_title("Ramp at 300 MS/s, tt, extracted array")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def threshold_plot(folders, output):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for folder in folders:
        data = np.loadtxt(folder / "thresholds.txt", ndmin=2)
        _, inl = measure.endpoint_linearity(data[:, 1])
        axis.plot(np.arange(1, 32), inl, marker=".", linewidth=0.8, label=folder.name.replace("_", " "))
    axis.axhline(0.6, color="red", linewidth=0.8)
    axis.axhline(-0.6, color="red", linewidth=0.8)
    axis.set_xlabel("threshold")
    axis.set_ylabel("INL (LSB, endpoint)")
    axis.set_title("INL of six mismatch samples, tt, extracted array")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/NAME of a finished signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    ramp_plot(spec / "ramp" / "tt", args.out / "ramp_tt.png")
    samples = sorted((spec / "thresholds").glob("tt_sample_*"))
    if not samples:
        print(f"no threshold samples under {spec / 'thresholds'}", file=sys.stderr)
        return 1
    threshold_plot(samples, args.out / "inl_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
