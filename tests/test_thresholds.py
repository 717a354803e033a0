import numpy as np
import pytest

from murflash import thresholds


def channels(shift=0.0):
    vid = np.linspace(-0.55, 0.55, 1101)
    ideal = (np.arange(1, 32) - 16) * thresholds.LSB + shift
    return vid, np.tanh((vid[:, None] - ideal[None, :]) / 0.03) * 0.4, ideal


def test_crossings_find_each_threshold():
    vid, differences, ideal = channels(0.004)
    found = thresholds.thresholds(vid, differences, np.zeros(31))
    assert np.max(np.abs(found - ideal)) < 1e-5


def test_latch_offset_moves_threshold_the_right_way():
    vid, differences, ideal = channels()
    offsets = np.zeros(31)
    offsets[3] = 0.012
    found = thresholds.thresholds(vid, differences, offsets)
    # the slope at the crossing is 0.4 / 0.03, so 12 mV at the latch is 0.9 mV at the input
    assert found[3] - ideal[3] == pytest.approx(0.012 / (0.4 / 0.03), rel=0.01)
    assert found[3] > ideal[3]


def test_inverted_channel_fails():
    vid, differences, _ = channels()
    differences[:, 5] *= -1
    with pytest.raises(thresholds.SimulationError):
        thresholds.thresholds(vid, differences, np.zeros(31))


def test_latch_offsets_read_from_log():
    log = 'Note: x\n"latch_offsets_uv ' + " ".join(str(v) for v in range(-15, 16)) + '"\n'
    offsets = thresholds.latch_offsets(log)
    assert offsets.shape == (31,)
    assert offsets[0] == pytest.approx(-15e-6)
    assert offsets[-1] == pytest.approx(15e-6)


@pytest.mark.parametrize("log", ["", "latch_offsets_uv 1 2 x\n", "latch_offsets_uv 1\nlatch_offsets_uv 2\n"])
def test_garbled_latch_log_fails(log):
    with pytest.raises(thresholds.SimulationError):
        thresholds.latch_offsets(log)


def test_tail_current_is_the_supply_current_shared_by_the_tails_at_mid_scale():
    vid = np.linspace(-0.55, 0.55, 111)
    supply = thresholds.TAILS * 40e-6 * (1 + 0.1 * vid)
    assert thresholds.tail_current(vid, supply) == pytest.approx(40e-6)


@pytest.mark.parametrize("supply", [np.full(111, np.nan), np.zeros(111), np.full(111, -1e-3)])
def test_missing_tail_current_fails(supply):
    with pytest.raises(thresholds.SimulationError):
        thresholds.tail_current(np.linspace(-0.55, 0.55, 111), supply)
