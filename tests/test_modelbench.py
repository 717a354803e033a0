import math

import numpy as np
import pytest

from murflash import measure, modelbench, thresholds

PERIOD = modelbench.PERIOD
CHANNELS = modelbench.CHANNELS


# LOGS AND FILES

def test_logged_number_reads_an_echo():
    log = 'Note: x\n"string_current 0.0016"\nstring_currents 5\n'
    assert modelbench.logged_number(log, "string_current") == pytest.approx(0.0016)


@pytest.mark.parametrize("log", ["", "string_current 1\nstring_current 2\n", "string_current x\n"])
def test_missing_or_garbled_logged_number_fails(log):
    with pytest.raises(modelbench.BenchError):
        modelbench.logged_number(log, "string_current")


def summary_text(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def test_noise_summary_splits_off_the_ladder():
    # 3 uV from the ladder's two resistors and 4 uV from the rest make 5 uV in all
    parts = {
        "onoise_total.m.xarray.x1.msky130_fd_pr__nfet_01v8": 4e-6,
        "onoise_total.m.xarray.x1.msky130_fd_pr__nfet_01v8.id": 4e-6,
        "onoise_total_r.xpre16.xrp.rbody": 0.0, "onoise_total_r.xpre16.xrn.rbody": 0.0,
    }
    ladder = {f"onoise_total_r.xladder.xr{side}{k}.rsky130_fd_pr__res_generic_po": 3e-6 / math.sqrt(80)
              for side in "pn" for k in range(40)}
    values = modelbench.noise_summary(summary_text({"onoise_total": 5e-6} | parts | ladder))
    with pytest.raises(modelbench.BenchError):       # the preamp2 loads make no noise
        modelbench.split_noise(values)
    parts["onoise_total_r.xpre16.xrp.rbody"] = parts["onoise_total_r.xpre16.xrn.rbody"] = 1e-9
    values = modelbench.noise_summary(summary_text({"onoise_total": 5e-6} | parts | ladder))
    chain, ladder_output = modelbench.split_noise(values)
    assert chain == pytest.approx(4e-6, rel=1e-3)
    assert ladder_output == pytest.approx(3e-6, rel=1e-6)


@pytest.mark.parametrize("text", ["", "inoise_total = 1\n", "onoise_total = x\n"])
def test_garbled_noise_summary_fails(text):
    with pytest.raises(modelbench.BenchError):
        modelbench.noise_summary(text)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        modelbench.read_columns(tmp_path / "tha.txt", 5)


@pytest.mark.parametrize("text", ["1 2 3\n4 5 6\n", "0 1 2 3 4 x\n1 1 2 3 4 5\n", "0 1 2 3 4 5\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "tha.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        modelbench.read_columns(tmp_path / "tha.txt", 5)


@pytest.mark.parametrize("text, seed", [("", None), (" ", None), ("3", 3)])
def test_seed_of_the_run(text, seed):
    assert modelbench.sample_seed(text) == seed


@pytest.mark.parametrize("text", [None, "x"])
def test_unreadable_seed_fails(text):
    with pytest.raises(modelbench.BenchError):
        modelbench.sample_seed(text)


def test_latch_offset_at_the_edge_of_the_span_fails():
    edge = thresholds.LATCH_RANGE * (1 - 2.0 ** -thresholds.LATCH_STEPS)
    offsets = np.zeros(CHANNELS)
    thresholds.check_offsets(offsets)
    offsets[7] = -edge
    with pytest.raises(thresholds.SimulationError):
        thresholds.check_offsets(offsets)


# T/H EXTRACTION

GAIN, MU, C3, MAGNITUDE = 0.54, 2e-3, -0.05, 0.98


def held_record(inputs, magnitudes):
    fresh = GAIN * magnitudes * (inputs + C3 * inputs ** 3)
    held = np.empty_like(fresh)
    previous = 0.0
    for n, value in enumerate(fresh):
        held[n] = previous = value + MU * previous
    return held


def test_memory_gain_and_cubic_of_the_dc_levels():
    inputs = modelbench.AMPLITUDE * np.array(modelbench.DC_LEVELS)
    held = held_record(inputs, np.ones(inputs.size))
    mu = modelbench.memory(held)
    # the settled sample after a step holds fresh / (1 - mu) exactly only after many samples
    assert mu == pytest.approx(MU, rel=0.02)
    start = modelbench.THA_WARMUP
    gain, cubic = modelbench.dc_gain(inputs[start:], modelbench.fresh_samples(held, MU)[start - 1:])
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert cubic == pytest.approx(C3, rel=1e-6)


def test_dc_levels_still_settling_fail():
    inputs = modelbench.AMPLITUDE * np.array(modelbench.DC_LEVELS)
    held = held_record(inputs, np.ones(inputs.size)) + 5e-3 * np.arange(inputs.size)   # drifts 5 mV a sample
    fresh = modelbench.fresh_samples(held, MU)
    with pytest.raises(modelbench.BenchError):
        modelbench.dc_gain(inputs[modelbench.THA_WARMUP:], fresh[modelbench.THA_WARMUP - 1:])


def test_sine_fit_gives_magnitude_and_cubic():
    points, cycles = modelbench.SINE_POINTS, modelbench.SINE_CYCLES
    angle = 2 * np.pi * cycles * np.arange(points) / points + 0.7
    fresh = GAIN * MAGNITUDE * (modelbench.AMPLITUDE * np.sin(angle) + C3 * (modelbench.AMPLITUDE * np.sin(angle)) ** 3)
    held_gain, c3 = modelbench.sine_fit(fresh + 0.003, modelbench.AMPLITUDE, cycles)
    assert held_gain == pytest.approx(GAIN * MAGNITUDE, rel=1e-9)
    assert c3 == pytest.approx(C3, rel=1e-9)


def test_time_constant_of_a_first_order_track():
    tau, frequency = 150e-12, 133e6
    magnitude = 1 / math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)
    assert modelbench.time_constant(magnitude, frequency) == pytest.approx(tau)
    assert modelbench.time_constant(1.005, frequency) == 0.0
    with pytest.raises(modelbench.BenchError):
        modelbench.time_constant(1.05, frequency)


def square(time, period, delay, high=1.8):
    """A clock that rises at delay and falls half a period later, with 20 ps edges."""
    phase = np.mod(time - delay, period)
    return high * np.clip(np.minimum(phase, period / 2 - phase) / 20e-12 + 0.5, 0, 1)


def test_held_samples_take_the_decision_after_each_edge():
    time = np.arange(0, 6.5 * PERIOD, 5e-12)
    clock = square(time, PERIOD, PERIOD / 2)               # falls at every multiple of the period
    latch_clock = square(time, PERIOD, PERIOD / 2 + 0.33e-9)
    sample = np.floor((time - 0.4e-9) / PERIOD)            # held from 0.4 ns after each edge
    held = 0.01 * sample
    pins = 0.1 * (np.floor((time - 0.5e-9) / PERIOD) + 1)  # moves 0.5 ns after each edge
    edges, decisions, values, inputs = modelbench.held_samples(time, clock, latch_clock, held, pins,
                                                               np.full(time.size, 1.8))
    assert np.allclose(edges[:4], PERIOD * np.arange(1, 5), atol=5e-12)
    assert np.allclose(decisions[:4] - edges[:4], 2e-9, atol=5e-12)
    assert np.allclose(values[:4], 0.01 * np.arange(1, 5))
    assert np.allclose(inputs[:4], 0.1 * np.arange(1, 5), atol=1e-6)


def test_hold_shape_keeps_the_corners():
    time = np.arange(0, 2 * PERIOD, 1e-12)
    held = np.interp(time, [0, 0.4e-9, 0.5e-9, 2.2e-9, 2.3e-9, 10e-9], [0, 0, 0.3, 0.3, 0, 0])
    grid, shape = modelbench.hold_shape(time, held, 0.0, 0.3)
    assert shape.max() == pytest.approx(1.0)
    assert len(grid) <= 8
    assert np.allclose(np.interp(time[time < PERIOD - 10e-12], grid, shape),
                       held[time < PERIOD - 10e-12] / 0.3, atol=2 * modelbench.SHAPE_TOLERANCE)


# SETTLING AND NOISE

def test_groups_cover_every_channel_once_with_a_neighbour():
    found = modelbench.groups()
    assert [k for members in found for k in members] == list(range(CHANNELS))
    assert len(found) == 16 and all(max(members) - min(members) <= 1 for members in found)


def test_settling_shift_is_the_missing_output_over_the_gain():
    gains = np.full(CHANNELS, 7.0)
    centres = (np.arange(CHANNELS) - 15) * modelbench.LSB
    sweep_vid = np.linspace(-0.55, 0.55, 1101)
    sweep_outputs = 7.0 * (sweep_vid[:, None] - centres[None, :])
    found = modelbench.groups()
    levels = [float(np.mean(centres[members])) for members in found]
    decision = 2e-9
    shortfall = 0.002 * np.arange(CHANNELS)            # V at the preamp2 output, short of DC at the decision
    time = np.arange(0, (len(levels) + 1) * PERIOD, 10e-12)
    vid = np.zeros(time.size)
    outputs = np.zeros((time.size, CHANNELS))
    for number, (level, members) in enumerate(zip(levels, found), start=1):
        window = (time >= number * PERIOD) & (time < (number + 1) * PERIOD)
        vid[window] = level
        for k in members:
            outputs[window, k] = 7.0 * (level - centres[k]) - shortfall[k]
    table = np.column_stack([time, vid, outputs])
    shifts = modelbench.settling_shifts(table, levels, decision, found, sweep_vid, sweep_outputs, gains)
    assert np.allclose(shifts, shortfall / 7.0, atol=1e-9)


def test_noise_bandwidth_of_one_pole():
    corner = 1e9
    frequency = np.logspace(5, 11, 601)
    output = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    # the integral of 1 / (1 + x^2) up to 100 is atan(100)
    assert modelbench.noise_bandwidth(frequency, output, np.full(frequency.size, 1e-9)) == \
        pytest.approx(corner * math.atan(100), rel=2e-3)


def test_ladder_resistance_of_the_middle_tap_pair():
    # 0.625 V over 40 segments of 20 ohm in each string is 0.78125 mA a string
    resistances = modelbench.ladder_resistances(2 * 0.625 / 800)
    assert resistances[15] == pytest.approx(2 * 20 * 20 * 20 / 40)
    assert resistances[0] == pytest.approx(2 * 20 * 5 * 35 / 40)
    assert resistances[0] == pytest.approx(resistances[-1])


def test_latch_pair_noise_known_answer():
    time = np.arange(0, 0.8e-9, 1e-12)
    clock = np.clip((time - 0.2e-9) / 50e-12, 0, 1) * 1.8
    # the outputs fall 0.45 V in 30 ps after the clock crosses half the supply
    start = 0.225e-9
    common = 1.8 - np.clip(time - start, 0, None) * 0.45 / 30e-12
    gm = np.full(time.size, 1e-3)
    table = np.column_stack([time, clock, common, common, gm])
    noise, integration = modelbench.latch_pair_noise(table, 1.8, 300.0)
    assert integration == pytest.approx(30e-12, rel=1e-3)
    assert noise == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 / (1e-3 * 30e-12)), rel=1e-3)


# CLOCKED CHECK

def test_pin_thresholds_invert_the_held_cubic():
    clocked = (np.arange(CHANNELS) - 15) * modelbench.LSB
    pins = modelbench.pin_thresholds(clocked, GAIN, C3)
    assert np.allclose(GAIN * (pins + C3 * pins ** 3), clocked, atol=1e-12)


def thermometer_table(levels, thresholds_at_pins, stray=None):
    """Clock, clk_dig, input, supply and the 31 lines of a converter that decides each sample 2.3 ns after its
    edge and is registered by the next rising edge of clk_dig, 0.15 ns after the next sampling edge."""
    values = [levels[0]] * modelbench.CLOCKED_WARMUP + list(levels)
    points, count = modelbench.level_points(values), len(values)
    time = np.arange(0, (count + 1) * PERIOD + 0.5e-9, 5e-12)
    pins = np.interp(time, *zip(*points))
    clock = square(time, PERIOD, PERIOD / 2)
    register = square(time, PERIOD, 0.15e-9)
    lines = np.zeros((time.size, CHANNELS))
    for sample in range(1, count + 1):
        level = np.interp(sample * PERIOD, *zip(*points))
        bits = level > thresholds_at_pins
        if stray is not None and sample == stray:
            bits = ~bits
        lines[time >= sample * PERIOD + 2.3e-9] = 1.8 * bits
    return np.column_stack([time, clock, register, pins, np.full(time.size, 1.8), lines])


def test_register_reads_align_each_sample_with_its_levels():
    lsb = 0.058
    predicted = (np.arange(CHANNELS) - 15) * lsb
    clocked = predicted + 0.02 * lsb
    tests = modelbench.first_pass_tests(predicted, lsb)[:8]
    marker = predicted[0] - 3 * lsb
    reads = modelbench.register_reads(thermometer_table([level for _, level in tests] + [marker], clocked))
    decisions = modelbench.read_levels(reads, tests, marker, False)
    assert decisions == [False, True] * 4


def test_misaligned_reads_fail():
    lsb = 0.058
    predicted = (np.arange(CHANNELS) - 15) * lsb
    tests = modelbench.first_pass_tests(predicted, lsb)[:8]
    marker = predicted[0] - 3 * lsb
    reads = modelbench.register_reads(thermometer_table([level for _, level in tests] + [marker], predicted))
    with pytest.raises(modelbench.BenchError):
        modelbench.read_levels(reads[1:], tests, marker, False)
    with pytest.raises(modelbench.BenchError):
        modelbench.read_levels([reads[0]] + reads, tests, marker, False)


def test_a_wrong_line_fails():
    lsb = 0.058
    predicted = (np.arange(CHANNELS) - 15) * lsb
    tests = modelbench.first_pass_tests(predicted, lsb)[:8]
    marker = predicted[0] - 3 * lsb
    table = thermometer_table([level for _, level in tests] + [marker], predicted, stray=4)
    with pytest.raises(modelbench.BenchError):
        modelbench.read_levels(modelbench.register_reads(table), tests, marker, False)


def test_runs_start_at_mid_scale():
    lsb = 0.058
    predicted = (np.arange(CHANNELS) - 15.2) * lsb
    tests = modelbench.first_pass_tests(predicted, lsb)
    parts = modelbench.parts_from_middle(tests, 4)
    assert len(parts) == 4
    assert sorted(test for part in parts for test in part) == sorted(tests)
    for part in parts[:2]:
        assert [level for _, level in part] == sorted((level for _, level in part), reverse=True)
        assert -2 * lsb < part[0][1] < 0
    for part in parts[2:]:
        assert [level for _, level in part] == sorted(level for _, level in part)
        assert 0 <= part[0][1] < 2 * lsb
    # consecutive levels of a run stay within about one LSB
    assert max(np.max(np.abs(np.diff([level for _, level in part]))) for part in parts) < 1.2 * lsb


def test_two_runs_split_at_mid_scale():
    lsb = 0.058
    predicted = (np.arange(CHANNELS) - 15.2) * lsb
    lower, upper = modelbench.parts_from_middle(modelbench.first_pass_tests(predicted, lsb), 2)
    assert len(lower) + len(upper) == 2 * CHANNELS
    assert max(level for _, level in lower) < 0 <= min(level for _, level in upper)


def test_few_tests_leave_no_empty_run():
    parts = modelbench.parts_from_middle([(3, -0.1), (20, 0.2), (21, 0.3)], 4)
    assert [len(part) for part in parts] == [1, 1, 1]


def test_marker_at_the_top_after_a_run_that_ends_at_the_bottom():
    lsb = 0.058
    predicted = (np.arange(CHANNELS) - 15) * lsb
    tests = list(reversed(modelbench.first_pass_tests(predicted, lsb)[:6]))
    marker = predicted[-1] + 3 * lsb
    reads = modelbench.register_reads(thermometer_table([level for _, level in tests] + [marker], predicted + 0.01 * lsb))
    assert modelbench.read_levels(reads, tests, marker, True) == [True, False] * 3
    with pytest.raises(modelbench.BenchError):
        modelbench.read_levels(reads, tests, marker, False)


@pytest.mark.parametrize("below, above, state", [(False, True, "inside"), (True, True, "lower"), (False, False, "higher")])
def test_bracket_states(below, above, state):
    assert modelbench.bracket(below, above) == state


def test_a_channel_that_decides_backwards_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.bracket(True, False)


def test_widening_passes_of_the_clocked_check():
    # the clocked threshold lies 0.12 LSB below the prediction of channel 1, 0.07 above that of channel 2
    # and 0.4 below that of channel 3
    states = {1: "lower", 2: "higher", 3: "lower"}
    offsets = {1: -0.12, 2: 0.07, 3: -0.4}
    predicted = np.zeros(4)
    errors, open_channels = {}, [1, 2, 3]
    for width in modelbench.BINS[1:]:
        tests = modelbench.widening_tests(states, open_channels, predicted, 1.0, width)
        assert [level for _, level in tests] == sorted(level for _, level in tests)
        for channel, level in tests:
            if modelbench.crossed(states[channel], level > offsets[channel]):
                errors[channel] = width
        open_channels = [channel for channel in open_channels if channel not in errors]
    assert errors == {1: 0.15, 2: 0.10} and open_channels == [3]


# LATCH INPUT DEVICE

LATCH_SCHEMATIC = """.subckt preamp2 inp inn outp outn nbias vdda vss
XM1 outn inp s vss sky130_fd_pr__nfet_01v8 w=10 l=0.45
.ends preamp2
.subckt latch inp inn clk pd q vdda vss
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
XMinp xa inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMinn xb inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends latch
"""


def test_latch_input_device_in_the_schematic_and_an_extraction():
    assert modelbench.latch_input_device(LATCH_SCHEMATIC) == "xminp"
    extracted = LATCH_SCHEMATIC.replace("XMinp xa inp", "X25 xa inp").replace("XMinn xb inn", "X0 xb inn")
    assert modelbench.latch_input_device(extracted) == "x25"


def test_latch_input_device_must_be_one():
    with pytest.raises(modelbench.BenchError):
        modelbench.latch_input_device(LATCH_SCHEMATIC.replace("XMinp xa inp", "XMinp xa inn"))
    with pytest.raises(modelbench.BenchError):
        modelbench.latch_input_device(LATCH_SCHEMATIC.replace(".subckt latch", ".subckt other"))
