"""Plots for the README and the datasheet from a full signoff run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from murflash import measure, model, parts, spectrum

DNL_LIMIT = 0.5
INL_LIMIT = 0.6


class PlotError(Exception):
    pass


def runs(spec, bench, pattern="*"):
    found = sorted(path for path in (spec / bench).glob(pattern) if path.is_dir())
    if not found:
        raise PlotError(f"no {bench} run matches {spec / bench / pattern}")
    return found


def label(folder):
    """'ss_cold sample 3' from the folder name ss_cold_sample_3."""
    corner, _, sample = folder.name.partition("_sample_")
    return f"{corner} sample {sample}" if sample else corner


def new_figure():
    return plt.subplots(figsize=(5, 3.2), dpi=100)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# RAMP AT TYPICAL

def ramp_plot(spec, output):
    (folder,) = runs(spec, "ramp", "tt")
    # the first samples of each part hold the reset code, as in the ramp's own figures
    inputs, codes = parts.joined_codes(sorted(folder.glob("part*")), skip=measure.RESET_SAMPLES)
    figure, axis = new_figure()
    axis.step(inputs, codes, where="post", linewidth=1)
    axis.plot(inputs, codes, ".", markersize=3)
    axis.set_xlabel("differential input at the pins (V)")
    axis.set_ylabel("code")
    axis.set_title("Ramp at 300 MS/s, tt, extracted array")
    axis.grid(alpha=0.3)
    save(figure, output)
    return folder


# WORST MISMATCH SAMPLE

def linearity(folder):
    data = np.loadtxt(folder / "thresholds.txt", ndmin=2)
    if data.shape[0] != model.CHANNELS:
        raise PlotError(f"{folder / 'thresholds.txt'} holds {data.shape[0]} thresholds, not {model.CHANNELS}")
    return measure.endpoint_linearity(data[:, 1])


def linearity_plot(spec, output):
    samples = runs(spec, "thresholds", "*_sample_*")
    found = {folder: linearity(folder) for folder in samples}

    # the sample nearest to either limit
    def share(folder):
        dnl, inl = found[folder]
        return max(np.max(np.abs(dnl)) / DNL_LIMIT, np.max(np.abs(inl)) / INL_LIMIT)

    worst = max(samples, key=share)
    dnl, inl = found[worst]
    figure, axis = new_figure()
    axis.bar(np.arange(1, model.CHANNELS), dnl, width=0.6, label="DNL")
    axis.plot(np.arange(1, model.CHANNELS + 1), inl, "o-", color="tab:orange", markersize=3, linewidth=1, label="INL")
    for limit, color in ((DNL_LIMIT, "tab:blue"), (INL_LIMIT, "tab:orange")):
        axis.axhline(limit, color=color, linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color=color, linestyle="--", linewidth=0.8)
    axis.set_xlabel("code (DNL) and threshold (INL)")
    axis.set_ylabel("LSB, endpoint fit")
    axis.set_title(f"DNL and INL, {label(worst)}, worst of {len(samples)} runs", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, output)
    return worst


# MODEL SPECTRUM

def spectrum_plot(spec, output):
    samples = runs(spec, "model", "*_sample_*")
    results = {}
    for folder in samples:
        try:
            results[folder] = model.evaluate(folder / "blocks.json")
        except (model.ModelError, spectrum.SpectrumError) as error:
            raise PlotError(f"{folder}: {error}") from None
    worst = min(samples, key=lambda folder: results[folder]["sndr_db"])
    result = results[worst]

    codes = result["codes"].astype(float)
    amplitudes = spectrum.amplitudes(codes - codes.mean())
    level = 20 * np.log10(np.maximum(amplitudes, 1e-9) / (model.CODES / 2))
    frequency = np.arange(level.size) * model.RATE / model.POINTS / 1e6
    third = spectrum.folded_bin(3 * model.CYCLES, model.POINTS)

    figure, axis = new_figure()
    axis.plot(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
    marks = ((model.CYCLES, f"fundamental {level[model.CYCLES]:.1f} dBFS"),
             (third, f"HD3 {level[third] - level[model.CYCLES]:.1f} dBc"))
    for index, text in marks:
        axis.plot(frequency[index], level[index], "v", color="tab:red", markersize=5)
        axis.annotate(text, (frequency[index], level[index]), textcoords="offset points",
                      xytext=(-6, 4), ha="right", fontsize=7)
    axis.text(0.02, 0.95, f"SNDR {result['sndr_db']:.2f} dB", transform=axis.transAxes, fontsize=8, va="top")
    axis.set_ylim(-100, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model, {result['frequency_hz'] / 1e6:.2f} MHz, {label(worst)}, worst of {len(samples)} runs",
                   fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, output)
    return worst


# WAKE-UP AT THE SLOWEST CORNER

def wakeup_plot(spec, output):
    corners = runs(spec, "wakeup")
    times = {}
    for folder in corners:
        try:
            times[folder] = measure.post_wakeup(folder)[0]["wake_ns"]
        except measure.MeasureError as error:
            raise PlotError(f"{folder}: {error}") from None
    slowest = max(corners, key=times.get)

    time, columns = measure.read_table(slowest / "codes.txt", measure.CODE_COLUMNS + ["pd"])
    bias_time, bias = measure.read_table(slowest / "bias.txt", ["latch_reset", "nbias"])
    release = measure.crossings(time, columns["pd"], float(np.max(columns["pd"])) / 2, rising=False)[0]
    _, codes, read = measure.sampled_codes(time, columns, float(np.max(columns["clk"])))

    figure, axis = new_figure()
    axis.step((read - release) * 1e9, codes, where="post", color="tab:blue", linewidth=1)
    axis.set_xlabel("time after pd falls (ns)")
    axis.set_ylabel("code", color="tab:blue")
    axis.set_ylim(-1, 32)
    axis.axvline(times[slowest], color="tab:green", linestyle="--", linewidth=0.8)
    reset = axis.twinx()
    reset.plot((bias_time - release) * 1e9, bias["latch_reset"], color="tab:red", linewidth=0.8)
    reset.set_ylabel("latch_reset (V)", color="tab:red")
    axis.set_title(f"Wake-up at {label(slowest)}, slowest of {len(corners)}: {times[slowest]:.1f} ns", fontsize=10)
    axis.grid(alpha=0.3)
    save(figure, output)
    return slowest


PLOTS = {
    "ramp_tt.png": ramp_plot,
    "linearity_worst.png": linearity_plot,
    "model_spectrum.png": spectrum_plot,
    "wakeup_slowest.png": wakeup_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/NAME of a finished signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    failed = 0
    for name, plot in PLOTS.items():
        try:
            if not spec.is_dir():
                raise PlotError(f"{spec} is missing")
            chosen = plot(spec, args.out / name)
            print(f"wrote {args.out / name} from {chosen}")
        except (PlotError, measure.MeasureError, OSError, ValueError) as error:
            print(f"Error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
