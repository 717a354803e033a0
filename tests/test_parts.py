import numpy as np
import pytest

from murflash import measure, parts
from test_measure import ideal_codes, ramp, write_codes


def write_parts(folder, inputs, codes, hold=0, count=2):
    """count parts, each sharing its first sample with the last of the part before, as the ramp deck's windows
    do. With hold, each part first stays at its first level for hold samples, of which the first RESET_SAMPLES
    read code 0."""
    edges = [round(index * (len(inputs) - 1) / count) for index in range(count + 1)]
    places = []
    for index in range(count):
        cut = slice(edges[index], edges[index + 1] + 1)
        part_inputs, part_codes = inputs[cut], codes[cut]
        if hold:
            start = np.full(hold, part_codes[0])
            start[:measure.RESET_SAMPLES] = 0
            part_inputs = np.concatenate([np.full(hold, part_inputs[0]), part_inputs])
            part_codes = np.concatenate([start, part_codes])
        place = folder / f"part{index + 1}"
        place.mkdir()
        write_codes(place / "codes.txt", part_inputs, part_codes)
        places.append(place)
    return places


# DECK

def header(folder):
    path = folder / "header.spice"
    path.write_text(".include /kit/models.spice\n.temp -20\n.param vdd=1.62\n.param vddd=1.62\n")
    return path


def test_deck_puts_the_corner_and_window_after_the_defaults(tmp_path):
    text = parts.deck_text("ramp", header(tmp_path), "/run/cells.spice", 78, 78).splitlines()
    assert text[0].startswith("ramp:")
    defaults = next(number for number, line in enumerate(text) if "first=0" in line)
    own_supply = next(number for number, line in enumerate(text) if line.startswith(".param vdd=1.8"))
    assert own_supply < text.index(".param vdd=1.62") and defaults < text.index(".param first=78 count=78")
    assert text[-1] == ".end" and text.count(".end") == 1


def test_ramp400_deck_runs_at_400_msps_with_a_window(tmp_path):
    text = parts.deck_text("ramp400", header(tmp_path), "/run/cells.spice", 78, 78)
    assert text.startswith("ramp400:") and "period=2.5n" in text
    assert text.splitlines()[-2] == ".param first=78 count=78"
    assert "set num_threads=1" in text


def test_deck_inlines_the_project_files(tmp_path):
    text = parts.deck_text("sine", header(tmp_path), "n", 64, 64)
    assert "$ROOT" not in text
    assert ".subckt adc_analog" in text and ".subckt encoder_dig" in text
    assert str(parts.ROOT / "build" / "encoder_cosim.so") in text


def test_deck_needs_the_corner_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n")
    with pytest.raises(parts.SimulationError):
        parts.deck_text("ramp", path, "n", 0, 78)


def test_failures_read_from_the_log():
    assert measure.simulation_failures("Error: unknown subckt\nok\n") == ["Error: unknown subckt"]
    assert measure.simulation_failures("doAnalyses: TRAN:  Timestep too small\nsimulation aborted\n")
    assert measure.simulation_failures("Circuit: ramp\nNo. of Data Rows : 100\n") == []


# JOINED RECORDS

def test_ramp_parts_join_into_the_whole_ramp(tmp_path):
    inputs = ramp()
    codes = ideal_codes(inputs)
    values, counts = parts.figures("ramp", write_parts(tmp_path, inputs, codes, hold=3, count=parts.PARTS["ramp"]))
    whole, _ = measure.ramp_figures(inputs, codes)
    assert values["missing_codes"] == 0
    assert values["code_error_max"] <= 1
    assert values["inl_fit_lsb"] == pytest.approx(whole["inl_fit_lsb"], abs=0.02)
    assert counts.sum() == values["samples"]


def test_reset_codes_at_the_start_of_a_part_would_spoil_the_ramp(tmp_path):
    inputs = ramp()
    places = write_parts(tmp_path, inputs, ideal_codes(inputs), hold=3, count=4)
    values, _ = measure.ramp_figures(*parts.joined_codes(places))
    assert values["code_error_max"] >= 15
    values, _ = parts.figures("ramp", places)
    assert values["code_error_max"] <= 1


def write_lines(path, cycles=12, period=2.5e-9, decision=1.1e-9, setup=0.6e-9, late=None):
    """clk_dig rising at each sampling edge, phi1e falling there, clk_latch rising decision later, and t5
    toggling setup before every rising edge of clk_dig (late: once, that long after an edge)."""
    time = np.arange(0, cycles * period, 5e-12)
    phase = np.mod(time, period)
    clk_dig = 1.8 * (phase < period / 2)
    phi1e = 1.8 * (phase >= period / 2)
    clk_latch = 1.8 * (np.mod(time - decision, period) < period / 2)
    toggles = np.floor((time + setup) / period)
    if late is not None:
        toggles = toggles + ((time > 6 * period + late) & (time < 7 * period - setup))
    line = 1.8 * np.mod(toggles, 2)
    lines = [np.zeros_like(time)] * 31
    lines[5] = line
    np.savetxt(path, np.column_stack([time, clk_dig, phi1e, clk_latch, *lines]))


def test_line_timing_of_the_400_msps_ramp(tmp_path):
    write_lines(tmp_path / "lines.txt")
    values = measure.line_figures(tmp_path)
    assert values["decision_ns"] == pytest.approx(1.1, abs=0.01)
    assert values["t_setup_ns"] == pytest.approx(0.6, abs=0.01)
    assert values["t_hold_ns"] == pytest.approx(1.9, abs=0.01)
    write_lines(tmp_path / "lines.txt", late=0.1e-9)
    assert measure.line_figures(tmp_path)["t_hold_ns"] == pytest.approx(0.1, abs=0.01)


def test_line_timing_needs_its_file_and_every_line(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.line_figures(tmp_path)
    np.savetxt(tmp_path / "lines.txt", np.zeros((10, 5)))
    with pytest.raises(measure.MeasureError):
        measure.line_figures(tmp_path)


def test_ramp_parts_out_of_order_fail(tmp_path):
    inputs = ramp()
    codes = ideal_codes(inputs)
    places = write_parts(tmp_path, inputs, codes, count=4)
    with pytest.raises(measure.MeasureError):
        parts.figures("ramp", places[::-1])
    with pytest.raises(measure.MeasureError):
        parts.figures("ramp", [places[0], places[2], places[1], places[3]])


def test_joined_codes_keep_the_last_of_each_part(tmp_path):
    inputs = np.linspace(-0.8, 0.8, 20)
    codes = np.arange(20)
    places = write_parts(tmp_path, inputs, codes)
    _, kept = parts.joined_codes(places, keep=4)
    assert kept.size == 8
    assert np.all(kept[:4] <= 10) and np.all(kept[4:] >= 10)
    assert kept[3] == 10 and kept[-1] == 19
    with pytest.raises(measure.MeasureError):
        parts.joined_codes(places, keep=40)


def test_coherent_check_takes_one_sine_and_rejects_a_repeated_part():
    n = np.arange(128)
    sine = 0.9 * np.sin(2 * np.pi * 59 * n / 128 + 0.3)
    parts.check_coherent(sine, 59)
    with pytest.raises(measure.MeasureError):
        parts.check_coherent(np.concatenate([sine[:64], sine[:64]]), 59)
    with pytest.raises(measure.MeasureError):
        parts.check_coherent(np.zeros(128), 59)


def test_missing_part_fails(tmp_path):
    inputs = ramp()
    places = write_parts(tmp_path, inputs, ideal_codes(inputs), count=4)
    (places[2] / "codes.txt").unlink()
    with pytest.raises(measure.MeasureError):
        parts.figures("ramp", places)


def test_main_without_signoff_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert parts.main(["ramp"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out
    assert parts.main(["staircase"]) == 2


def fake_ngspice(folder, monkeypatch, script):
    """A stand-in ngspice on the path, so the runner can be tested without a simulation."""
    place = folder / "bin"
    place.mkdir()
    (place / "ngspice").write_text("#!/bin/sh\n" + script)
    (place / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{place}:/usr/bin:/bin")


def test_parts_run_side_by_side_and_fail_on_a_bad_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'case "$PWD" in *part2) echo "Error: no such subckt"; exit 1;; esac\n')
    with pytest.raises(parts.SimulationError, match="part2"):
        parts.run_parts("sine", tmp_path, header(tmp_path), "n")
    assert (tmp_path / "part1" / "run.sp").is_file()


def test_parts_report_their_cpu_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo done\n")
    places, minutes = parts.run_parts("ramp", tmp_path, header(tmp_path), "n")
    assert [place.name for place in places] == ["part1", "part2"]
    assert 0 <= minutes < 1
    # the ramp's 156 samples in two windows of 78, the second after the first
    windows = [line for place in places for line in (place / "run.sp").read_text().splitlines()
               if line.startswith(".param first=")]
    assert windows == [".param first=0 count=78", ".param first=78 count=78"]


def test_sine_runs_as_two_parts(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo done\n")
    places, _ = parts.run_parts("sine", tmp_path, header(tmp_path), "n")
    assert [place.name for place in places] == ["part1", "part2"]
    assert ".param first=64 count=64" in (tmp_path / "part2" / "run.sp").read_text()
