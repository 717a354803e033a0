import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from murflash import clocks, spectrum
from murflash.measure import MeasureError

LSB = 0.03125               # array LSB, V
WAVE = "tha_wave.txt"
NODES = "tha_nodes.txt"
PLAN = "tha_plan.txt"
LATCHES = "tha_latches.txt"
NETLIST = "cells.spice"
WAVE_COLUMNS = ("v(clk)", "v(clk_latch)", "v(vhp)", "v(vhn)", "v(sp)", "v(sn)", "v(vcm)")
PLAN_KEYS = ("tclk", "fullscale", "warmup", "levels", "cycles", "jsine", "nsine", "sinebin")

# DC levels after the warm-up at -1, in units of the full scale
LEVELS = (1.0, -1.0, 1.2, -1.2, -0.25, 0.0, 0.25)
FULL_SCALE_STEPS = (0, 1)   # levels entered by a step from one end of the range to the other

# DEVICE VOLTAGES
INSTANCE = "xtha"
CELL = "tha"
GROUND = {"vss": "0"}       # the bench names every other port of the cell after the port
DURATION = 50e-12           # a voltage counts once it lasts this long; edge overshoot is shorter
CHANNEL = 0.5               # gate drive above which the channel shields the gate from the bulk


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
    if plan["levels"] != len(LEVELS):
        raise ThaError(f"plan has {plan['levels']} DC levels, not {len(LEVELS)}")
    if plan["cycles"] < 3:
        raise ThaError(f"plan holds each level for {plan['cycles']} samples; the step error needs 3")
    if not plan["tclk"] > 0 or not plan["fullscale"] > 0:
        raise ThaError("plan period or full scale is not positive")
    return plan


def read_voltages(path, names):
    """Time and the named v(...) columns of a wrdata file, keyed by node."""
    table = read_named_table(path, names)
    time = table["scale"]
    if np.any(np.diff(time) <= 0):
        raise ThaError(f"{path}: time does not increase")
    return time, {name[2:-1]: table[name] for name in names}


def read_wave(path):
    return read_voltages(path, WAVE_COLUMNS)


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


# FIGURES OF THE HELD SAMPLES

def figures(samples, plan):
    def take(j):
        if j not in samples:
            raise ThaError(f"no held sample after sampling edge {j}")
        return samples[j]

    # level k steps in just after edge warmup + k cycles, so the sample of the
    # next edge is its first; the second-to-last is the settled reference,
    # because the following step comes during the hold of the last one
    first, settled = [], []
    for k, level in enumerate(LEVELS):
        j = plan["warmup"] + k * plan["cycles"] + 1
        first.append(take(j))
        settled.append(take(j + plan["cycles"] - 2))
        vin = first[-1][0]
        if abs(vin - level * plan["fullscale"]) > 0.01 * plan["fullscale"]:
            raise ThaError(f"level {k} is {vin:.4f} V at the pins, not {level:+g} of full scale")

    high, low = first[LEVELS.index(1.0)], first[LEVELS.index(-1.0)]
    mid = first[LEVELS.index(0.0)]
    low_quarter, high_quarter = first[LEVELS.index(-0.25)], first[LEVELS.index(0.25)]
    gain = (high_quarter[1] - low_quarter[1]) / (high_quarter[0] - low_quarter[0])
    fs_err = ((high[1] - low[1]) - gain * (high[0] - low[0])) / 2 / LSB
    steps = [(first[k][1] - settled[k][1]) / LSB for k in FULL_SCALE_STEPS]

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
        "step_error_up_lsb": steps[0],
        "step_error_down_lsb": steps[1],
        "step_error_lsb": max(abs(step) for step in steps),
        "hd3_dbc": spectrum.harmonic_dbc(held, bin_, 3),
        "sndr_db": spectrum.sndr_db(held, bin_),
        "sine_gain": sine_gain,
    }


# DEVICE VOLTAGES

def read_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise ThaError(f"{path} is missing")
    return read_subcircuits_text(path.read_text())


def read_subcircuits_text(text):
    """{name: (ports, [instance lines as word lists])} of a SPICE netlist, lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    cells, body = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            body = []
            cells[words[1]] = ([w for w in words[2:] if "=" not in w], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None and words[0].startswith("x"):
            body.append(words)
    return cells


def transistors(cells, cell, prefix, nets):
    """(name, polarity, drain, gate, source, bulk nodes) of every MOS under an instance."""
    if cell not in cells:
        raise ThaError(f"the netlist has no subcircuit {cell}")
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise ThaError(f"{prefix} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    port_net = dict(zip(ports, nets))

    def net(name):
        return port_net.get(name, f"{prefix}.{name}")

    found = []
    for words in body:
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        name = f"{prefix}.{words[0]}"
        kind = re.match(r"sky130_fd_pr__([np])fet", model)
        if kind:
            if len(nodes) != 4:
                raise ThaError(f"{name} has {len(nodes)} terminals, not 4")
            found.append((name, kind.group(1), *[net(n) for n in nodes]))
        elif model in cells:
            found += transistors(cells, model, name, [net(n) for n in nodes])
    return found


def held_level(time, value, duration):
    """The largest level that value stays at or above for at least duration."""
    step = duration / 50
    grid = np.arange(time[0], time[-1], step)
    x = np.interp(grid, time, value)
    n = int(round(duration / step)) + 1
    if x.size < n:
        raise ThaError("the record is shorter than the stress duration")
    # sliding minimum over n points by doubling windows
    width, lows = 1, x
    while 2 * width <= n:
        lows = np.minimum(lows[:-width], lows[width:])
        width *= 2
    lows = np.minimum(lows[: lows.size - (n - width)], lows[n - width:])
    return float(lows.max())


def device_voltages(time, node, devices, start):
    """Largest lasting terminal-pair voltage of each device from start on, as
    {(device, pair): volts}. Gate to bulk counts only while the channel is off."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ThaError("no node voltages after the warm-up")
    t = time[keep]

    def v(name):
        if name == "0":
            return np.zeros_like(t)
        if name not in node:
            raise ThaError(f"node voltages lack v({name})")
        return node[name][keep]

    result = {}
    for name, kind, drain, gate, source, bulk in devices:
        d, g, s, b = v(drain), v(gate), v(source), v(bulk)
        sign = 1 if kind == "n" else -1
        channel = (sign * (g - s) > CHANNEL) | (sign * (g - d) > CHANNEL)
        pairs = {"g-s": g - s, "g-d": g - d, "d-s": d - s, "g-b": np.where(channel, 0.0, g - b)}
        for pair, x in pairs.items():
            result[(name, pair)] = held_level(t, np.abs(x), DURATION)
    return result


def read_nodes(path):
    path = Path(path)
    if not path.is_file():
        raise ThaError(f"{path} is missing")
    header = path.read_text().split("\n", 1)[0].split()
    return read_voltages(path, [name for name in header if name.startswith("v(")])


def stress(folder, plan):
    cells = read_subcircuits(Path(folder) / NETLIST)
    if CELL not in cells:
        raise ThaError(f"the netlist has no subcircuit {CELL}")
    ports = cells[CELL][0]
    devices = transistors(cells, CELL, INSTANCE, [GROUND.get(p, p) for p in ports])
    if not devices:
        raise ThaError(f"{CELL} holds no transistors")
    time, node = read_nodes(Path(folder) / NODES)
    voltages = device_voltages(time, node, devices, plan["warmup"] * plan["tclk"])
    worst = max(voltages, key=voltages.get)
    return voltages[worst], worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tha: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        plan = read_plan(Path(folder) / PLAN)
        time, wave = read_wave(Path(folder) / WAVE)
        result = figures(held_samples(time, wave, plan["tclk"]), plan)
        result["device_v_max"], (device, pair) = stress(folder, plan)
        result |= clocks.latch_figures(Path(folder) / LATCHES)
    except (ThaError, spectrum.SpectrumError, MeasureError) as error:
        print(f"tha: {error}", file=sys.stderr)
        return 1
    print(f"tha: largest device voltage on {device}, {pair}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
