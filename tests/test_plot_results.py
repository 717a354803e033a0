import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_results  # noqa: E402

LSB = 0.03125


def blocks(errors_lsb):
    return {
        "corner": "tt", "seed": 1, "temperature_c": 27.0, "lsb_v": LSB,
        "thresholds_v": list((np.arange(1, 32) - 16 + np.asarray(errors_lsb)) * LSB),
        "gains": [8.0] * 31, "settling_v": [0.0] * 31,
        "tha": {"gain": 0.54, "tau_s": 0.0, "frequency_hz": 131e6, "c3_per_v2": 0.0, "memory": 0.0},
        "noise": {"comparator_v": [0.0] * 31, "ladder_v": [0.0] * 31},
        "timing": {"decision_s": 1.6e-9},
    }


def test_missing_runs_fail_each_plot(tmp_path, capsys):
    (tmp_path / "run" / "spec" / "ramp").mkdir(parents=True)
    assert plot_results.main([str(tmp_path / "run"), "--out", str(tmp_path)]) == 1
    errors = capsys.readouterr().err
    for name in plot_results.PLOTS:
        assert f"Error: {name}" in errors
    assert not list(tmp_path.glob("*.png"))


def test_spectrum_shows_the_lowest_sndr_in_either_order(tmp_path):
    # alternate threshold errors of 0.3 LSB cost several dB against straight thresholds
    rough = [0.3 if k % 2 else -0.3 for k in range(31)]
    for names in (("tt_sample_1", "tt_sample_2"), ("tt_sample_2", "tt_sample_1")):
        spec = tmp_path / "-".join(names) / "spec"
        for name, errors in zip(names, ([0.0] * 31, rough)):
            (spec / "model" / name).mkdir(parents=True)
            (spec / "model" / name / "blocks.json").write_text(json.dumps(blocks(errors)))
        assert plot_results.spectrum_plot(spec, tmp_path / "spectrum.png").name == names[1]
    assert (tmp_path / "spectrum.png").stat().st_size > 0


def test_ramp_plot_leaves_out_the_reset_codes_of_each_part(tmp_path, monkeypatch):
    from test_measure import ideal_codes, ramp
    from test_parts import write_parts
    inputs = ramp()
    folder = tmp_path / "spec" / "ramp" / "tt"
    folder.mkdir(parents=True)
    write_parts(folder, inputs, ideal_codes(inputs), hold=3)
    shown = {}
    monkeypatch.setattr(plot_results, "save", lambda figure, output: shown.update(figure=figure))
    plot_results.ramp_plot(tmp_path / "spec", tmp_path / "ramp.png")
    x, y = shown["figure"].axes[0].lines[0].get_data()
    # the second part starts at mid-scale, where a reset code 0 would show as a spike
    assert np.all(y[x > 0] > 0)
    raw_inputs, raw_codes = plot_results.parts.joined_codes(sorted(folder.glob("part*")))
    assert np.any(raw_codes[raw_inputs > 0] == 0)
