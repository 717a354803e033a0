import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case):
    return datasheet.generate(case, case / "run", (case / "datasheet.md").read_text(), commit=("0123abc", 26, 3))


def test_run_is_named_by_commit_not_by_folder(case):
    text = generate(case)
    assert "full signoff run of commit 0123abc" in text
    assert str(case) not in text
    with pytest.raises(datasheet.DatasheetError):
        datasheet.generate(case, case / "run", (case / "datasheet.md").read_text())


def table_row(text, name):
    (line,) = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


def add_values(case, lines):
    with open(case / "run" / "spec" / "values.csv", "a") as stream:
        stream.write("".join(line + "\n" for line in lines))


# ROWS

def test_worst_sample_reads_extracted_array_where_signoff_says_schematic(case):
    text = generate(case)
    assert table_row(text, "dnl") == ["dnl", "at most 0.5 LSB", "0.31 LSB", "ss_cold sample 2, worst of 4",
                                      "extracted array", "thresholds/ss_cold_sample_2", "met"]
    assert table_row(text, "bias_startup_release")[4] == "schematic"
    assert table_row(text, "encoder_setup_slack")[4] == "routed netlist"
    assert "old table" not in text


def test_worst_is_the_least_margin_in_either_order():
    both = {"name": "clock_hold_release", "min": 100, "max": 500}
    for values in ([(181.0, "a"), (297.0, "b")], [(297.0, "b"), (181.0, "a")]):
        assert min(values, key=lambda pair: datasheet.margin(both, pair[0]))[1] == "a"
    # 480 ps lies nearer the upper bar than 181 ps does to the lower one
    assert min([(181.0, "a"), (480.0, "c")], key=lambda pair: datasheet.margin(both, pair[0]))[1] == "c"
    floor = {"name": "psr", "min": 40}
    assert min([(58.2, "tt"), (52.5, "ss")], key=lambda pair: datasheet.margin(floor, pair[0]))[1] == "ss"


def test_two_sided_row_gives_its_range(case):
    assert table_row(generate(case), "clock_hold_release")[2] == "181 ps (181 to 297)"


def test_pending_row_without_value_is_printed_open(case):
    cells = table_row(generate(case), "sndr")
    assert cells[2] == "not measured"
    assert cells[-1] == "open: not built: the error and noise model is not written yet"


def test_part_not_built_covers_the_rows_it_names(case):
    cells = table_row(generate(case), "no_missing_code_400")
    assert cells[-1].startswith("open: ramp400, ")
    pending = datasheet.read_pending(case / "signoff" / "pending")
    # the reason of ci_time mentions the power testbench, not a power row
    assert datasheet.pending_reason("power", pending) is None


def test_row_without_value_fails(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if not line.startswith("psr,")))
    with pytest.raises(datasheet.DatasheetError, match="row psr has no value"):
        generate(case)


def test_measured_row_missing_from_the_report_fails(case):
    report = json.loads((case / "run" / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "psr"]
    (case / "run" / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no spec item for row psr"):
        generate(case)


# INPUTS

def test_garbled_values_line_fails(case):
    add_values(case, ["dnl,tt sample 3,nan-ish,LSB,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="line 14"):
        generate(case)


def test_missing_report_fails(case):
    (case / "run" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="not the folder of a full signoff run"):
        generate(case)


def test_partial_run_fails(case):
    report = json.loads((case / "run" / "report.json").read_text())
    report["verdict"] = "PARTIAL"
    (case / "run" / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="not that of a full run"):
        generate(case)


def test_missing_run_folder_of_the_worst_value_fails(case):
    shutil.rmtree(case / "run" / "spec" / "thresholds" / "ss_cold_sample_2")
    with pytest.raises(datasheet.DatasheetError, match="ss_cold_sample_2 is missing"):
        generate(case)


def test_missing_markers_fail(case):
    text = (case / "datasheet.md").read_text().replace("<!-- END power -->", "")
    (case / "datasheet.md").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="markers for power"):
        generate(case)


# POWER AND MERIT

def test_power_split_counts_tails():
    split = datasheet.power_split(CASE / "run" / "spec")
    power = {block: value for block, value, _ in split}
    # 78 and 31 tails at the mean of 79 and 81 uA from 1.8 V
    assert power["first preamplifier array"] == pytest.approx(78 * 80e-6 * 1.8 * 1e3)
    assert power["second preamplifiers"] == pytest.approx(31 * 80e-6 * 1.8 * 1e3)
    assert power["latches, level shifters, clock generator, T/H drivers"] == pytest.approx(20 - 11.232 - 4.464 - 0.5)
    assert power["ladder (vrefh and vrefl)"] == pytest.approx(1.0)


def test_power_split_fails_when_tails_exceed_vdda(case):
    post = case / "run" / "spec" / "power" / "tt" / "post.log"
    post.write_text(post.read_text().replace("vdda_mw = 20", "vdda_mw = 15"))
    with pytest.raises(datasheet.DatasheetError, match="of VDDA"):
        generate(case)


def test_peer_figure_of_merit_matches_the_paper():
    # Lin, Chang and Liu, Table 2: 2.59 pJ per conversion step at 3.2 GS/s
    peer = datasheet.walden(datasheet.PEER["power_w"], datasheet.PEER["enob"], datasheet.PEER["rate"])
    assert peer * 1e12 == pytest.approx(2.59, abs=0.005)


def test_merit_takes_the_lowest_model_sndr_at_tt(case):
    add_values(case, ["sndr,tt sample 1,28.0,dB,schematic", "sndr,tt sample 2,27.5,dB,schematic"])
    for name in ("tt_sample_1", "tt_sample_2"):
        (case / "run" / "spec" / "model" / name).mkdir(parents=True)
    report = json.loads((case / "run" / "report.json").read_text())
    report["checks"]["spec"]["items"][2] = {"name": "sndr", "status": "pass", "text": "27.5 dB"}
    (case / "run" / "report.json").write_text(json.dumps(report))
    (case / "signoff" / "pending").write_text("ramp400  ramp at 400 MS/s for the stretch row no_missing_code_400\n")
    text = generate(case)
    assert table_row(text, "sndr")[4:] == ["model", "model/tt_sample_2", "met"]
    # ENOB (27.5 - 1.76) / 6.02 = 4.276 bits, 22.9 mW / (2^4.276 x 300 MS/s) = 3.94 pJ
    line = [line for line in text.splitlines() if line.startswith("| murflash, model")][0]
    assert "| 27.50 dB | 4.28 | 3.94 pJ |" in line


# COMMIT

def test_run_of_other_sources_fails(tmp_path):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    git("add", "deck.sp")
    git("-c", "user.name=test", "-c", "user.email=test@invalid", "commit", "-qm", "deck")
    good = datasheet.hashlib.sha256(b"title\n.end\n").hexdigest()
    assert datasheet.run_commit(tmp_path, {"deck.sp": good, "build/array.gds": "0"})[1:] == (1, 1)
    with pytest.raises(datasheet.DatasheetError, match="deck.sp"):
        datasheet.run_commit(tmp_path, {"deck.sp": "0" * 64})
