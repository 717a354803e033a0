import math
import os
import sys
from pathlib import Path

import numpy as np

from murflash import spectrum

LSB = 0.03125               # array LSB, V
WAVE = "tha_wave.txt"
PLAN = "tha_plan.txt"
WAVE_COLUMNS = ("v(clk)", "v(clk_latch)", "v(vhp)", "v(vhn)", "v(sp)", "v(sn)", "v(vcm)")
PLAN_KEYS = ("tclk", "fullscale", "warmup", "levels", "cycles", "jsine", "nsine", "sinebin")


class ThaError(Exception):
    pass


# FILES

def read_named_table(path, names):
    """A wrdata file written with wr_vecnames, as {name: column}; scale columns are dropped."""
    path = Path(path)
    if not path.is_file():
        raise ThaError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ThaError(f"{path} has no data rows")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ThaError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != len(header):
        raise ThaError(f"{path} has {len(header)} names over {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ThaError(f"{path} holds non-finite values")
    missing = [name for name in names if name not in header]
    if missing:
        raise ThaError(f"{path} lacks {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in names} | {"scale": data[:, 0]}


def read_plan(path):
    table = read_named_table(path, PLAN_KEYS)
    plan = {key: float(table[key][0]) for key in PLAN_KEYS}
    for key in ("warmup", "levels", "cycles", "jsine", "nsine", "sinebin"):
        if plan[key] != round(plan[key]) or plan[key] < (0 if key == "warmup" else 1):
            raise ThaError(f"plan entry {key} = {plan[key]} is not a count")
        plan[key] = int(plan[key])
    if plan["levels"] != 5:
        raise ThaError(f"plan has {plan['levels']} DC levels, not 5 (-FS, -FS/4, 0, +FS/4, +FS)")
    if not plan["tclk"] > 0 or not plan["fullscale"] > 0:
        raise ThaError("plan period or full scale is not positive")
    return plan


def read_wave(path):
    table = read_named_table(path, WAVE_COLUMNS)
    time = table["scale"]
    if np.any(np.diff(time) <= 0):
        raise ThaError(f"{path}: time does not increase")
    return time, {name[2:-1]: table[name] for name in WAVE_COLUMNS}


# HELD SAMPLES

def rising_edges(time, signal):
    level = (signal.max() + signal.min()) / 2
    if signal.max() - signal.min() < 0.5:
        raise ThaError("clk_latch does not switch")
    above = signal > level
    i = np.nonzero(~above[:-1] & above[1:])[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def held_samples(time, wave, tclk):
    """For each sampling edge j (clk falling at j tclk): input difference at the edge,
    held difference and held common mode minus vcm where clk_latch rises in the next hold."""
    samples = {}
    for t_latch in rising_edges(time, wave["clk_latch"]):
        j = int(math.floor(t_latch / tclk))
        if j < 1 or t_latch - j * tclk > 0.9 * tclk:
            continue
        t_edge = j * tclk
        vin = np.interp(t_edge, time, wave["sp"]) - np.interp(t_edge, time, wave["sn"])
        vhp = np.interp(t_latch, time, wave["vhp"])
        vhn = np.interp(t_latch, time, wave["vhn"])
        vcm = np.interp(t_latch, time, wave["vcm"])
        samples[j] = (vin, vhp - vhn, (vhp + vhn) / 2 - vcm)
    return samples


# FIGURES

def figures(samples, plan):
    def take(j):
        if j not in samples:
            raise ThaError(f"no held sample after sampling edge {j}")
        return samples[j]

    # DC levels: the second-to-last sample of each, because the next level
    # steps in during the hold of the last one
    dc = [take(plan["warmup"] + plan["cycles"] * (k + 1) - 1) for k in range(plan["levels"])]
    vin = np.array([s[0] for s in dc])
    if np.any(np.diff(vin) <= 0):
        raise ThaError(f"DC input levels {vin} do not rise")
    low, low_quarter, mid, high_quarter, high = dc
    gain = (high_quarter[1] - low_quarter[1]) / (high_quarter[0] - low_quarter[0])
    fs_err = ((high[1] - low[1]) - gain * (high[0] - low[0])) / 2 / LSB

    # coherent sine
    j0 = plan["jsine"]
    held = np.array([take(j0 + i)[1] for i in range(plan["nsine"])])
    bin_ = plan["sinebin"]
    sine_gain = spectrum.tone_amplitude(held, bin_) / plan["fullscale"]

    return {
        "cm_err_low_mv": low[2] * 1e3,
        "cm_err_mid_mv": mid[2] * 1e3,
        "cm_err_high_mv": high[2] * 1e3,
        "cm_err_max_mv": max(abs(level[2]) for level in (low, mid, high)) * 1e3,
        "gain": gain,
        "fs_err_lsb": fs_err,
        "hd3_dbc": spectrum.harmonic_dbc(held, bin_, 3),
        "sndr_db": spectrum.sndr_db(held, bin_),
        "sine_gain": sine_gain,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tha: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        plan = read_plan(Path(folder) / PLAN)
        time, wave = read_wave(Path(folder) / WAVE)
        result = figures(held_samples(time, wave, plan["tclk"]), plan)
    except (ThaError, spectrum.SpectrumError) as error:
        print(f"tha: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
