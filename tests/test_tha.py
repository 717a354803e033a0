import math

import numpy as np
import pytest

from murflash import tha

TCLK = 1 / 300e6
PLAN = {"tclk": TCLK, "fullscale": 0.7, "warmup": 3, "levels": 5, "cycles": 3,
        "jsine": 21, "nsine": 64, "sinebin": 29}
VCM = 1.25
GAIN = 0.7
CUBIC = -0.05          # held = GAIN vin + CUBIC vin^3
CM_SLOPE = 0.04        # held common mode = vcm + CM_OFFSET + CM_SLOPE vin^2
CM_OFFSET = -0.012


def source(t):
    """Differential bench input: five DC levels after the warm-up, then the sine."""
    fs, w = PLAN["fullscale"], PLAN["warmup"]
    levels = [-fs, -fs / 4, 0.0, fs / 4, fs]
    step = 1.2e-9
    k = np.clip(np.floor((t - step) / TCLK - w) // 3, 0, 5).astype(int)
    dc = np.where(k < 5, np.take(levels + [0.0], k), 0.0)
    tsine = (w + 15) * TCLK + step
    fin = PLAN["sinebin"] / PLAN["nsine"] / TCLK
    sine = np.where(t > tsine, fs * np.sin(2 * np.pi * fin * (t - tsine)), 0.0)
    return dc + sine


def write_files(folder, swap=False, drop=None):
    t = np.arange(0, (PLAN["jsine"] + PLAN["nsine"] + 1) * TCLK, 10e-12)
    phase = (t / TCLK) % 1
    clk = np.where(phase < 0.5, 0.0, 1.8)                     # falls at every multiple of tclk
    clk_latch = np.where((phase > 0.05) & (phase < 0.55), 0.0, 1.8)
    j = np.floor((t - 0.2 * TCLK) / TCLK)                      # sample held from 0.2 tclk on
    vin = source(np.maximum(j, 0) * TCLK)
    held = GAIN * vin + CUBIC * vin ** 3
    cm = VCM + CM_OFFSET + CM_SLOPE * vin ** 2
    vhp, vhn = cm + held / 2, cm - held / 2
    if swap:
        vhp, vhn = vhn, vhp
    vsrc = source(t)
    columns = {"v(clk)": clk, "v(clk_latch)": clk_latch, "v(vhp)": vhp, "v(vhn)": vhn,
               "v(sp)": 0.9 + vsrc / 2, "v(sn)": 0.9 - vsrc / 2, "v(vcm)": np.full_like(t, VCM)}
    if drop:
        del columns[drop]
    names = ["time"] + list(columns)
    table = np.column_stack([t] + list(columns.values()))
    np.savetxt(folder / tha.WAVE, table, header=" ".join(names), comments="")
    plan_names = ["yes"] + list(PLAN)
    np.savetxt(folder / tha.PLAN, [[1.0] + [float(v) for v in PLAN.values()]],
               header=" ".join(plan_names), comments="")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = tha.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


# KNOWN ANSWERS

def test_figures_of_a_cubic_track_and_hold(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    fs = PLAN["fullscale"]
    gain = GAIN + CUBIC * (fs / 4) ** 2
    assert f["gain"] == pytest.approx(gain, rel=1e-4)
    assert f["fs_err_lsb"] == pytest.approx((CUBIC * fs ** 3 - CUBIC * (fs / 4) ** 2 * fs) / tha.LSB, rel=1e-3)
    assert f["cm_err_mid_mv"] == pytest.approx(CM_OFFSET * 1e3, abs=1e-6)
    assert f["cm_err_low_mv"] == pytest.approx((CM_OFFSET + CM_SLOPE * fs ** 2) * 1e3, rel=1e-6)
    assert f["cm_err_high_mv"] == pytest.approx((CM_OFFSET + CM_SLOPE * fs ** 2) * 1e3, rel=1e-6)
    hd3 = 20 * math.log10((-CUBIC * fs ** 3 / 4) / (GAIN * fs + 3 * CUBIC * fs ** 3 / 4))
    assert f["hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert f["sine_gain"] == pytest.approx(GAIN + 3 * CUBIC * fs ** 2 / 4, rel=1e-3)


def test_swapped_outputs_give_negative_gain(tmp_path, monkeypatch, capsys):
    write_files(tmp_path, swap=True)
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert f["gain"] < 0
    assert f["cm_err_mid_mv"] == pytest.approx(CM_OFFSET * 1e3, abs=1e-6)


# BROKEN INPUTS

def test_missing_folder_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tha.main() == 1
    assert capsys.readouterr().out == ""


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path, drop="v(vcm)")
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def test_garbled_wave_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    lines = (tmp_path / tha.WAVE).read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / tha.WAVE).write_text("\n".join(lines))
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def test_truncated_wave_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    lines = (tmp_path / tha.WAVE).read_text().splitlines()
    (tmp_path / tha.WAVE).write_text("\n".join(lines[: len(lines) // 2]))
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def test_plan_with_wrong_level_count_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    text = (tmp_path / tha.PLAN).read_text().splitlines()
    values = text[1].split()
    values[4] = "4"
    (tmp_path / tha.PLAN).write_text(text[0] + "\n" + " ".join(values))
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}
