import math

import numpy as np
import pytest

from murflash import tha

TCLK = 1 / 300e6
PLAN = {"tclk": TCLK, "fullscale": 0.8, "warmup": 3, "levels": 7, "cycles": 3,
        "jsine": 27, "nsine": 64, "sinebin": 29}
VCM = 1.25
GAIN = 0.65
CUBIC = -0.05          # held = GAIN vin + CUBIC vin^3
CM_SLOPE = 0.04        # held common mode = vcm + CM_OFFSET + CM_SLOPE vin^2
CM_OFFSET = -0.012
STEP = 0.4e-9          # input steps this long after a sampling edge


def level_of_sample(j):
    """Differential input in units of full scale that sampling edge j sees."""
    w, c = PLAN["warmup"], PLAN["cycles"]
    k = (np.asarray(j).astype(int) - w - 1) // c
    levels = np.array((-1.0,) + tha.LEVELS + (0.0,))
    return levels[np.clip(k + 1, 0, len(levels) - 1)]


def source(t):
    """Differential bench input: the DC levels after the warm-up, then the sine."""
    fs, w, c = PLAN["fullscale"], PLAN["warmup"], PLAN["cycles"]
    j = np.ceil((t - STEP) / TCLK)
    dc = fs * level_of_sample(j)
    tsine = (w + len(tha.LEVELS) * c) * TCLK + STEP
    fin = PLAN["sinebin"] / PLAN["nsine"] / TCLK
    sine = np.where(t > tsine, fs * np.sin(2 * np.pi * fin * (t - tsine)), 0.0)
    return dc + sine


def write_files(folder, swap=False, drop=None, memory=(0.0, 0.0)):
    """memory: the share of the previous sample that leaks into the first sample
    after an upward and after a downward step."""
    t = np.arange(0, (PLAN["jsine"] + PLAN["nsine"] + 1) * TCLK, 10e-12)
    phase = (t / TCLK) % 1
    clk = np.where(phase < 0.5, 0.0, 1.8)                     # falls at every multiple of tclk
    clk_latch = np.where((phase > 0.05) & (phase < 0.55), 0.0, 1.8)
    j = np.floor((t - 0.2 * TCLK) / TCLK)                      # sample held from 0.2 tclk on
    vin = source(np.maximum(j, 0) * TCLK)
    before = source(np.maximum(j - 1, 0) * TCLK)
    share = np.where(vin > before, memory[0], memory[1])
    share = np.where(j < PLAN["jsine"] - 2, share, 0.0)
    held = GAIN * vin + CUBIC * vin ** 3
    held = held + share * GAIN * (before - vin)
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
    write_stress(folder)
    early = t < 10 * TCLK
    write_latches(folder, t[early], clk_latch[early])


def write_latches(folder, t, clk_latch, decide=0.06, reverse=0.15):
    """Every StrongARM regenerates, alternately to either side, decide tclk after clk_latch
    rises, and the next track reverses its 50 mV input reverse tclk after it."""
    phase = (t / TCLK - 0.55) % 1
    sign = np.where(np.floor(t / TCLK - 0.55) % 2 == 0, 1.0, -1.0)
    held = sign * 0.05 * np.clip(1 - (phase - reverse) / 0.02, -1, 1)
    falling = np.where(phase >= decide, 0.0, 1.8)
    out_a, out_b = np.where(sign > 0, 1.8, falling), np.where(sign > 0, falling, 1.8)
    columns = [clk_latch] + [column for _ in range(31) for column in (0.9 + held / 2, 0.9 - held / 2, out_a, out_b)]
    np.savetxt(folder / tha.LATCHES, np.column_stack([t] + columns), fmt="%.6g")


# A SMALL CELL FOR THE DEVICE VOLTAGES

NETLIST = """\
.subckt tha vinp vinn vdda vss
xm1 vinp g vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58
+ as=0.58 pd=4.58 ps=4.58 $ pass device
xb1 vinp g top vdda vss booster
.ends tha
.subckt booster in g top vdda vss
xr vdda g top top sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc top in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends booster
"""
NODE_NAMES = ("vinp", "vinn", "vdda", "xtha.g", "xtha.top")


def pulse(t, start, width, height):
    return np.where((t >= start) & (t < start + width), height, 0.0)


def stress_nodes(t, top_pulse=(30e-9, 200e-12, 2.3), spike=(40e-9, 10e-12, 2.6),
                 gate_bulk=None):
    """Node voltages with known pair voltages: xtha.xb1.xr sees top - g, which is
    1.2 V with a lasting pulse and a short spike on top of it."""
    nodes = {name: np.zeros_like(t) for name in NODE_NAMES}
    nodes["vdda"] += 1.8
    nodes["vinp"] += 0.9
    nodes["vinn"] += 0.9
    nodes["xtha.g"] += 0.3
    nodes["xtha.top"] += 1.5 + pulse(t, *top_pulse[:2], top_pulse[2] - 1.2) + pulse(t, *spike[:2], spike[2] - 1.2)
    if gate_bulk:
        start, width, gate, source = gate_bulk
        nodes["xtha.g"] += pulse(t, start, width, gate - 0.3)
        nodes["vinp"] += pulse(t, start, width, source - 0.9)
        nodes["vinn"] += pulse(t, start, width, source - 0.9)
    return nodes


def write_stress(folder, drop=None, **pulses):
    (folder / tha.NETLIST).write_text(NETLIST)
    t = np.arange(0, (PLAN["jsine"] + PLAN["nsine"] + 1) * TCLK, 5e-12)
    nodes = stress_nodes(t, **pulses)
    if drop:
        del nodes[drop]
    names = ["time"] + [f"v({name})" for name in nodes]
    table = np.column_stack([t] + list(nodes.values()))
    np.savetxt(folder / tha.NODES, table, header=" ".join(names), comments="")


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
    assert f["step_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert f["device_v_max"] == pytest.approx(2.3, abs=1e-6)
    # the input crosses zero 0.02 tclk after its swing starts, 0.11 tclk after the regeneration
    assert f["latch_margin_ps"] == pytest.approx(0.11 * TCLK * 1e12, abs=12)


def test_a_missing_latch_record_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    (tmp_path / tha.LATCHES).unlink()
    status, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_swapped_outputs_give_negative_gain(tmp_path, monkeypatch, capsys):
    write_files(tmp_path, swap=True)
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert f["gain"] < 0
    assert f["cm_err_mid_mv"] == pytest.approx(CM_OFFSET * 1e3, abs=1e-6)


@pytest.mark.parametrize("memory", [(0.02, 0.05), (0.05, 0.02)])
def test_step_error_is_the_larger_memory_of_a_full_scale_step(tmp_path, monkeypatch, capsys, memory):
    write_files(tmp_path, memory=memory)
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    swing = 2 * PLAN["fullscale"] * GAIN / tha.LSB
    # the first sample after a step up reads low, after a step down high
    assert f["step_error_up_lsb"] == pytest.approx(-memory[0] * swing, rel=1e-6)
    assert f["step_error_down_lsb"] == pytest.approx(memory[1] * swing, rel=1e-6)
    assert f["step_error_lsb"] == pytest.approx(max(memory) * swing, rel=1e-6)


def test_device_voltage_takes_the_larger_pulse(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    for first, second in ((2.1, 2.4), (2.4, 2.1)):
        t = np.arange(0, 300e-9, 5e-12)
        devices = tha.transistors(tha.read_subcircuits_text(NETLIST), "tha", "xtha",
                                  ["vinp", "vinn", "vdda", "0"])
        nodes = stress_nodes(t, top_pulse=(30e-9, 200e-12, first), spike=(60e-9, 200e-12, second))
        voltages = tha.device_voltages(t, nodes, devices, 10e-9)
        assert voltages[("xtha.xb1.xr", "g-s")] == pytest.approx(2.4, abs=1e-6)
        assert voltages[("xtha.xm1", "g-b")] == pytest.approx(0.3, abs=1e-6)


def test_device_voltage_ignores_edge_overshoot_and_warm_up(tmp_path):
    t = np.arange(0, 300e-9, 5e-12)
    devices = tha.transistors(tha.read_subcircuits_text(NETLIST), "tha", "xtha",
                              ["vinp", "vinn", "vdda", "0"])
    nodes = stress_nodes(t, top_pulse=(5e-9, 200e-12, 3.0), spike=(40e-9, 20e-12, 2.6))
    voltages = tha.device_voltages(t, nodes, devices, 10e-9)
    assert voltages[("xtha.xb1.xr", "g-s")] == pytest.approx(1.2, abs=1e-6)


def test_gate_to_bulk_counts_only_without_a_channel(tmp_path):
    t = np.arange(0, 300e-9, 5e-12)
    devices = tha.transistors(tha.read_subcircuits_text(NETLIST), "tha", "xtha",
                              ["vinp", "vinn", "vdda", "0"])
    on = stress_nodes(t, gate_bulk=(50e-9, 200e-12, 2.7, 1.2))
    off = stress_nodes(t, gate_bulk=(50e-9, 200e-12, 2.2, 2.0))
    assert tha.device_voltages(t, on, devices, 10e-9)[("xtha.xm1", "g-b")] == pytest.approx(0.3, abs=1e-6)
    assert tha.device_voltages(t, off, devices, 10e-9)[("xtha.xm1", "g-b")] == pytest.approx(2.2, abs=1e-6)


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


def test_missing_node_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    write_stress(tmp_path, drop="xtha.top")
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    (tmp_path / tha.NETLIST).unlink()
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def test_cell_without_transistors_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    (tmp_path / tha.NETLIST).write_text(".subckt tha vinp vinn vdda vss\nr1 vinp vinn 1k\n.ends tha\n")
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


@pytest.mark.parametrize("name, line", [(tha.WAVE, 500), (tha.NODES, 700)])
def test_garbled_table_fails(tmp_path, monkeypatch, capsys, name, line):
    write_files(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines))
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def test_truncated_wave_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    lines = (tmp_path / tha.WAVE).read_text().splitlines()
    (tmp_path / tha.WAVE).write_text("\n".join(lines[: len(lines) // 2]))
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def edit_plan(folder, index, value):
    text = (folder / tha.PLAN).read_text().splitlines()
    values = text[1].split()
    values[index] = value
    (folder / tha.PLAN).write_text(text[0] + "\n" + " ".join(values))


def test_plan_with_wrong_level_count_fails(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    edit_plan(tmp_path, 4, "5")
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}


def test_levels_out_of_order_fail(tmp_path, monkeypatch, capsys):
    write_files(tmp_path)
    edit_plan(tmp_path, 2, "0.7")              # full scale of the plan no longer that of the input
    status, f = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and f == {}
