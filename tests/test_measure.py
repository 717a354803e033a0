import numpy as np
import pytest

from murflash import measure


LSB = measure.FULL_SCALE_INPUT / 32


def ideal_codes(inputs, lsb=LSB):
    return np.clip(np.floor(np.asarray(inputs) / lsb) + 16, 0, 31).astype(int)


def ramp(count=144, span=1.09 * measure.FULL_SCALE_INPUT):
    return np.linspace(-span / 2, span / 2, count)


def test_ramp_of_ideal_quantiser_has_every_code():
    inputs = ramp()
    codes = ideal_codes(inputs)
    assert measure.missing_codes(codes) == 0
    assert measure.code_error(inputs, codes) <= 1
    assert measure.code_near(inputs, codes, measure.FULL_SCALE_INPUT / 4) in (23, 24)


def test_missing_code_is_counted():
    codes = ideal_codes(ramp())
    codes[codes == 7] = 8
    codes[codes == 20] = 21
    assert measure.missing_codes(codes) == 2


def test_inverted_sense_is_a_large_code_error():
    inputs = ramp()
    codes = 31 - ideal_codes(inputs)
    assert measure.missing_codes(codes) == 0
    assert measure.code_error(inputs, codes) >= 30


def test_code_error_sees_one_wrong_code():
    inputs = ramp()
    codes = ideal_codes(inputs)
    codes[70] += 2
    assert measure.code_error(inputs, codes) == 2


def test_half_gain_is_caught_by_the_histogram():
    inputs = ramp()
    codes = ideal_codes(inputs / 2)
    assert measure.missing_codes(codes) >= 14


@pytest.mark.parametrize("codes", [[], [0, 32], [-1, 3]])
def test_garbled_codes_fail(codes):
    with pytest.raises(measure.MeasureError):
        measure.histogram(codes)


def test_endpoint_linearity_known_answer():
    thresholds = np.arange(31, dtype=float)
    thresholds[10] += 0.3
    dnl, inl = measure.endpoint_linearity(thresholds)
    assert measure.worst(inl) == pytest.approx(0.3)
    assert dnl[9] == pytest.approx(0.3)
    assert dnl[10] == pytest.approx(-0.3)
    assert measure.worst(dnl) == pytest.approx(0.3) or measure.worst(dnl) == pytest.approx(-0.3)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.4]) == -0.4
    assert measure.worst([-0.4, 0.2]) == -0.4
    assert measure.worst([0.4, -0.2]) == 0.4


def test_falling_thresholds_fail():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_linearity(np.arange(31.0)[::-1])


def test_short_threshold_list_fails():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_linearity(np.arange(30.0))


def test_psr_known_answer():
    assert measure.psr_db(0.01, 1.0) == pytest.approx(40.0)
    assert measure.psr_db(1.0, 0.01) == pytest.approx(-40.0)
    assert measure.psr_db(0.02 + 0j, 1.0) == pytest.approx(33.979, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.psr_db(0.01, 0)


def test_wake_time():
    times = np.arange(40) * 1.0
    codes = np.full(40, 16)
    codes[:12] = 0
    codes[12] = 14
    assert measure.wake_time(times, codes, release=5.0) == pytest.approx(8.0)
    codes[12] = 15
    assert measure.wake_time(times, codes, release=5.0) == pytest.approx(7.0)


def test_wake_time_needs_settled_record():
    times = np.arange(10) * 1.0
    codes = np.arange(10)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(times, codes, release=0.5)


def test_crossings_direction():
    time = np.linspace(0, 1, 101)
    signal = np.where(time < 0.5, 0.0, 1.0)
    assert measure.crossings(time, signal, 0.5, rising=True).size == 1
    assert measure.crossings(time, signal, 0.5, rising=False).size == 0


def write_codes(path, inputs, codes, period=1e-9, pd=None, entry=np.inf):
    rows = []
    steps = 20
    for n in range(len(inputs) + measure.LATENCY + 2):
        for s in range(steps):
            t = (n + s / steps) * period
            clk = 1.8 if s < steps // 2 else 0.0
            sample = int(np.floor(t / period - 0.5)) - measure.LATENCY
            shown = codes[min(sample, len(codes) - 1)] if sample >= 0 else 0
            vid = inputs[min(n, len(inputs) - 1)]
            bits = [1.8 * ((shown >> b) & 1) for b in range(5)]
            rows.append([t, clk, vid, 1.8, *bits] + ([] if pd is None else [1.8 * (t < pd or t >= entry)]))
    np.savetxt(path, rows)


def test_ramp_post_reads_waveforms(tmp_path):
    inputs = ramp()
    codes = ideal_codes(inputs)
    write_codes(tmp_path / "codes.txt", inputs, codes)
    figures, counts = measure.post_ramp(tmp_path)
    assert figures["missing_codes"] == 0
    assert figures["code_error_max"] <= 1
    assert counts.sum() == figures["samples"]


def test_ramp_post_gives_best_fit_inl(tmp_path):
    inputs = ramp()
    write_codes(tmp_path / "codes.txt", inputs, ideal_codes(inputs))
    figures, _ = measure.post_ramp(tmp_path)
    # four samples a code place each threshold within an eighth of an LSB
    assert figures["inl_fit_lsb"] <= 0.13
    assert figures["full_scale_vpp"] == pytest.approx(measure.FULL_SCALE_INPUT, rel=0.01)


# RAMP LINEARITY

def test_best_fit_inl_known_answer():
    thresholds = np.arange(31, dtype=float)
    thresholds[10] += 0.3
    # the fitted line rises by 4 % of the step under it
    assert measure.best_fit_inl(thresholds) == pytest.approx(0.287, abs=0.003)
    thresholds[10] += 0.3
    assert measure.best_fit_inl(thresholds) == pytest.approx(0.575, abs=0.003)


def test_best_fit_inl_of_a_bow():
    index = np.arange(31)
    bow = 0.4 * ((index - 15) / 15) ** 2
    # a parabola of height h leaves 2h/3 at its ends after the best line
    assert measure.best_fit_inl(index * 2.0 + bow * 2.0) == pytest.approx(0.4 * 2 / 3, abs=0.02)


def test_best_fit_inl_sees_inverted_sense():
    with pytest.raises(measure.MeasureError):
        measure.best_fit_inl(-np.arange(31.0))
    with pytest.raises(measure.MeasureError):
        measure.best_fit_inl(np.arange(30.0))


def test_ramp_thresholds_of_ideal_quantiser():
    inputs = ramp()
    found = measure.ramp_thresholds(inputs, ideal_codes(inputs))
    step = inputs[1] - inputs[0]
    assert np.max(np.abs(found - (np.arange(1, 32) - 16) * LSB)) <= step / 2 + 1e-12


def test_ramp_thresholds_see_a_moved_transition_in_both_orders():
    inputs = ramp()
    codes = ideal_codes(inputs)
    moved = codes.copy()
    moved[np.flatnonzero(codes == 20)[:2]] = 19
    shift = measure.ramp_thresholds(inputs, moved) - measure.ramp_thresholds(inputs, codes)
    assert shift[19] == pytest.approx(2 * (inputs[1] - inputs[0]))
    shuffled = np.random.default_rng(1).permutation(inputs.size)
    assert np.allclose(measure.ramp_thresholds(inputs[shuffled], moved[shuffled]), measure.ramp_thresholds(inputs, moved))


def test_ramp_thresholds_need_both_end_codes():
    inputs = ramp()
    with pytest.raises(measure.MeasureError):
        measure.ramp_thresholds(inputs, np.clip(ideal_codes(inputs), 1, 31))
    with pytest.raises(measure.MeasureError):
        measure.ramp_thresholds(inputs[:60], ideal_codes(inputs[:60]))


# WAKE-UP RECORDS

def test_wakeup_post_reads_the_release(tmp_path):
    inputs = np.full(40, 0.2)
    codes = np.full(40, measure.ideal_code(0.2))
    codes[:15] = 0
    write_codes(tmp_path / "codes.txt", inputs, codes, pd=10.2e-9)
    figures, _ = measure.post_wakeup(tmp_path)
    assert figures["final_code_error"] == 0
    assert figures["powerdown_code"] == 0
    assert 3 < figures["wake_ns"] < 9


def test_wakeup_post_counts_one_full_scale_code(tmp_path):
    inputs = np.full(40, 0.2)
    codes = np.full(40, measure.ideal_code(0.2))
    codes[:15] = 0
    codes[12] = 31
    write_codes(tmp_path / "codes.txt", inputs, codes, pd=10.2e-9)
    figures, _ = measure.post_wakeup(tmp_path)
    assert figures["stray_codes"] == 1
    assert figures["powerdown_code"] == 0


def entry_record(tmp_path, stray=None):
    """Asleep for 15 samples, awake at the ideal code, and asleep again from sample 34, the first after the entry."""
    inputs = np.full(40, 0.2)
    codes = np.full(40, measure.ideal_code(0.2))
    codes[:15] = 0
    codes[34:] = 0
    if stray is not None:
        codes[stray] = 31
    write_codes(tmp_path / "codes.txt", inputs, codes, pd=10.2e-9, entry=33.7e-9)
    return measure.post_wakeup(tmp_path)[0]


def test_wakeup_post_reads_a_clean_entry(tmp_path):
    figures = entry_record(tmp_path)
    assert figures["entry_codes"] == 0
    assert figures["stray_codes"] == 0
    assert figures["final_code_error"] == 0
    assert 3 < figures["wake_ns"] < 9


def test_wakeup_post_counts_one_full_scale_code_after_the_entry(tmp_path):
    figures = entry_record(tmp_path, stray=36)
    assert figures["entry_codes"] == 1
    assert figures["stray_codes"] == 0


def test_wakeup_post_has_no_entry_figure_without_an_entry(tmp_path):
    inputs = np.full(40, 0.2)
    codes = np.full(40, measure.ideal_code(0.2))
    codes[:15] = 0
    write_codes(tmp_path / "codes.txt", inputs, codes, pd=10.2e-9)
    assert "entry_codes" not in measure.post_wakeup(tmp_path)[0]


def test_entry_glitches_keep_the_awake_code_and_need_the_powerdown_code():
    times = np.arange(12) * 1.0
    codes = np.array([19] * 6 + [18, 0, 0, 0, 0, 0])
    assert measure.entry_glitches(times, codes, entry=4.5, awake_code=19, asleep_code=0) == 0
    codes[8] = 31
    assert measure.entry_glitches(times, codes, entry=4.5, awake_code=19, asleep_code=0) == 1
    codes[5] = 5
    assert measure.entry_glitches(times, codes, entry=4.5, awake_code=19, asleep_code=0) == 2
    assert measure.entry_glitches(times, codes, entry=6.5, awake_code=19, asleep_code=0) == 1
    codes[-1] = 19
    with pytest.raises(measure.MeasureError):
        measure.entry_glitches(times, codes, entry=4.5, awake_code=19, asleep_code=0)
    with pytest.raises(measure.MeasureError):
        measure.entry_glitches(times, np.zeros(12, dtype=int), entry=9.5, awake_code=19, asleep_code=0)


def test_wake_glitches_skip_powerdown_and_final_codes():
    times = np.arange(20) * 1.0
    codes = np.full(20, 19)
    codes[:8] = 0
    codes[8] = 18
    assert measure.wake_glitches(times, codes, release=2.5, asleep_code=0) == 0
    codes[4:8] = [0, 31, 0, 31]
    assert measure.wake_glitches(times, codes, release=2.5, asleep_code=0) == 2
    assert measure.wake_glitches(times, codes, release=5.5, asleep_code=0) == 1
    codes[9] = 21
    assert measure.wake_glitches(times, codes, release=2.5, asleep_code=0) == 3


def test_wake_glitches_need_codes_after_release():
    with pytest.raises(measure.MeasureError):
        measure.wake_glitches(np.arange(6) * 1.0, np.zeros(6, dtype=int), release=3.5, asleep_code=0)


def test_powerdown_code_takes_the_most_common_asleep_code():
    sampled = np.arange(8) * 1.0
    assert measure.powerdown_code(sampled, [0, 0, 31, 19, 19, 19, 19, 19], release=2.5) == 0
    assert measure.powerdown_code(sampled, [31, 0, 0, 19, 19, 19, 19, 19], release=2.5) == 0
    assert measure.powerdown_code(sampled, [31, 0, 19, 19, 19, 19, 19, 19], release=1.5) == 31
    assert measure.powerdown_code(sampled, [0, 31, 19, 19, 19, 19, 19, 19], release=1.5) == 0
    with pytest.raises(measure.MeasureError):
        measure.powerdown_code(sampled, np.zeros(8, dtype=int), release=-1.0)


def test_wakeup_post_fails_a_converter_that_never_wakes(tmp_path):
    inputs = np.full(40, 0.2)
    write_codes(tmp_path / "codes.txt", inputs, np.zeros(40, dtype=int), pd=10.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.post_wakeup(tmp_path)


def test_wakeup_post_fails_a_wrong_final_code(tmp_path):
    inputs = np.full(40, 0.2)
    codes = np.full(40, measure.ideal_code(0.2) + 3)
    codes[:15] = 0
    write_codes(tmp_path / "codes.txt", inputs, codes, pd=10.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.post_wakeup(tmp_path)


def test_ideal_code_sense():
    assert measure.ideal_code(measure.FULL_SCALE_INPUT / 4) == 24
    assert measure.ideal_code(-measure.FULL_SCALE_INPUT / 4) == 8
    assert measure.ideal_code(10.0) == 31


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.post_ramp(tmp_path)
    (tmp_path / "codes.txt").write_text("0 1 2\nabc 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.post_ramp(tmp_path)


def test_psr_post_reads_log(tmp_path):
    (tmp_path / "run.log").write_text("threshold_mv = 0.5\nsupply_gain = 2.0e-02\nsignal_gain = 2.0e+00\n")
    figures, _ = measure.post_psr(tmp_path)
    assert figures["psr_db"] == pytest.approx(40.0)


def test_psr_post_needs_both_gains(tmp_path):
    (tmp_path / "run.log").write_text("supply_gain = 2.0e-02\n")
    with pytest.raises(measure.MeasureError):
        measure.post_psr(tmp_path)
    (tmp_path / "run.log").write_text("supply_gain = 2.0e-02\nsignal_gain = nan(x)\n")
    with pytest.raises(measure.MeasureError):
        measure.post_psr(tmp_path)


POWER_LOG = """i_vdda              =  -5.000000e-03 from=  1.0e-08 to=  1.4e-07
i_vddd              =  -1.000000e-04 from=  1.0e-08 to=  1.4e-07
i_refh              =  -1.600000e-03 from=  1.0e-08 to=  1.4e-07
i_refl              =  1.600000e-03 from=  1.0e-08 to=  1.4e-07
i_vcm               =  -1.000000e-06 from=  1.0e-08 to=  1.4e-07
v_vdda              =  1.800000e+00 from=  1.0e-08 to=  1.4e-07
v_vddd              =  1.800000e+00 from=  1.0e-08 to=  1.4e-07
v_refh              =  1.562500e+00 from=  1.0e-08 to=  1.4e-07
v_refl              =  9.375000e-01 from=  1.0e-08 to=  1.4e-07
v_vcm               =  1.250000e+00 from=  1.0e-08 to=  1.4e-07
"""


def test_power_post_adds_every_pin(tmp_path):
    (tmp_path / "run.log").write_text(POWER_LOG)
    figures, _ = measure.post_power(tmp_path)
    # 9 + 0.18 + 2.5 - 1.5 + 0.00125 mW
    assert figures["total_mw"] == pytest.approx(10.18125, rel=1e-6)
    assert figures["refl_mw"] == pytest.approx(-1.5)


def test_power_post_sees_a_reversed_supply(tmp_path):
    (tmp_path / "run.log").write_text(POWER_LOG.replace("i_vdda              =  -5", "i_vdda              =  5"))
    with pytest.raises(measure.MeasureError):
        measure.post_power(tmp_path)


def test_powerdown_post(tmp_path):
    (tmp_path / "run.log").write_text("i_vdda = -7.2e-06 from= 4e-08 to= 6e-08\ni_vddd = -1.0e-07 from= 4e-08 to= 6e-08\n")
    figures, _ = measure.post_powerdown(tmp_path)
    assert figures["idd_ua"] == pytest.approx(7.3)
    (tmp_path / "run.log").write_text("i_vdda = -7.2e-06\n")
    with pytest.raises(measure.MeasureError):
        measure.post_powerdown(tmp_path)


def test_repeated_meas_lines_must_agree():
    assert measure.logged_value("i_vdda = -7.2e-06 x\ni_vdda = -7.2e-06 x\n", "i_vdda") == pytest.approx(-7.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.logged_value("i_vdda = -7.2e-06\ni_vdda = -6.0e-06\n", "i_vdda")


def test_print_figures_for_signoff(capsys):
    counts = np.zeros(32, dtype=int)
    counts[3] = 2
    measure.print_figures({"missing_codes": 31, "inl_fit_lsb": 0.125}, counts)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("histogram 0:0 1:0 2:0 3:2 4:0")
    assert lines[1:] == ["missing_codes = 31", "inl_fit_lsb = 0.125"]
    measure.print_figures({"wake_ns": 40.0})
    assert capsys.readouterr().out == "wake_ns = 40\n"
