"""Converter figures from testbench waveforms: codes, histograms, linearity, supply rejection, wake time."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from murflash import spectrum

BITS = 5
CODES = 2 ** BITS
LATENCY = 3                 # clk_dig cycles from sample to registered code
# rst_n rises 2 ns into a converter deck, and the encoder's reset synchroniser
# then holds its registers for two edges of clk_dig, so the first two samples
# may read the reset code. A ramp holds its first level for 10 ns, over both.
RESET_SAMPLES = 2
FULL_SCALE_INPUT = 1.0 / 0.54  # differential Vpp at the pins: 1 Vpp at the array over the T/H gain with the array as its load


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_table(path, columns):
    """A wrdata file with one time column, as a (time, {name: values}) pair."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns) + 1:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {len(columns) + 1} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} holds non-finite values or time runs backwards")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(columns)}


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    first, second = signal[edges], signal[edges + 1]
    return time[edges] + (level - first) / (second - first) * (time[edges + 1] - time[edges])


def codes_at(time, bits, instants, high):
    """The binary code of the bit waveforms (LSB first) at each instant."""
    words = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        words += (np.interp(instants, time, bit) > high / 2).astype(int) << weight
    return words


def sampled_codes(time, columns, clock_high, start=0.0, skip=0):
    """Input at each sampling edge of clk after start, less the first skip, and the code that the encoder gives for it."""
    edges = crossings(time, columns["clk"], clock_high / 2, rising=False)
    edges = edges[edges >= start][skip:]
    if len(edges) < LATENCY + 2:
        raise MeasureError(f"only {len(edges)} sampling edges of clk after {start * 1e9:g} ns")
    period = float(np.median(np.diff(edges)))
    count = len(edges) - LATENCY - 1
    inputs = np.interp(edges[:count], time, columns["vid"])
    read = edges[LATENCY:LATENCY + count] + period / 2
    bits = [columns[f"code{bit}"] for bit in range(BITS)]
    return inputs, codes_at(time, bits, read, float(np.median(columns["vddd_level"]))), read


def decision_time(time, phi1e, clk_latch, level, start=0.0):
    """Median time from each sampling edge (phi1e falling) to the next rise of clk_latch, when the latches decide."""
    samples = crossings(time, phi1e, level, rising=False)
    decisions = crossings(time, clk_latch, level, rising=True)
    samples = samples[(samples >= start) & (samples < decisions.max(initial=-np.inf))]
    if samples.size < 4:
        raise MeasureError(f"only {samples.size} sampling edges followed by a decision")
    return float(np.median(decisions[np.searchsorted(decisions, samples)] - samples))


def line_margins(time, clock, lines, level, start=0.0):
    """Shortest time from a transition of any line to the next rising clock edge, and from the edge before it."""
    edges = crossings(time, clock, level, rising=True)
    changes = np.concatenate([crossings(time, line, level, rising) for line in lines for rising in (True, False)])
    changes = changes[changes >= start]
    after = np.searchsorted(edges, changes)
    inside = (after > 0) & (after < edges.size)
    if not inside.any():
        raise MeasureError("no line changes between two clock edges")
    changes, after = changes[inside], after[inside]
    return float(np.min(edges[after] - changes)), float(np.min(changes - edges[after - 1]))


# CODE STATISTICS

def histogram(codes):
    codes = np.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError("codes must be a non-empty list of values from 0 to 31")
    return np.bincount(codes, minlength=CODES)


def missing_codes(codes):
    return int(np.sum(histogram(codes) == 0))


def code_error(inputs, codes):
    """Largest |code - ideal code| for a slowly rising input, with the ideal quantiser fitted to the end transitions."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes)
    if inputs.size != codes.size or inputs.size < CODES:
        raise MeasureError("code error needs one input for each code, and at least 32 of them")
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    above_first = np.flatnonzero(codes >= 1)
    above_last = np.flatnonzero(codes >= CODES - 1)
    if not above_first.size or not above_last.size:
        return float(CODES - 1)
    first, last = (np.mean(inputs[max(index - 1, 0):index + 1]) for index in (above_first[0], above_last[0]))
    step = (last - first) / (CODES - 2)
    if step <= 0:
        return float(CODES - 1)
    ideal = np.clip(np.floor((inputs - first) / step + 1e-9) + 1, 0, CODES - 1)
    return float(np.max(np.abs(codes - ideal)))


def code_near(inputs, codes, value):
    return int(np.asarray(codes)[np.argmin(np.abs(np.asarray(inputs) - value))])


def ideal_code(value):
    """Code of an ideal quantiser over the converter's own full scale at the pins."""
    return int(np.clip(np.floor(value / FULL_SCALE_INPUT * CODES) + CODES // 2, 0, CODES - 1))


def ramp_thresholds(inputs, codes):
    """Input at each of the 31 transitions of a rising ramp, placed by the count of codes below it."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes)
    if inputs.size != codes.size or inputs.size < 4 * CODES:
        raise MeasureError("ramp thresholds need one input for each code read, and four samples a code")
    inputs = np.sort(inputs)
    below = np.array([np.count_nonzero(codes < code) for code in range(1, CODES)])
    if below[0] == 0 or below[-1] == codes.size:
        raise MeasureError("the ramp does not reach both end codes")
    return (inputs[below - 1] + inputs[below]) / 2


def best_fit_inl(thresholds):
    """Largest |INL| in LSB against the least-squares line through the thresholds."""
    thresholds = np.asarray(thresholds, float)
    if thresholds.shape != (CODES - 1,) or not np.all(np.isfinite(thresholds)):
        raise MeasureError(f"linearity needs {CODES - 1} finite thresholds")
    index = np.arange(CODES - 1)
    slope, offset = np.polyfit(index, thresholds, 1)
    if slope <= 0:
        raise MeasureError("thresholds fall from first to last, so the sense is inverted")
    return float(np.max(np.abs((thresholds - offset) / slope - index)))


# LINEARITY FROM THRESHOLDS

def endpoint_linearity(thresholds):
    """(DNL, INL) in endpoint-fit LSB for 31 rising thresholds."""
    thresholds = np.asarray(thresholds, float)
    if thresholds.shape != (CODES - 1,) or not np.all(np.isfinite(thresholds)):
        raise MeasureError(f"linearity needs {CODES - 1} finite thresholds")
    lsb = (thresholds[-1] - thresholds[0]) / (CODES - 2)
    if lsb <= 0:
        raise MeasureError("thresholds fall from first to last, so the sense is inverted")
    dnl = np.diff(thresholds) / lsb - 1
    inl = (thresholds - thresholds[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl


def worst(values):
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


# SUPPLY REJECTION AND WAKE-UP

def psr_db(supply_to_output, input_to_output):
    """Rejection of the supply path against the signal path, both as complex gains to the same output."""
    supply, signal = abs(complex(supply_to_output)), abs(complex(input_to_output))
    if signal == 0:
        raise MeasureError("the signal path has no gain")
    if supply == 0:
        raise MeasureError("the supply path is exactly zero, which no real circuit gives")
    return float(20 * np.log10(signal / supply))


def wake_time(read_times, codes, release, tolerance=1):
    """Time from release until every later code is within tolerance of the final one."""
    read_times, codes = np.asarray(read_times, float), np.asarray(codes)
    after = read_times > release
    if after.sum() < 4:
        raise MeasureError("too few codes after the release")
    final = codes[-1]
    outside = np.flatnonzero(after & (np.abs(codes - final) > tolerance))
    first_good = (outside[-1] + 1) if outside.size else np.flatnonzero(after)[0]
    if first_good >= len(codes) - 2:
        raise MeasureError("the codes never settled within the record")
    return float(read_times[first_good] - release)


def powerdown_code(sampled_times, codes, release):
    """The most common code of the samples taken before the release, the earliest on a tie."""
    asleep = np.asarray(codes)[np.asarray(sampled_times) < release]
    if asleep.size == 0:
        raise MeasureError("no code was sampled in power-down")
    values, first, counts = np.unique(asleep, return_index=True, return_counts=True)
    best = np.flatnonzero(counts == counts.max())
    return int(values[best[np.argmin(first[best])]])


def wake_glitches(read_times, codes, release, asleep_code, tolerance=1):
    """Codes read after the release that are neither the power-down code nor within tolerance of the final code."""
    read_times, codes = np.asarray(read_times, float), np.asarray(codes)
    after = codes[read_times > release]
    if after.size < 4:
        raise MeasureError("too few codes after the release")
    stray = (after != asleep_code) & (np.abs(after - codes[-1]) > tolerance)
    return int(stray.sum())


# TESTBENCH POSTS

def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


CODE_COLUMNS = ["clk", "vid", "vddd_level"] + [f"code{bit}" for bit in range(BITS)]
LINE_COLUMNS = ["clk_dig", "phi1e", "clk_latch"] + [f"t{line}" for line in range(CODES - 1)]


def line_figures(folder):
    """Time the preamps settle before the decision, and the margins of t at the encoder's register edge."""
    time, columns = read_table(folder / "lines.txt", LINE_COLUMNS)
    vdda, vddd = float(np.max(columns["phi1e"])), float(np.max(columns["clk_dig"]))
    edges = crossings(time, columns["clk_dig"], vddd / 2, rising=True)
    if edges.size <= RESET_SAMPLES + LATENCY:
        raise MeasureError(f"only {edges.size} rising edges of clk_dig")
    start = edges[RESET_SAMPLES]
    lines = [columns[f"t{line}"] for line in range(CODES - 1)]
    setup, hold = line_margins(time, columns["clk_dig"], lines, vddd / 2, start)
    return {"decision_ns": decision_time(time, columns["phi1e"], columns["clk_latch"], vdda / 2, start) * 1e9,
            "t_setup_ns": setup * 1e9, "t_hold_ns": hold * 1e9}


def ramp_figures(inputs, codes):
    counts = histogram(codes)
    linearity = {}
    if counts.min():
        thresholds = ramp_thresholds(inputs, codes)
        linearity = {"inl_fit_lsb": best_fit_inl(thresholds),
                     "full_scale_vpp": (thresholds[-1] - thresholds[0]) * CODES / (CODES - 2)}
    return linearity | {
        "missing_codes": missing_codes(codes),
        "code_error_max": code_error(inputs, codes),
        "code_quarter_fs": code_near(inputs, codes, FULL_SCALE_INPUT / 4),
        "samples": len(codes),
        "min_hits": int(counts.min()),
    }, counts


def sine_figures(record, cycles=59):
    if record.size < 128:
        raise MeasureError(f"only {record.size} codes, and the coherent record needs 128")
    counts = histogram(record)
    return {"missing_codes": missing_codes(record), "sndr_codes_db": spectrum.sndr_db(record, cycles),
            "min_hits": int(counts.min())}, counts


def post_ramp(folder):
    time, columns = read_table(folder / "codes.txt", CODE_COLUMNS)
    inputs, codes, _ = sampled_codes(time, columns, float(np.max(columns["clk"])), skip=RESET_SAMPLES)
    return ramp_figures(inputs, codes)


def entry_glitches(read_times, codes, entry, awake_code, asleep_code, tolerance=1):
    """Codes read after power-down entry that are neither the power-down code nor within tolerance of the code before it."""
    read_times, codes = np.asarray(read_times, float), np.asarray(codes)
    after = codes[read_times > entry]
    if after.size < LATENCY + 2:
        raise MeasureError("too few codes after the power-down entry")
    if after[-1] != asleep_code:
        raise MeasureError(f"the last code after the entry is {after[-1]}, not the power-down code {asleep_code}")
    stray = (after != asleep_code) & (np.abs(after - awake_code) > tolerance)
    return int(stray.sum())


def post_wakeup(folder):
    time, columns = read_table(folder / "codes.txt", CODE_COLUMNS + ["pd"])
    pd_level = float(np.max(columns["pd"])) / 2
    release = crossings(time, columns["pd"], pd_level, rising=False)
    entry = crossings(time, columns["pd"], pd_level, rising=True)
    if release.size != 1 or entry.size > 1 or (entry.size and entry[0] < release[0]):
        raise MeasureError(f"pd fell {release.size} times and rose {entry.size} times, not once each in that order")
    inputs, codes, read = sampled_codes(time, columns, float(np.max(columns["clk"])))
    sampled = read - (LATENCY + 0.5) * float(np.median(np.diff(read)))
    asleep = powerdown_code(sampled, codes, release[0])

    # wake-up: the samples decided before any entry. A sample taken less than
    # a period before the entry is decided after it and reads the power-down code.
    period = float(np.median(np.diff(read)))
    awake = sampled < entry[0] - period if entry.size else np.ones(codes.size, dtype=bool)
    wake_read, wake_codes = read[awake], codes[awake]
    expected = ideal_code(float(np.median(inputs[awake])))
    final_error = abs(int(wake_codes[-1]) - expected)
    # A converter that never wakes shows its power-down code for ever and settles at once.
    if final_error > 1 or int(wake_codes[-1]) == asleep:
        raise MeasureError(f"final code {wake_codes[-1]} against {expected} for the input and {asleep} in power-down: "
                           "the converter did not wake")
    figures = {"wake_ns": wake_time(wake_read, wake_codes, release[0]) * 1e9, "final_code": int(wake_codes[-1]),
               "final_code_error": final_error, "powerdown_code": asleep,
               "stray_codes": wake_glitches(wake_read, wake_codes, release[0], asleep)}
    if entry.size:
        figures["entry_codes"] = entry_glitches(read, codes, entry[0], int(wake_codes[-1]), asleep)
    return figures, None


def simulation_failures(log):
    """Lines of an ngspice log that void its run."""
    return [line for line in log.splitlines()
            if line.lower().startswith(("error", "fatal")) or "aborted" in line or "simulation interrupted" in line]


def logged_value(text, name):
    # a figure printed twice with two values means the analysis ran twice
    found = {line.split("=", 1)[1].split()[0] for line in text.splitlines() if line.split("=", 1)[0].strip() == name}
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} different values of {name}, not one")
    (word,) = found
    try:
        return float(word)
    except ValueError:
        raise MeasureError(f"{name} = {word} is not a number") from None


def _log(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def post_psr(folder):
    text = _log(folder)
    return {"psr_db": psr_db(logged_value(text, "supply_gain"), logged_value(text, "signal_gain"))}, None


SUPPLY_PINS = ("vdda", "vddd", "refh", "refl", "vcm")


def post_power(folder):
    text = _log(folder)
    powers = {pin: -logged_value(text, f"v_{pin}") * logged_value(text, f"i_{pin}") for pin in SUPPLY_PINS}
    if any(power < 0 for power in (powers["vdda"], powers["vddd"])):
        raise MeasureError("a supply delivers negative power, so a source is the wrong way round")
    figures = {f"{pin}_mw": power * 1e3 for pin, power in powers.items()}
    return {"total_mw": sum(powers.values()) * 1e3} | figures, None


def post_powerdown(folder):
    text = _log(folder)
    currents = {pin: -logged_value(text, f"i_{pin}") * 1e6 for pin in ("vdda", "vddd")}
    return {"idd_ua": sum(currents.values())} | {f"{pin}_ua": value for pin, value in currents.items()}, None


POSTS = {"power": post_power, "powerdown": post_powerdown, "psr": post_psr, "ramp400": post_ramp, "wakeup": post_wakeup}


def print_figures(figures, counts=None):
    """Figures as signoff reads them, after the histogram line when there is one."""
    if counts is not None:
        print("histogram " + " ".join(f"{code}:{count}" for code, count in enumerate(counts)))
    for name, value in figures.items():
        print(f"{name} = {value:g}")


def main(argv):
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m murflash.measure {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        figures, counts = POSTS[argv[0]](_folder())
    except (MeasureError, spectrum.SpectrumError) as error:
        print(f"Error: {error}")
        return 1
    print_figures(figures, counts)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
