import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ramp400_record  # noqa: E402
import record_runs  # noqa: E402
import slack_report  # noqa: E402
from test_slack_report import write_reports  # noqa: E402

LOG = """ramp400 ss_cold: inl_fit_lsb=0.41, full_scale_vpp=1.75, missing_codes=0, code_error_max=1, samples=160, min_hits=2, decision_ns=1.55, t_setup_ns=0.62, t_hold_ns=1.7, cpu_minutes=24.1
Error: ramp400 at ss_hot: ngspice failed in half2
row no_missing_code_400, met on the schematic: 0 codes (at most 0) at ss_cold
"""


def test_400_record_judges_each_stage_and_records_a_failed_corner(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    write_reports(tmp_path)
    runs, _, _ = record_runs.read_log(tmp_path / "run.log")
    figures = ramp400_record.corner_figures(runs)
    assert figures["ss_hot"] is None and figures["ss_cold"]["decision_ns"] == 1.55
    table = "\n".join(ramp400_record.figure_table(figures))
    assert "| ss_hot | failed |" in table and "| 0.410 |" in table
    text = "\n".join(ramp400_record.limits(figures, slack_report.read_timing(tmp_path), 0.3, 0.85))
    assert text.startswith("The mode fails in simulation: ss_hot gave no figures, and the encoder misses")
    assert "at the slow corner by 0.373 ns" in text
    assert "0.62 ns before clk_dig rises" in text and "do not limit the mode" in text
    assert "exceeds the 0.3 LSB" in text
    assert "ss_hot: the ramp failed" in text


def test_400_record_counts_late_latches_against_the_input_slack(tmp_path):
    write_reports(tmp_path)
    figures = {"ss_cold": {"missing_codes": 0.0, "inl_fit_lsb": 0.2, "decision_ns": 1.55, "t_setup_ns": 0.30,
                           "t_hold_ns": 1.8}, "ss_hot": None}
    text = "\n".join(ramp400_record.limits(figures, slack_report.read_timing(tmp_path), 0.3, 0.85))
    assert "from +0.760 to about +0.660 ns" in text
    assert "0.42 ns sooner than at 300 MS/s" in text
    assert "is within the 0.3 LSB" in text


def test_400_record_reads_its_bounds_from_the_project():
    assert ramp400_record.limit("ramp_inl_fit", "max") == 0.3
    assert slack_report.t_arrival() == 0.85
