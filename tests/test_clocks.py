import numpy as np
import pytest

from murflash import clocks
from murflash.measure import MeasureError

PERIOD = 3.0e-9
STEP = 1e-12
VDD = 1.8


def ramp(time, start, rise, low, high):
    """A linear edge from low to high that starts at start and lasts rise."""
    return low + (high - low) * np.clip((time - start) / rise, 0.0, 1.0)


def record(path, hold_delay=100e-12, p_delay=None, bottom_level=0.8, n_level=1.3, p_level=0.4, cycles=6):
    """clk falls at each multiple of PERIOD. gb rises over 100 ps from 20 ps after
    the edge, so it crosses bottom_level at 20 + 100 bottom_level / VDD ps.
    g2n and g2p cross their levels hold_delay (and p_delay) after that."""
    time = np.arange(0.0, cycles * PERIOD + PERIOD / 2, STEP)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, 0.0, VDD)
    edge = time - phase
    gb = ramp(time, edge + 20e-12, 100e-12, 0.0, VDD) * (phase < PERIOD / 2)
    bottom_off = edge + 20e-12 + 100e-12 * bottom_level / VDD
    n_start = bottom_off + hold_delay - 100e-12 * n_level / VDD
    g2n = ramp(time, n_start, 100e-12, 0.0, VDD) * (phase < PERIOD / 2)
    p_delay = hold_delay + 1e-9 if p_delay is None else p_delay
    p_start = bottom_off + p_delay - 100e-12 * (VDD - p_level) / VDD
    g2p = VDD - ramp(time, p_start, 100e-12, 0.0, VDD) * (phase < PERIOD / 2)
    levels = [np.full(time.size, level) for level in (bottom_level, n_level, p_level)]
    np.savetxt(path, np.column_stack([time, clk, gb, g2n, g2p, *levels]))
    return clocks.read_table(path, clocks.COLUMNS)


def test_hold_after_bottom_known_answer(tmp_path):
    margins = clocks.hold_after_bottom(*record(tmp_path / "r.txt", hold_delay=100e-12))
    assert margins.size >= 2
    assert np.allclose(margins, 100e-12, atol=2e-12)


def test_a_late_hold_drive_reads_late(tmp_path):
    margins = clocks.hold_after_bottom(*record(tmp_path / "r.txt", hold_delay=400e-12))
    assert np.allclose(margins, 400e-12, atol=2e-12)
    assert margins.min() * 1e12 > 150


def test_a_hold_switch_that_closes_first_reads_negative(tmp_path):
    margins = clocks.hold_after_bottom(*record(tmp_path / "r.txt", hold_delay=-50e-12))
    assert np.allclose(margins, -50e-12, atol=2e-12)


def test_levels_are_the_devices_own_not_half_the_supply(tmp_path):
    # gb crosses 0.5 V at 48 ps and 0.9 V at 70 ps; the hold switch turns on at 1.4 V
    time, columns = record(tmp_path / "r.txt", hold_delay=30e-12, bottom_level=0.5, n_level=1.4)
    assert np.allclose(clocks.hold_after_bottom(time, columns), 30e-12, atol=2e-12)


def test_the_earlier_of_the_two_hold_devices_counts(tmp_path):
    margins = clocks.hold_after_bottom(*record(tmp_path / "r.txt", hold_delay=200e-12, p_delay=60e-12))
    assert np.allclose(margins, 60e-12, atol=2e-12)


def test_a_hold_drive_that_never_moves_fails(tmp_path):
    time, columns = record(tmp_path / "r.txt")
    columns["g2n"] = np.zeros(time.size)
    columns["g2p"] = np.full(time.size, VDD)
    with pytest.raises(MeasureError):
        clocks.hold_after_bottom(time, columns)


def test_a_missing_or_short_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        clocks.read_table(tmp_path / "none.txt", clocks.COLUMNS)
    path = tmp_path / "short.txt"
    np.savetxt(path, np.zeros((5, 4)))
    with pytest.raises(MeasureError):
        clocks.read_table(path, clocks.COLUMNS)


# LATCH DECISION AGAINST THE NEXT TRACK

def latch_record(decide=150e-12, reverse=450e-12, held=0.05, cycles=5):
    """clk_latch rises at each multiple of PERIOD. The input holds +-held (alternating
    sign each cycle), one StrongARM output falls over 100 ps so that the two lie half
    VDD apart decide after the edge, and the input swings to the other sign over
    200 ps, crossing zero reverse after the edge. A 4 mV kick at 60 ps stands in for
    the clock's kickback."""
    time = np.arange(0.0, cycles * PERIOD + PERIOD / 2, STEP)
    phase = np.mod(time, PERIOD)
    cycle = np.floor(time / PERIOD).astype(int)
    clk_latch = np.where(phase < PERIOD / 2, VDD, 0.0)
    sign = np.where(cycle % 2 == 0, 1.0, -1.0)
    kick = 4e-3 * ((phase > 60e-12) & (phase < 90e-12))
    inputs = sign * (held * np.clip(1 - (phase - reverse + 100e-12) / 100e-12, -1, 1) - kick)
    falling = VDD * np.clip(1 - (phase - decide + 50e-12) / 100e-12, 0.0, 1.0)
    falling = np.where(phase < PERIOD / 2, falling, VDD)
    out_a = np.where(sign > 0, VDD, falling)
    out_b = np.where(sign > 0, falling, VDD)
    return time, clk_latch, [inputs], [(out_a, out_b)]


def test_latch_margin_known_answer():
    margins = clocks.latch_margins(*latch_record(decide=150e-12, reverse=450e-12))
    assert margins.size >= 3
    assert np.allclose(margins, 300e-12, atol=3e-12)


def test_a_late_regeneration_reads_negative():
    margins = clocks.latch_margins(*latch_record(decide=500e-12, reverse=350e-12))
    assert np.allclose(margins, -150e-12, atol=3e-12)


def test_the_worst_channel_sets_the_figure_in_either_order():
    time, clk_latch, early_in, early_out = latch_record(decide=150e-12)
    _, _, late_in, late_out = latch_record(decide=300e-12)
    for inputs, outputs in ((early_in + late_in, early_out + late_out), (late_in + early_in, late_out + early_out)):
        assert clocks.latch_margins(time, clk_latch, inputs, outputs).min() == pytest.approx(150e-12, abs=3e-12)


def test_inputs_below_the_smallest_are_not_timed():
    with pytest.raises(MeasureError):
        clocks.latch_margins(*latch_record(held=0.008))


def test_an_input_that_is_never_reversed_fails():
    time, clk_latch, inputs, outputs = latch_record()
    with pytest.raises(MeasureError):
        clocks.latch_margins(time, clk_latch, [np.abs(inputs[0])], outputs)


def test_a_latch_that_never_regenerates_fails():
    time, clk_latch, inputs, _ = latch_record()
    with pytest.raises(MeasureError):
        clocks.latch_margins(time, clk_latch, inputs, [(np.full(time.size, VDD), np.full(time.size, VDD))])


def test_a_regeneration_within_one_time_step_of_the_edge_counts():
    time, clk_latch, inputs, outputs = latch_record(decide=20e-12)
    # keep one point in each 50 ps, so the outputs split between the point before the edge and the next one
    coarse = np.unique(np.concatenate([np.flatnonzero(np.mod(time, 50e-12) < STEP / 2),
                                       np.flatnonzero(np.abs(np.mod(time, PERIOD) - PERIOD / 2) < STEP)]))
    coarse_outputs = [(a[coarse], b[coarse]) for a, b in outputs]
    margins = clocks.latch_margins(time[coarse], clk_latch[coarse], [inputs[0][coarse]], coarse_outputs)
    assert margins.size >= 3
    assert np.all(margins > 350e-12)
