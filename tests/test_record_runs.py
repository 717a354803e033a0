import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import record_runs  # noqa: E402

LOG = """clockgen ss_low_rc: nonoverlap_sample_ps=92.12, nonoverlap_track_ps=140.73
row clock_nonoverlap_sample, met on the schematic: 92.12 ps (at least 0) at ss_low_rc
Not a sign-off. Schematic of clockgen; runs in build/crossed/spec
"""

VALUES = """row,where,value,unit,netlist
dnl,ss_cold sample 2,0.55,LSB,schematic
inl,ss_cold sample 2,0.20,LSB,schematic
dnl,ss_cold sample 10,0.30,LSB,schematic
inl,ss_cold sample 10,0.61,LSB,schematic
dnl,ss_cold sample 1,0.10,LSB,schematic
inl,ss_cold sample 1,0.10,LSB,schematic
"""


def test_log_figures_and_rows(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    runs, rows, verdict = record_runs.read_log(tmp_path / "run.log")
    assert runs == [("clockgen", "ss_low_rc", {"nonoverlap_sample_ps": "92.12", "nonoverlap_track_ps": "140.73"})]
    assert rows[0][0] == "clock_nonoverlap_sample"
    assert verdict[0].startswith("Not a sign-off")


def test_log_without_figures_fails(tmp_path):
    (tmp_path / "run.log").write_text("SIGNOFF ERROR: the deck never uses {vddd}\n")
    with pytest.raises(record_runs.RecordError):
        record_runs.read_log(tmp_path / "run.log")


def sample_cells(folder, samples, text):
    for number in samples:
        run = folder / "thresholds" / f"ss_cold_sample_{number}"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(text)


def test_mismatch_yield_counts_both_limits(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    sample_cells(tmp_path, (1, 2, 10), "* The cells\n* array, extracted by the project\n* preamp2, extracted by the project\n")
    samples, dnl, inl, _ = record_runs.read_samples(tmp_path / "values.csv")
    assert samples == ["ss_cold sample 1", "ss_cold sample 2", "ss_cold sample 10"]
    lines = record_runs.mismatch_record(tmp_path / "values.csv", 0.5, 0.6)
    assert "holds the extraction of array, preamp2 with joined fingers" in lines[0]
    # sample 2 misses DNL and sample 10 misses INL
    assert "| 3 | 0.550 | 0.610 |" in lines[4]
    assert "1 of 3" in lines[4]


def test_mismatch_record_names_only_what_every_sample_read(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    sample_cells(tmp_path, (1, 2), "* array, extracted by the project\n")
    sample_cells(tmp_path, (10,), "* array\n.subckt array\n")
    assert "holds no extraction" in record_runs.mismatch_record(tmp_path / "values.csv", 0.5, 0.6)[0]


def test_mismatch_record_without_run_folders_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    with pytest.raises(record_runs.RecordError):
        record_runs.mismatch_record(tmp_path / "values.csv", 0.5, 0.6)


def test_mismatch_sample_without_inl_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("inl,ss_cold sample 10,0.61,LSB,schematic\n", ""))
    with pytest.raises(record_runs.RecordError):
        record_runs.read_samples(tmp_path / "values.csv")
