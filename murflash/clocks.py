"""Hold-switch timing against the bottom-plate switches, at the gate levels where each device switches."""

import sys

import numpy as np

from murflash.measure import MeasureError, _folder, crossings, read_table

COLUMNS = ["clk", "gb", "g2n", "g2p", "bottom_off", "hold_n_on", "hold_p_on"]
SETTLE_CYCLES = 3           # sampling edges skipped while the clock generator starts


def level_crossing(time, signal, level, rising, start):
    """First time after start at which signal crosses the level waveform in one direction."""
    after = time >= start
    found = crossings(time[after], signal[after] - level[after], 0.0, rising)
    if not found.size:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing after {start * 1e9:.3f} ns")
    return float(found[0])


def hold_after_bottom(time, columns):
    """For each sampling edge, the time from the bottom-plate switches turning off to the hold switch turning on.

    The bottom-plate pfets are off once gb rises above vcm less their threshold
    (bottom_off), and the hold switch conducts once g2n rises above the top
    plates plus the lvt nfet's threshold (hold_n_on) or g2p falls below the top
    plates less the lvt pfet's threshold (hold_p_on), whichever comes first.
    """
    high = float(np.max(columns["clk"]))
    edges = crossings(time, columns["clk"], high / 2, rising=False)[SETTLE_CYCLES:]
    if edges.size < 1:
        raise MeasureError("no sampling edge of clk after the clock generator has started")
    period = float(np.median(np.diff(crossings(time, columns["clk"], high / 2, rising=False))))
    margins = []
    for edge in edges:
        if edge + period / 2 > time[-1]:
            break
        start = edge - period / 4
        bottom_off = level_crossing(time, columns["gb"], columns["bottom_off"], True, start)
        hold_on = min(level_crossing(time, columns["g2n"], columns["hold_n_on"], True, start),
                      level_crossing(time, columns["g2p"], columns["hold_p_on"], False, start))
        margins.append(hold_on - bottom_off)
    if not margins:
        raise MeasureError("no whole hold after the clock generator has started")
    return np.array(margins)


# LATCH DECISION AGAINST THE NEXT TRACK
SMALLEST_INPUT = 10e-3      # latch input counted, about three times the comparator noise there
CHANNELS = 31


def latch_margins(time, clk_latch, inputs, outputs, smallest=SMALLEST_INPUT):
    """Time from each latch's regeneration to the next track reversing its input.

    For every rising edge of clk_latch and every channel with an input of at
    least smallest, the regeneration is taken as the StrongARM's two outputs
    (outputs, a pair for each channel) lying half VDDA apart, and the track's
    arrival as the input difference crossing zero. The clock and the
    regeneration kick the input by a few mV, which moves it but does not
    reverse it, and a channel whose input the next track leaves on the same
    side is not at risk.
    """
    high = float(np.max(clk_latch))
    edges = crossings(time, clk_latch, high / 2, rising=True)
    if edges.size < 2:
        raise MeasureError(f"clk_latch rose {edges.size} times")
    period = float(np.median(np.diff(edges)))
    margins = []
    for held, (out_a, out_b) in zip(inputs, outputs):
        split = np.abs(out_a - out_b)
        for edge in edges:
            if edge + period > time[-1]:
                break
            start = np.interp(edge, time, held)
            if abs(start) < smallest:
                continue
            # from the last time point before the edge, so a fast latch that splits within one step still counts
            first = max(int(np.searchsorted(time, edge)) - 1, 0)
            window = slice(first, int(np.searchsorted(time, edge + period)))
            reversed_at = crossings(time[window], held[window] * np.sign(start), 0.0, rising=False)
            if not reversed_at.size:
                continue
            regenerated = crossings(time[window], split[window], high / 2, rising=True)
            if not regenerated.size:
                raise MeasureError(f"a latch with {start * 1e3:.1f} mV at its input did not regenerate "
                                   f"in the cycle after {edge * 1e9:.3f} ns")
            margins.append(reversed_at[0] - regenerated[0])
    if not margins:
        raise MeasureError("no latch input of at least the smallest that the next track reversed")
    return np.array(margins)


def latch_figures(path):
    names = ["clk_latch"] + [f"{side}{k}" for k in range(1, CHANNELS + 1) for side in ("inp", "inn", "outa", "outb")]
    time, columns = read_table(path, names)
    inputs = [columns[f"inp{k}"] - columns[f"inn{k}"] for k in range(1, CHANNELS + 1)]
    outputs = [(columns[f"outa{k}"], columns[f"outb{k}"]) for k in range(1, CHANNELS + 1)]
    margins = latch_margins(time, columns["clk_latch"], inputs, outputs)
    return {"latch_margin_ps": float(margins.min()) * 1e12, "latch_decisions_timed": margins.size}


def main():
    time, columns = read_table(_folder() / "clock_switches.txt", COLUMNS)
    for margin in hold_after_bottom(time, columns):
        print(f"hold_after_bottom_ps = {margin * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"clocks: {error}", file=sys.stderr)
        sys.exit(1)
