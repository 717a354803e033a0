from concurrent.futures import ThreadPoolExecutor
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from murflash import measure, parts, spectrum, thresholds
from murflash.tha import read_subcircuits_text

CHANNELS = thresholds.CHANNELS
LSB = thresholds.LSB
PERIOD = 1 / 300e6
BOLTZMANN = 1.380649e-23
TAPS, OUTPUTS = thresholds.TAPS, thresholds.OUTPUTS

# T/H RUN
AMPLITUDE = 0.875           # differential peak at the pins, -0.5 dBFS at typical
INPUT_CM = 0.9
STEP_DELAY = 0.5e-9         # the input moves this long after a sampling edge, once the input switches are open
THA_WARMUP = 3              # the held samples settle from the operating point within 0.03 mV by the fourth
DC_LEVELS = (-1.0,) * (THA_WARMUP + 1) + (1.0, 1.0, -1 / 3, 1 / 3)   # of AMPLITUDE, from sample 1
STEP_SAMPLE = THA_WARMUP + 2   # first sample after the full-scale step
# At ss_hot the held samples still drift by about 3 mV a sample over the warm-up, which leaves 0.5 to 0.8 mV rms
# against one odd cubic and moves G by about 0.5 %; a run far from its operating point misses by more.
FIT_RESIDUAL = 1.5e-3       # V rms, largest departure of the DC levels from one odd cubic
SINE_POINTS = 9
SINE_CYCLES = 4             # 133.3 MHz: the harmonics 2 to 4 fold to bins 1, 3 and 2
SHAPE_STEP = 10e-12         # grid on which the held waveform is read
SHAPE_TOLERANCE = 1e-4      # of the held level

# SETTLING RUN
# One held level midway between two thresholds serves both. Checked once at tt against a level on each
# threshold, it gave every channel's shift within 0.009 LSB; a level on one threshold serving its two neighbours
# was off by up to 0.018 LSB.
GROUP = 2

# NOISE
NOISE_CHANNEL = 16
NOISE_BAND = (1e5, 1e11)    # from about the reciprocal of the model's record, 13.7 us, upward
GAMMA = 1.0                 # channel noise factor of the latch input pair
PMOS_THRESHOLD = 0.45       # the StrongARM integrates until its outputs fall this far

# CLOCKED CHECK
BINS = (0.05, 0.10, 0.15)   # LSB
BEYOND = 0.2
CLOCKED_WARMUP = 2          # samples at the first level before the record
CLOCKED_RUNS = 2            # side by side; each holds about 1.3 GB, and the check starts while the ramps still run


class BenchError(Exception):
    pass


# RUNS

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_columns(path, count):
    """A wrdata table with one scale column and count values, as an array of count + 1 columns."""
    time, columns = measure.read_table(path, [str(index) for index in range(count)])
    return np.column_stack([time] + [columns[str(index)] for index in range(count)])


# T/H RUN

def tha_plan():
    """The DC input at the pins of the first samples of the T/H run, and the number of the first sine sample."""
    dc = [AMPLITUDE * level for level in DC_LEVELS]
    return dc, len(dc) + 1


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6f}" for time, value in points)


def level_points(values):
    """PWL points of a differential input that holds values[k] for sample k + 1, sampled at (k + 1) periods.
    Each value starts STEP_DELAY after the edge before its sample, so the whole track before the edge sees it."""
    points = [(0.0, values[0])]
    for sample in range(2, len(values) + 1):
        moves = (sample - 1) * PERIOD + STEP_DELAY
        points += [(moves, values[sample - 2]), (moves + 50e-12, values[sample - 1])]
    return points


def tha_deck(header, netlist):
    dc, first_sine = tha_plan()
    points = level_points(dc)
    sine_start = len(dc) * PERIOD + STEP_DELAY
    points += [(sine_start, dc[-1]), (sine_start + 50e-12, 0.0)]
    frequency = SINE_CYCLES / SINE_POINTS / PERIOD
    stop = (first_sine + SINE_POINTS - 1) * PERIOD + 2.9e-9
    lines = [
        "model: T/H with the array, ladder and bias as its load, behind clockgen",
        f".include {header}", f".include {netlist}",
        # Against a run at reltol 1e-4 with 20 ps steps, a 50 ps step limit moved the gain by 0.05 % with device
        # bypass and 0.24 % without, and c3 by 30 and 15 %. Without bypass at 100 ps both came within 0.02 % and
        # 7 % for the same time.
        ".options bypass=0",
        # Without gmin stepping the operating point falls back to a transient one, from which the held samples
        # start millivolts off and take several more samples to settle. Without bypass it finds the right bias.
        ".options gminsteps=10",
        "Vdda vdda 0 {vdd}", "Vcm vcm 0 1.25", "Vrefh vrefh 0 1.5625", "Vrefl vrefl 0 0.9375", "Vpd pd 0 0",
        # clk falls at every multiple of the period, and each falling edge samples
        f"Vclk clksrc 0 PULSE(0 {{vdd}} {PERIOD / 2 - 25e-12:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})",
        "Rclk clksrc clk 50",
        "Xclock clk phi1 phi1e clk_latch clk_dig vdda 0 clockgen",
        "Cw1 phi1 0 20f", "Cw1e phi1e 0 20f", "Cwl clk_latch 0 200f", "Cwd clk_dig 0 5f",
        # the 31 StrongARM clock inputs and one level-shifter input
        "Xtail 0 clk_latch 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=31",
        "Xreset vdda clk_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=62",
        "Xlsn 0 clk_dig 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "Xlsp vdda clk_dig vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"Vdcp sdp 0 PWL({pwl((time, INPUT_CM + value / 2) for time, value in points)})",
        f"Vdcn sdn 0 PWL({pwl((time, INPUT_CM - value / 2) for time, value in points)})",
        f"Vsinp sp sdp SIN(0 {AMPLITUDE / 2} {frequency:.9g} {sine_start + 25e-12:.9g})",
        f"Vsinn sn sdn SIN(0 {-AMPLITUDE / 2} {frequency:.9g} {sine_start + 25e-12:.9g})",
        "Rsp sp vinp 50", "Rsn sn vinn 50",
        "Xtha vinp vinn vcm phi1 phi1e vhp vhn vdda 0 tha",
        "Xbias pd nbias reset vdda 0 bias", "Cwbias nbias 0 150f",
        f"Xladder vrefh vrefl {TAPS} ladder",
        # the array outputs are left open: preamp2 is not part of what the T/H sees
        f"Xarray vhp vhn {TAPS} {OUTPUTS} nbias vdda 0 array",
        ".control", "set num_threads=1", "set wr_singlescale",
        "save clk clk_latch vhp vhn sp sn vdda",
        f"tran 20p {stop:.6g} 0 100p",
        "wrdata tha.txt v(clk) v(clk_latch) v(vhp)-v(vhn) v(sp)-v(sn) v(vdda)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def held_samples(time, clock, latch_clock, held, pins, supply):
    """Sampling edges (clk falling at the pins), decisions (clk_latch rising) and, for every edge that has a
    decision after it, the held difference at that decision and the input at the edge. Sample k is the k-th
    falling edge, k periods into the run."""
    half = float(np.median(supply)) / 2
    edges = measure.crossings(time, clock, half, rising=False)
    decisions = measure.crossings(time, latch_clock, half, rising=True)
    samples = []
    for number, edge in enumerate(edges, start=1):
        if abs(edge - number * PERIOD) > 0.3e-9:
            raise BenchError(f"sampling edge {number} lies at {edge * 1e9:.3f} ns, not near {number * PERIOD * 1e9:.3f} ns")
        later = decisions[(decisions > edge) & (decisions < edge + PERIOD)]
        if later.size == 0:
            break
        samples.append((edge, later[0], float(np.interp(later[0], time, held)), float(np.interp(edge, time, pins))))
    if not samples:
        raise BenchError("no sampling edge is followed by a latch decision")
    edges, decisions, values, inputs = (np.array(column) for column in zip(*samples))
    return edges, decisions, values, inputs


def memory(held, step=STEP_SAMPLE):
    """Share of the previous held sample in the next, from the first sample after the full-scale step
    (held[step], samples counted from 1) against the settled one after it and the settled one before."""
    first, settled, before = held[step - 1], held[step], held[step - 2]
    if abs(before - settled) < 1e-3:
        raise BenchError("the full-scale step of the T/H run is missing")
    return float((first - settled) / (before - settled))


def fresh_samples(held, mu):
    """Held samples with the previous sample's share removed, held[n] - mu held[n-1], from the second on."""
    held = np.asarray(held, float)
    return held[1:] - mu * held[:-1]


def dc_gain(inputs, fresh):
    """Linear coefficient of fresh = offset + G u + b u^3 over the DC levels, and the cubic b / G. Levels that
    miss one odd cubic by more than FIT_RESIDUAL show a run that has not settled from its operating point."""
    inputs, fresh = np.asarray(inputs, float), np.asarray(fresh, float)
    if inputs.size < 4 or np.unique(np.round(inputs, 6)).size < 3:
        raise BenchError("the T/H run needs at least three DC levels for its gain")
    basis = np.column_stack([np.ones(inputs.size), inputs, inputs ** 3])
    (offset, gain, cubic), *_ = np.linalg.lstsq(basis, fresh, rcond=None)
    if not gain > 0:
        raise BenchError(f"the T/H gain is {gain:.4g}, not positive")
    residual = float(np.sqrt(np.mean((fresh - basis @ [offset, gain, cubic]) ** 2)))
    if residual > FIT_RESIDUAL:
        raise BenchError(f"the DC levels of the T/H run miss one odd cubic by {residual * 1e3:.2f} mV rms, "
                         "so the run has not settled")
    return float(gain), float(cubic / gain)


def sine_fit(fresh, amplitude, cycles):
    """(G |H|, c3) of fresh = offset + G |H| (u + c3 u^3) for u = amplitude sin(2 pi cycles n / N + phase),
    with the phase of the fundamental bin."""
    fresh = spectrum.record(fresh, cycles)
    points = fresh.size
    phase = np.angle(np.fft.fft(fresh)[cycles]) + np.pi / 2
    angle = 2 * np.pi * cycles * np.arange(points) / points + phase
    basis = np.column_stack([np.ones(points), np.sin(angle), np.sin(angle) ** 3])
    (_, linear, cubic), *_ = np.linalg.lstsq(basis, fresh, rcond=None)
    if not linear > 0:
        raise BenchError("the held sine has no fundamental")
    return float(linear / amplitude), float(cubic / linear / amplitude ** 2)


def time_constant(magnitude, frequency):
    """tau of |H| = 1 / sqrt(1 + (2 pi f tau)^2); a magnitude just above one reads as no loss."""
    if magnitude > 1.01 or not magnitude > 0:
        raise BenchError(f"|H| of the T/H at {frequency / 1e6:.1f} MHz is {magnitude:.4f}")
    if magnitude >= 1:
        return 0.0
    return math.sqrt(1 / magnitude ** 2 - 1) / (2 * math.pi * frequency)


def hold_shape(time, held, edge, value):
    """The held difference over one period from a sampling edge, over the value it has at the decision, as the
    corners of a piecewise-linear waveform within SHAPE_TOLERANCE of it."""
    grid = np.arange(0, PERIOD, SHAPE_STEP)
    shape = np.interp(edge + grid, time, held) / value
    keep = simplify(grid, shape, SHAPE_TOLERANCE)
    return grid[keep], shape[keep]


def simplify(x, y, tolerance):
    """Indices of the points that a piecewise-linear curve through them needs to stay within tolerance of y."""
    keep = {0, len(x) - 1}
    spans = [(0, len(x) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = y[first] + (y[last] - y[first]) * (x[inner] - x[first]) / (x[last] - x[first])
        worst = int(np.argmax(np.abs(y[inner] - line)))
        if abs(y[inner][worst] - line[worst]) > tolerance:
            middle = int(inner[worst])
            keep.add(middle)
            spans += [(first, middle), (middle, last)]
    return np.array(sorted(keep))


def tha_figures(table):
    """T/H gain, memory, |H|, tau, c3, HD3, the decision time and the held waveform, from the run's table."""
    time, clock, latch_clock, held, pins, supply = table.T
    edges, decisions, values, inputs = held_samples(time, clock, latch_clock, held, pins, supply)
    dc, first_sine = tha_plan()
    last = first_sine + SINE_POINTS - 1
    if values.size < last:
        raise BenchError(f"the T/H run gave {values.size} held samples, not {last}")
    if np.max(np.abs(inputs[:len(dc)] - np.array(dc))) > 0.01 * AMPLITUDE:
        raise BenchError("the DC levels of the T/H run did not reach the pins")

    mu = memory(values)
    fresh = fresh_samples(values[:last], mu)                    # samples 2 to last
    gain, cubic_dc = dc_gain(dc[THA_WARMUP:], fresh[THA_WARMUP - 1:len(dc) - 1])
    sine = fresh[first_sine - 2:]
    held_gain, c3 = sine_fit(sine, AMPLITUDE, SINE_CYCLES)
    frequency = SINE_CYCLES / SINE_POINTS / PERIOD
    magnitude = held_gain / gain
    grid, shape = hold_shape(time, held, edges[STEP_SAMPLE], values[STEP_SAMPLE])
    return {
        "gain": gain, "memory": mu, "magnitude": magnitude, "tau_s": time_constant(magnitude, frequency),
        "c3_per_v2": c3, "c3_dc_per_v2": cubic_dc, "frequency_hz": frequency,
        "hd3_dbc": spectrum.harmonic_dbc(values[first_sine - 1:last], SINE_CYCLES, 3),
        "decision_s": float(np.median(decisions - edges)), "shape": (grid, shape),
    }


# SETTLING RUN

def groups(count=CHANNELS, size=GROUP):
    """Channels (counted from 0) that share one held level."""
    return [list(range(start, min(start + size, count))) for start in range(0, count, size)]


def settling_source(levels, grid, shape):
    """vid: zero in track before the first edge, then each level held over one period from its edge with the
    T/H run's own waveform. A behavioural source sets no breakpoints, so the run keeps its own time steps,
    where a PWL source with the same corners took three times as many."""
    points = [(0.0, 0.0)]
    for number, level in enumerate(levels, start=1):
        points += [(number * PERIOD + offset, level * value) for offset, value in zip(grid, shape)]
    pairs = [f"{time:.6g}, {value:.6f}" for time, value in points]
    rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "Bvid vid 0 V = pwl(TIME,\n+ " + ",\n+ ".join(rows) + ")"


def settling_deck(header, netlist, levels, grid, shape, decision):
    stop = len(levels) * PERIOD + decision + 0.1e-9
    lines = ["model: array and preamp2 after held steps from the zero difference of track"]
    lines += thresholds.preamp_circuit(header, netlist, settling_source(levels, grid, shape))
    # Device bypass moves the shifts by up to 0.015 LSB here and saves little time.
    lines.insert(3, ".options bypass=0")
    differences = " ".join(f"v(p2p{k})-v(p2n{k})" for k in range(1, CHANNELS + 1))
    nodes = " ".join(f"p2p{k} p2n{k}" for k in range(1, CHANNELS + 1))
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"save vid {nodes}",
              f"tran 20p {stop:.6g} 0 100p", f"wrdata settle.txt v(vid) {differences}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_shifts(table, levels, decision, members, sweep_vid, sweep_outputs, gains):
    """Threshold shift of each channel at the decision: -(output at the decision - DC output at the same held
    level) / gain, with the DC output read from the sweep at the level that vid has at the decision."""
    time, vid, outputs = table[:, 0], table[:, 1], table[:, 2:]
    shifts = np.full(CHANNELS, np.nan)
    for number, (level, served) in enumerate(zip(levels, members), start=1):
        instant = number * PERIOD + decision
        if instant > time[-1]:
            raise BenchError("the settling run stops before its last decision")
        held = np.interp(instant, time, vid)
        if abs(held - level) > 2 * SHAPE_TOLERANCE * abs(level) + 1e-4:
            raise BenchError(f"the held level {number} reads {held:.5f} V, not {level:.5f} V")
        for k in served:
            dc = np.interp(held, sweep_vid, sweep_outputs[:, k])
            shifts[k] = -(np.interp(instant, time, outputs[:, k]) - dc) / gains[k]
    if not np.all(np.isfinite(shifts)):
        raise BenchError("a channel has no settling shift")
    return shifts


# NOISE

def noise_deck(header, netlist, level, channel=NOISE_CHANNEL):
    lines = ["model: noise of the array and preamp2 at a held level on a mid-scale threshold"]
    lines += thresholds.preamp_circuit(header, netlist, f"Vid vid 0 DC {level:.6f} AC 1")
    # KLU refuses .noise, and the later option wins over the project's klu.
    lines.insert(3, ".options sparse")
    lines += [f"Xlat{channel} p2p{channel} p2n{channel} 0 0 q{channel} vdda 0 latch",
              ".control", "set num_threads=1",
              f"noise v(p2p{channel},p2n{channel}) vid dec 5 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
              "setplot noise1", "set wr_singlescale", "wrdata spectrum.txt onoise_spectrum inoise_spectrum",
              "setplot noise2", "print all > summary.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_input_device(text):
    """Instance name, as ngspice writes it, of the latch's input nfet on inp: XMinp in the schematic, a
    number in an extraction, found by its gate on the port inp."""
    cells = read_subcircuits_text(text)
    if "latch" not in cells:
        raise BenchError("the netlist has no subcircuit latch")
    _, body = cells["latch"]
    found = [words[0] for words in body if len(words) > 5 and words[2] == "inp" and "nfet" in words[5]]
    if len(found) != 1:
        raise BenchError(f"the latch has {len(found)} nfets with their gate on inp, not one")
    return found[0]


def latch_noise_deck(header, netlist, common_mode):
    """One latch with both inputs at the preamp2 output common mode, and the ladder for its string current."""
    device = latch_input_device(Path(netlist).read_text())
    gm = f"@m.xlat.{device}.msky130_fd_pr__nfet_01v8[gm]"
    lines = ["model: one latch with equal inputs, for the noise of its input pair, and the ladder",
             f".include {header}", f".include {netlist}",
             "Vdda vdda 0 {vdd}", f"Vin in 0 {common_mode:.6f}",
             "Vclk clk 0 PULSE(0 {vdd} 0.2n 50p 50p 1n 3.33n)",
             "Xlat in in clk 0 q vdda 0 latch",
             "Vrefh vrefh 0 1.5625", "Vrefl vrefl 0 0.9375", f"Xladder vrefh vrefl {TAPS} ladder",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"save clk xlat.outa xlat.outb {gm} vrefh#branch",
             "tran 2p 0.8n",
             "let string_current = -vrefh#branch[0]", 'echo "string_current $&string_current"',
             f"wrdata pair.txt v(clk) v(xlat.outa) v(xlat.outb) {gm}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def logged_number(log, name):
    lines = [line for line in log.splitlines() if line.strip().strip('"').startswith(name + " ")]
    if len(lines) != 1:
        raise BenchError(f"the log holds {len(lines)} lines of {name}, not one")
    try:
        return float(lines[0].strip().strip('"').split()[1])
    except (IndexError, ValueError):
        raise BenchError(f"unreadable {name}: {lines[0][:80]}") from None


def noise_summary(text):
    """{name: rms volts} of the integrated noise summary that print all writes."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"unreadable noise summary line: {line[:80]}") from None
    if "onoise_total" not in values:
        raise BenchError("the noise summary has no onoise_total")
    return values


def device_noise(values):
    """Output noise of every noise source instance (not its parts), rms volts."""
    suffixes = (".1overf", "_1overf", "_thermal", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd",
                ".rbps", ".rbsb", ".rd", ".rg", ".rs")
    return {name[len("onoise_total"):].lstrip("._"): value for name, value in values.items()
            if name.startswith("onoise_total") and name != "onoise_total" and not name.endswith(suffixes)}


def split_noise(values, channel=NOISE_CHANNEL):
    """(output noise without the ladder, ladder output noise), rms volts, after checking that the poly
    resistors of the ladder and of the loads make noise."""
    devices = device_noise(values)
    total = values["onoise_total"]
    if not math.isclose(math.sqrt(sum(value ** 2 for value in devices.values())), total, rel_tol=1e-3):
        raise BenchError("the device noise of the summary does not add up to the total")
    ladder = [value for name, value in devices.items() if name.startswith("r.xladder.")]
    loads = [value for name, value in devices.items() if name.startswith(f"r.xpre{channel}.")]
    if len(ladder) < 2 * (CHANNELS + 1) or len(loads) < 2 or min(ladder + loads) <= 0:
        raise BenchError("the poly resistors of the ladder or of the preamp2 loads make no noise")
    ladder_power = sum(value ** 2 for value in ladder)
    return math.sqrt(total ** 2 - ladder_power), math.sqrt(ladder_power)


def noise_bandwidth(frequency, output, input_referred):
    """Noise bandwidth of the chain, the integral of |A(f)|^2 over |A|^2 at the lowest frequency."""
    gain2 = (np.asarray(output) / np.asarray(input_referred)) ** 2
    return float(np.trapezoid(gain2, frequency) / gain2[0])


def latch_pair_noise(table, supply, kelvin):
    """Input-referred rms noise of the StrongARM pair: each device's drain noise 4kT gamma gm integrates on its
    output node for the time T until the outputs have fallen by a PMOS threshold, so the input sees
    4kT gamma / (gm T) with gm averaged over T."""
    time, clock, outa, outb, gm = table.T
    start = measure.crossings(time, clock, supply / 2, rising=True)
    end = measure.crossings(time, (outa + outb) / 2, supply - PMOS_THRESHOLD, rising=False)
    if start.size != 1 or end.size < 1 or end[0] <= start[0]:
        raise BenchError("the latch did not integrate after its clock edge")
    window = (time >= start[0]) & (time <= end[0])
    if np.count_nonzero(window) < 3:
        raise BenchError("the latch integrates over fewer than three time points")
    transconductance = float(np.mean(gm[window]))
    if not transconductance > 0:
        raise BenchError("the latch input pair has no transconductance")
    integration = float(end[0] - start[0])
    return math.sqrt(4 * BOLTZMANN * kelvin * GAMMA / (transconductance * integration)), integration


def ladder_resistances(string_current, span=0.625, segments=40):
    """Thevenin resistance of each channel's tap pair, one tap in each string, from the current that both
    strings draw together. Channel k uses tap k + 3 of each string, k + 4 segments from its own end."""
    if not string_current > 0:
        raise BenchError(f"the ladder draws {string_current:.3g} A")
    segment = span / (string_current / 2) / segments
    below = np.arange(CHANNELS) + 5
    return 2 * segment * below * (segments - below) / segments


# CLOCKED CHECK

def pin_thresholds(clocked, gain, c3):
    """Input at the pins whose held sample G (u + c3 u^3) meets each clocked threshold, by Newton's method."""
    clocked = np.asarray(clocked, float)
    u = clocked / gain
    for _ in range(50):
        slope = gain * (1 + 3 * c3 * u ** 2)
        if np.any(slope <= 0):
            raise BenchError("the T/H cubic folds over inside the thresholds")
        u = u - (gain * (u + c3 * u ** 3) - clocked) / slope
    if np.max(np.abs(gain * (u + c3 * u ** 3) - clocked)) > 1e-9:
        raise BenchError("the pin thresholds did not converge")
    return u


def levels_file(levels):
    """Vinp and Vinn of the clocked run, the first level repeated over the warm-up, and the number of samples."""
    values = [levels[0]] * CLOCKED_WARMUP + list(levels)
    points = level_points(values)
    count = len(values)
    lines = [f"Vinp inp 0 PWL({pwl((time, INPUT_CM + value / 2) for time, value in points)})",
             f"Vinn inn 0 PWL({pwl((time, INPUT_CM - value / 2) for time, value in points)})"]
    return "\n".join(lines) + "\n", count


def register_reads(table):
    """For every sampling edge, the input at the pins and the 31 thermometer lines at the first rising edge of
    clk_dig later than half a period after it, which is where the encoder registers that sample."""
    time, clock, register_clock, pins, supply = table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    lines = table[:, 5:]
    if lines.shape[1] != CHANNELS:
        raise BenchError(f"the thermometer table has {lines.shape[1]} lines, not {CHANNELS}")
    half = float(np.median(supply)) / 2
    edges = measure.crossings(time, clock, float(np.max(clock)) / 2, rising=False)
    registers = measure.crossings(time, register_clock, half, rising=True)
    reads = []
    for number, edge in enumerate(edges, start=1):
        if abs(edge - number * PERIOD) > 0.3e-9:
            raise BenchError(f"sampling edge {number} lies at {edge * 1e9:.3f} ns")
        later = registers[registers > edge + PERIOD / 2]
        if later.size == 0 or later[0] > edge + 1.5 * PERIOD:
            break
        bits = np.array([np.interp(later[0], time, lines[:, k]) > half for k in range(CHANNELS)])
        reads.append((edge, later[0], float(np.interp(edge, time, pins)), bits))
    return reads


def expected_pattern(channel):
    """Every channel below the one under test high and every one above it low; the one under test is free."""
    pattern = np.zeros(CHANNELS, bool)
    pattern[:channel] = True
    return pattern


def read_levels(reads, tests, marker, marker_high):
    """Decision of each tested channel from the register reads of one run: the reads after the warm-up follow
    the tests in order, then the marker sample at the far end from the last level, which must read all high or
    all low as marker_high says."""
    needed = CLOCKED_WARMUP + len(tests) + 1
    if len(reads) < needed:
        raise BenchError(f"the clocked run gave {len(reads)} register reads, not {needed}")
    decisions = []
    for (channel, level), (_, _, pins, bits) in zip(tests, reads[CLOCKED_WARMUP:]):
        if abs(pins - level) > 1e-4:
            raise BenchError(f"the input reads {pins:.5f} V at the pins where {level:.5f} V was set")
        others = np.delete(np.arange(CHANNELS), channel)
        if np.any(bits[others] != expected_pattern(channel)[others]):
            raise BenchError(f"the thermometer {''.join('1' if bit else '0' for bit in bits)} does not fit a level "
                             f"at channel {channel + 1}, so the reads are misaligned or a line is wrong")
        decisions.append(bool(bits[channel]))
    _, _, pins, bits = reads[CLOCKED_WARMUP + len(tests)]
    if abs(pins - marker) > 1e-4 or np.any(bits != marker_high):
        raise BenchError("the marker sample after the last level does not read as it should, so the reads are "
                         "misaligned")
    return decisions


def first_pass_tests(predicted, lsb_pin):
    return [(channel, predicted[channel] + sign * BINS[0] * lsb_pin)
            for channel in range(CHANNELS) for sign in (-1, 1)]


def bracket(below, above):
    """State of a channel from its decisions just below and just above the prediction."""
    if not below and above:
        return "inside"
    if below and above:
        return "lower"
    if not below and not above:
        return "higher"
    raise BenchError("a channel decides high below its prediction and low above it")


def widening_tests(states, open_channels, predicted, lsb_pin, width):
    """One level per open channel, width LSB from its prediction on the side where its threshold lies."""
    tests = [(channel, predicted[channel] + (-1 if states[channel] == "lower" else 1) * width * lsb_pin)
             for channel in open_channels]
    return sorted(tests, key=lambda test: test[1])


def crossed(state, decision):
    """A level beyond the threshold decides low on the lower side and high on the higher side."""
    return decision != (state == "lower")


def parts_from_middle(tests, runs=CLOCKED_RUNS):
    """The tests below and above mid-scale, each ordered from mid-scale outward and dealt in turn to runs // 2
    runs, so that every run starts near zero, where the held samples that are still settling from the operating
    point are least off, and steps outward by half an LSB a sample for two runs, one LSB for four."""
    lower = sorted((test for test in tests if test[1] < 0), key=lambda test: -test[1])
    upper = sorted((test for test in tests if test[1] >= 0), key=lambda test: test[1])
    share = max(runs // 2, 1)
    return [part for side in (lower, upper) for part in (side[start::share] for start in range(share)) if part]


class ClockedCheck:
    def __init__(self, folder, header, netlist, predicted, lsb_pin):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.predicted, self.lsb_pin = predicted, lsb_pin
        self.markers = {True: float(predicted[-1] + 3 * lsb_pin), False: float(predicted[0] - 3 * lsb_pin)}

    def run(self, name, tests):
        """Run the tests (channel, level) as runs side by side, half of them below and half above mid-scale, and
        return the decision of each test and the register reads of the first run."""
        runs = parts_from_middle(tests)
        decks, ends = {}, {}
        for index, part in enumerate(runs, start=1):
            high = part[-1][1] < 0
            text, count = levels_file([level for _, level in part] + [self.markers[high]])
            place = self.folder / f"{name}_{index}"
            place.mkdir(exist_ok=True)
            (place / "levels.spice").write_text(text)
            decks[place.name], ends[place.name] = parts.deck_text("clocked", self.header, self.netlist, 0, count), high
        parts.run_decks(self.folder, decks)
        found, first_reads = {}, None
        for place, part in zip(decks, runs):
            reads = register_reads(read_columns(self.folder / place / "thermometer.txt", CHANNELS + 4))
            decisions = read_levels(reads, part, self.markers[ends[place]], ends[place])
            found.update(zip(part, decisions))
            first_reads = first_reads or (reads, part)
        return found, first_reads

    def alignment(self, reads, tests, count=4):
        """A few register reads of a run with the level each should carry."""
        rows = [(None, reads[0][2])] * CLOCKED_WARMUP + list(tests)
        lines = []
        for (channel, level), (edge, register, pins, bits) in list(zip(rows, reads))[:CLOCKED_WARMUP + count]:
            target = "warm-up" if channel is None else f"channel {channel + 1}"
            lines.append(f"clocked: edge {edge * 1e9:7.3f} ns, read {register * 1e9:7.3f} ns, "
                         f"{pins * 1e3:8.2f} mV at the pins ({target}), {int(bits.sum()):2d} lines high")
        return lines

    def check(self):
        """Upper bin edge of the worst |model - clocked| in LSB, BEYOND where the span does not bracket it, and
        the number of levels after the first pass. Each later pass widens only the channels still open."""
        first = first_pass_tests(self.predicted, self.lsb_pin)
        found, (reads, part) = self.run("clocked_first", first)
        for line in self.alignment(reads, part):
            print(line, file=sys.stderr)
        states = {channel: bracket(found[first[2 * channel]], found[first[2 * channel + 1]])
                  for channel in range(CHANNELS)}
        errors = {channel: BINS[0] for channel, state in states.items() if state == "inside"}
        open_channels = [channel for channel in range(CHANNELS) if channel not in errors]

        later = 0
        for index, width in enumerate(BINS[1:], start=2):
            if not open_channels:
                break
            tests = widening_tests(states, open_channels, self.predicted, self.lsb_pin, width)
            found, _ = self.run(f"clocked_pass{index}", tests)
            later += len(tests)
            for test in tests:
                if crossed(states[test[0]], found[test]):
                    errors[test[0]] = width
            open_channels = [channel for channel in open_channels if channel not in errors]
        for channel in open_channels:
            errors[channel] = BEYOND
            print(f"clocked: channel {channel + 1} is beyond the span of {BINS[-1]} LSB "
                  f"({states[channel]} than predicted)", file=sys.stderr)
        print("clocked: error bins " + " ".join(f"{errors[k]:.2f}" for k in range(CHANNELS)), file=sys.stderr)
        return max(errors.values()), later


# BLOCK RESULTS

def sample_seed(text):
    """SIGNOFF_SEED as an int, or None for the run without mismatch, where signoff leaves it empty."""
    if text is None:
        raise BenchError("SIGNOFF_SEED is not set")
    text = text.strip()
    if not text:
        return None
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED = {text!r} is not an integer") from None


def blocks_of(corner, seed, temperature, found, settling, tha, comparator, ladder):
    return {
        "corner": corner, "seed": seed, "temperature_c": temperature, "lsb_v": LSB,
        "thresholds_v": [float(value) for value in found["thresholds"]],
        "gains": [float(value) for value in found["gains"]],
        "settling_v": [float(value) for value in settling],
        "tha": {"gain": tha["gain"], "tau_s": tha["tau_s"], "frequency_hz": tha["frequency_hz"],
                "c3_per_v2": tha["c3_per_v2"], "memory": tha["memory"]},
        "noise": {"comparator_v": [float(value) for value in comparator], "ladder_v": [float(value) for value in ladder]},
        "timing": {"decision_s": tha["decision_s"]},
    }


def evaluate(blocks):
    """The converter model's figures for these block results."""
    from murflash import model      # the model lands beside this bench
    try:
        return model.evaluate(blocks)
    except Exception as error:
        raise BenchError(f"the model failed: {error}") from None


# BENCH

class Bench:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header, self.netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
            self.corner = environment["SIGNOFF_CORNER"]
            self.temperature = float(environment["SIGNOFF_TEMP"])
            self.supply = float(environment["SIGNOFF_VDD"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None
        self.seed = sample_seed(environment.get("SIGNOFF_SEED"))
        self.cpu = {}
        # Independent decks run side by side only where a quarter of the cores are idle, as in the rerun of a
        # planted fault, where two samples at a time hold up to six runs, so that a full run never holds many more
        # ngspice processes than it has cores. The figures are the same either way.
        self.side_by_side = os.getloadavg()[0] < 0.75 * (os.cpu_count() or 1)

    def timed(self, name, action, *arguments):
        start = cpu_seconds()
        result = action(*arguments)
        self.cpu[name] = cpu_seconds() - start
        return result

    def decks(self, decks):
        logs, _ = parts.run_decks(self.folder, decks)
        return logs

    def tha(self):
        self.decks({"tha": tha_deck(self.header, self.netlist)})
        return tha_figures(read_columns(self.folder / "tha" / "tha.txt", 5))

    def first_stage(self):
        """The threshold search and the T/H run, which needs nothing from the search."""
        if not self.side_by_side:
            found = self.timed("thresholds", thresholds.search, self.folder, self.header, self.netlist)
            return found, self.timed("tha", self.tha)
        with ThreadPoolExecutor(max_workers=1) as pool:
            started = cpu_seconds()
            tha = pool.submit(self.tha)
            found = thresholds.search(self.folder, self.header, self.netlist)
            tha = tha.result()
            self.cpu["thresholds and tha"] = cpu_seconds() - started
        return found, tha

    def second_stage(self, found, tha):
        """Settling, noise and latch noise decks, all of which need both results of the first stage."""
        members = groups()
        levels = [float(np.mean(found["thresholds"][served])) for served in members]
        grid, shape = tha["shape"]
        channel = NOISE_CHANNEL - 1
        decks = {
            "settle": settling_deck(self.header, self.netlist, levels, grid, shape, tha["decision_s"]),
            "noise": noise_deck(self.header, self.netlist, float(found["thresholds"][channel])),
            "latch_noise": latch_noise_deck(self.header, self.netlist, float(found["common_mode"][channel])),
        }
        if self.side_by_side:
            logs = self.timed("settle and noise", self.decks, decks)
        else:
            logs = {name: self.timed(name, self.decks, {name: text})[name] for name, text in decks.items()}
        table = read_columns(self.folder / "settle" / "settle.txt", CHANNELS + 1)
        settling = settling_shifts(table, levels, tha["decision_s"], members, found["vid"], found["differences"],
                                   found["gains"])
        return settling, self.noise(found, logs["latch_noise"])

    def noise(self, found, log):
        channel = NOISE_CHANNEL - 1
        place = self.folder / "noise"
        summary = place / "summary.txt"
        if not summary.is_file():
            raise BenchError(f"{summary} is missing")
        chain, ladder_output = split_noise(noise_summary(summary.read_text()))
        spectra = read_columns(place / "spectrum.txt", 2)
        bandwidth = noise_bandwidth(spectra[:, 0], spectra[:, 1], spectra[:, 2])

        kelvin = self.temperature + 273.15
        table = read_columns(self.folder / "latch_noise" / "pair.txt", 4)
        latch, integration = latch_pair_noise(table, self.supply, kelvin)

        # The chain's output noise is alike in every channel, and the latch pair's noise, at the preamp2 output,
        # is referred through each channel's own A1 A2.
        comparator = np.hypot(chain, latch) / found["gains"]
        resistances = ladder_resistances(logged_number(log, "string_current"))
        ladder = np.sqrt(4 * BOLTZMANN * kelvin * resistances * bandwidth)
        return comparator, ladder, {"bandwidth": bandwidth, "latch": latch, "integration": integration,
                                    "chain": chain, "ladder_output": ladder_output}

    def run(self):
        started = cpu_seconds()
        found, tha = self.first_stage()
        dnl, inl = measure.endpoint_linearity(found["thresholds"])
        settling, (comparator, ladder, extra) = self.second_stage(found, tha)

        blocks = blocks_of(self.corner, self.seed, self.temperature, found, settling, tha, comparator, ladder)
        (self.folder / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
        result = evaluate(blocks)
        figures = {
            "sndr_db": result["sndr_db"], "fullscale_vpp": result["fullscale_vpp"],
            "level_dbfs": result["level_dbfs"],
            "tha_gain": tha["gain"], "tha_tau_ps": tha["tau_s"] * 1e12, "tha_hd3_dbc": tha["hd3_dbc"],
            "tha_c3_per_v2": tha["c3_per_v2"], "tha_c3_dc_per_v2": tha["c3_dc_per_v2"], "tha_memory": tha["memory"],
            "decision_ps": tha["decision_s"] * 1e12,
            "settling_max_lsb": float(np.max(np.abs(settling))) / LSB,
            "comparator_noise_uv": float(np.max(comparator)) * 1e6,
            "ladder_noise_uv": float(np.max(ladder)) * 1e6,
            "dnl_max_lsb": float(np.max(np.abs(dnl))), "inl_max_lsb": float(np.max(np.abs(inl))),
        }
        print(f"model: T/H |H| {tha['magnitude']:.5f} at {tha['frequency_hz'] / 1e6:.2f} MHz, noise bandwidth {extra['bandwidth'] / 1e9:.3f} GHz, latch pair "
              f"{extra['latch'] * 1e6:.0f} uV over {extra['integration'] * 1e12:.0f} ps", file=sys.stderr)

        if self.seed is None:
            # The check holds DC levels, so they are mapped to the pins through the T/H's DC transfer. The sine's
            # c3 (0.028 against 0.023 /V2 of the DC levels at tt) would move the end thresholds by 0.06 LSB, which
            # is the T/H's own dynamics and not a threshold error.
            clocked = np.asarray(found["thresholds"]) + settling
            predicted = pin_thresholds(clocked, tha["gain"], tha["c3_dc_per_v2"])
            check = ClockedCheck(self.folder, self.header, self.netlist, predicted, LSB / tha["gain"])
            figures["threshold_error_lsb"], figures["clocked_later_levels"] = self.timed("clocked", check.check)
        for name, seconds in self.cpu.items():
            print(f"model: {name} {seconds:.1f} CPU-s", file=sys.stderr)
        figures["cpu_minutes"] = (cpu_seconds() - started) / 60
        return figures


def main():
    try:
        figures = Bench(os.environ).run()
    except (BenchError, thresholds.SimulationError, parts.SimulationError, measure.MeasureError,
            spectrum.SpectrumError, OSError, ValueError, IndexError) as error:
        print(f"Error: {error}")
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
