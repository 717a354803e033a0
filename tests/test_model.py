import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from murflash import model, spectrum

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.03125
STEPS = np.arange(1, 32) - 16        # thresholds of an ideal quantiser, in LSB


def ideal_blocks():
    return {
        "corner": "tt",
        "seed": None,
        "temperature_c": 27.0,
        "lsb_v": LSB,
        "thresholds_v": list(STEPS * LSB),
        "gains": [8.0] * 31,
        "settling_v": [0.0] * 31,
        "tha": {"gain": 1.0, "tau_s": 0.0, "frequency_hz": 131e6, "c3_per_v2": 0.0, "memory": 0.0},
        "noise": {"comparator_v": [0.0] * 31, "ladder_v": [0.0] * 31},
        "timing": {"decision_s": 1.6e-9},
    }


PLAIN_THA = {"gain": 1.0, "tau_s": 0.0, "c3_per_v2": 0.0, "memory": 0.0}


def clean_sine(amplitude):
    return model.sampled_input(amplitude, np.arange(model.POINTS) / model.RATE)


# IDEAL QUANTISER

def test_full_scale_and_amplitude():
    # ends at -15 and +15 LSB span 30 codes, so 32 codes are 1 V at the array, 2 V at the pins for G = 0.5
    linear = {"gain": 0.5, "c3_per_v2": 0.0, "memory": 0.0}
    assert model.full_scale(STEPS * LSB, linear) == pytest.approx(2.0)
    assert model.input_amplitude(2.0, -6.0206) == pytest.approx(0.5, rel=1e-4)


def test_full_scale_goes_through_the_dc_cubic_and_memory():
    # compression: the end threshold at +-0.46875 V is reached at u = 1.0 V, where u + c3 u^3 = 0.9375
    tha = {"gain": 0.5, "c3_per_v2": -0.0625, "memory": 0.0}
    assert model.dc_input(0.46875, tha) == pytest.approx(1.0)
    assert model.dc_input(-0.46875, tha) == pytest.approx(-1.0)
    assert model.full_scale(STEPS * LSB, tha) == pytest.approx(2.0 * 32 / 30)
    # expansion lowers it, and memory of a DC level raises the held value by 1 / (1 - mu)
    assert model.full_scale(STEPS * LSB, tha | {"c3_per_v2": 0.0625}) < 2.0
    assert model.full_scale(STEPS * LSB, tha | {"c3_per_v2": 0.0, "memory": 0.1}) == pytest.approx(1.8)


def test_ideal_quantiser_at_full_scale():
    # 6.02 N + 1.76 assumes a uniform error. At exactly full scale the peaks
    # cost a 5-bit quantiser 0.21 dB (31.65 dB over every phase), hence 0.25 dB.
    result = model.evaluate(ideal_blocks(), level_db=0.0, jitter=0.0)
    assert result["fullscale_vpp"] == pytest.approx(1.0)
    assert result["amplitude_v"] == pytest.approx(0.5)
    assert result["sndr_db"] == pytest.approx(6.02 * 5 + 1.76, abs=0.25)
    assert set(result["codes"]) == set(range(32))


def test_ideal_quantiser_matches_a_phase_average():
    # The same quantiser over a million evenly spread phases, without the model's
    # code: mid-rise steps of one LSB, clipped to codes 0..31, amplitude 16 LSB.
    phase = (np.arange(1_000_000) + 0.5) / 1_000_000 * 2 * np.pi
    x = 16 * np.sin(phase)
    y = np.clip(np.floor(x + 16), 0, 31) - 15.5
    fundamental = 2 * np.mean(y * np.sin(phase))
    expected = 10 * np.log10((fundamental ** 2 / 2) / (np.mean(y ** 2) - fundamental ** 2 / 2))
    result = model.evaluate(ideal_blocks(), level_db=0.0, jitter=0.0)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.02)


def test_breakdown_of_an_ideal_converter_is_the_ideal_quantiser():
    result = model.evaluate(ideal_blocks(), jitter=0.0)
    for value in result["breakdown_db"].values():
        assert value == pytest.approx(result["sndr_db"], abs=1e-9)
    assert result["output_dbfs"] == pytest.approx(-0.5, abs=0.05)


# JITTER

def test_jitter_alone_gives_textbook_snr():
    # error A 2 pi f dt cos(2 pi f t), so SNR = 1 / (2 pi f sigma)^2
    amplitude = 0.5
    snr = {}
    for sigma in (1e-12, 2e-12):
        rng = np.random.default_rng(1)
        u = model.sampled_input(amplitude, model.sampling_instants(rng, sigma))
        held = model.held_samples(u, PLAIN_THA)
        snr[sigma] = spectrum.sndr_db(held, model.CYCLES)
        assert snr[sigma] == pytest.approx(20 * math.log10(1 / (2 * math.pi * model.FREQUENCY * sigma)), abs=0.3)
    assert snr[1e-12] - snr[2e-12] == pytest.approx(20 * math.log10(2), abs=0.3)


# NOISE

def noisy_count_sndr(amplitude_lsb, comparator_lsb, ladder_lsb):
    held = clean_sine(amplitude_lsb * LSB)
    rng = np.random.default_rng(7)
    noise = model.threshold_noise(rng, [comparator_lsb * LSB] * 31, [ladder_lsb * LSB] * 31)
    count = model.thermometer(held, STEPS * LSB, noise).sum(axis=1)
    return spectrum.sndr_db(count.astype(float), model.CYCLES)


def noise_formula_db(amplitude_lsb, sigma_lsb):
    # Var(count | x) = sum of P(1 - P) over the taps, which for sigma of an LSB or
    # more is the integral of Phi(1 - Phi), sigma / sqrt(pi) LSB^2. The mean count
    # is then a straight line, so no quantisation power is left on top of it.
    return 10 * math.log10((amplitude_lsb ** 2 / 2) / (sigma_lsb / math.sqrt(math.pi)))


@pytest.mark.parametrize("source", ["comparator", "ladder"])
def test_large_channel_noise_gives_hand_formula(source):
    # 8 LSB keeps the peaks 3.5 sigma inside the end taps at sigma = 2 LSB
    amplitude = 8.0
    for sigma in (1.0, 2.0):
        sigmas = (sigma, 0.0) if source == "comparator" else (0.0, sigma)
        found = noisy_count_sndr(amplitude, *sigmas)
        assert found == pytest.approx(noise_formula_db(amplitude, sigma), abs=0.3)


def test_noise_is_fresh_at_every_sample_and_channel():
    rng = np.random.default_rng(3)
    noise = model.threshold_noise(rng, [2e-3] * 31, [1e-3] * 31)
    assert noise.shape == (model.POINTS, 31)
    assert np.std(noise) == pytest.approx(math.sqrt(5) * 1e-3, rel=0.02)
    assert abs(np.corrcoef(noise[:, 10], noise[:, 11])[0, 1]) < 0.05
    assert abs(np.corrcoef(noise[:-1, 10], noise[1:, 10])[0, 1]) < 0.05


# THRESHOLD ERROR

def test_half_lsb_threshold_shift_costs_the_density_at_the_threshold():
    # Samples between t and t + LSB/2 now read one code lower. Their error e ran
    # from +1/2 to 0 LSB and becomes e - 1, adding the integral of 1 - 2e, that is
    # 1/4 LSB^2 for every sample per LSB of input. A sine of amplitude A spends
    # dx / (pi sqrt(A^2 - x^2)) of its time in dx, so p(t) samples per LSB fall
    # there, the error power grows from 1/12 to 1/12 + p/4, and SNDR falls by
    # 10 log10(1 + 3 p). At -0.5 dBFS the record's own quantisation power is
    # about 10 % above 1/12, which leaves 0.03 dB.
    base = model.evaluate(ideal_blocks(), jitter=0.0)
    blocks = ideal_blocks()
    blocks["thresholds_v"][15] += LSB / 2
    shifted = model.evaluate(blocks, jitter=0.0)
    amplitude = base["amplitude_v"] / LSB
    x = 0.25                        # middle of the moved interval, LSB
    density = 1 / (math.pi * math.sqrt(amplitude ** 2 - x ** 2))
    assert base["sndr_db"] - shifted["sndr_db"] == pytest.approx(10 * math.log10(1 + 3 * density), abs=0.04)


def test_settling_moves_the_clocked_thresholds():
    blocks = ideal_blocks()
    blocks["settling_v"] = list(0.01 * STEPS * LSB)
    checked = model.check_blocks(blocks)
    assert model.clocked_thresholds(checked) == pytest.approx(1.01 * STEPS * LSB)
    assert model.evaluate(blocks)["fullscale_vpp"] == pytest.approx(1.01)


# TRACK AND HOLD

def test_cubic_gives_textbook_hd3():
    # u^3 = A^3 (3 sin - sin 3x) / 4: HD3 is c3 A^2 / 4 over 1 + 3 c3 A^2 / 4
    amplitude, c3 = 0.9, -0.05
    tha = {"gain": 0.54, "tau_s": 100e-12, "c3_per_v2": c3, "memory": 0.0}
    held = model.held_samples(clean_sine(amplitude), tha)
    expected = 20 * math.log10(abs(c3) * amplitude ** 2 / 4 / (1 + 3 * c3 * amplitude ** 2 / 4))
    assert spectrum.harmonic_dbc(held, model.CYCLES, 3) == pytest.approx(expected, abs=1e-6)
    magnitude = 1 / math.sqrt(1 + (2 * math.pi * model.FREQUENCY * 100e-12) ** 2)
    fundamental = 0.54 * magnitude * (amplitude + 3 * c3 * amplitude ** 3 / 4)
    assert spectrum.tone_amplitude(held, model.CYCLES) == pytest.approx(fundamental, rel=1e-9)


@pytest.mark.parametrize("mu", [0.05, -0.1])
def test_memory_changes_fundamental_amplitude_and_phase(mu):
    # held = x + mu held z^-1, so H = 1 / (1 - mu e^-jw) at w = 2 pi 1911 / 4096
    u = clean_sine(0.5)
    plain = np.fft.rfft(model.held_samples(u, PLAIN_THA))[model.CYCLES]
    held = np.fft.rfft(model.held_samples(u, dict(PLAIN_THA, memory=mu)))[model.CYCLES]
    w = 2 * np.pi * model.CYCLES / model.POINTS
    amplitude = 1 / math.sqrt(1 - 2 * mu * math.cos(w) + mu ** 2)
    phase = -math.atan2(mu * math.sin(w), 1 - mu * math.cos(w))
    assert abs(held) / abs(plain) == pytest.approx(amplitude, rel=1e-9)
    assert np.angle(held / plain) == pytest.approx(phase, abs=1e-9)


# ENCODER

def thermometer_code(count):
    return np.arange(31) < count


def test_clean_thermometers_give_their_count():
    rows = np.array([thermometer_code(count) for count in range(32)])
    assert list(model.encode(rows)) == list(range(32))


@pytest.mark.parametrize("count, flip, code", [
    (20, 17, 20),       # a zero two taps below the edge is voted away
    (20, 23, 20),       # so is a one two taps above it
    (20, 18, 19),       # a zero next but one below the edge takes the top one with it
    (20, 21, 21),       # a one next but one above the edge fills the gap
    (0, 0, 1),          # below channel 1 counts as one, so channel 1 alone stands
    (31, 30, 30),       # above channel 31 counts as zero, so channel 31 alone falls
])
def test_single_bubbles_follow_the_vote(count, flip, code):
    row = thermometer_code(count)
    row[flip] = not row[flip]
    assert model.encode(row[None, :])[0] == code


ENCODER_BENCH = """module check;
  logic clk = 0, rst_n = 0;
  logic [30:0] t = '0;
  logic [4:0] code;
  logic [30:0] vectors [0:{count}];
  encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .code(code));
  initial begin
    $readmemb("vectors.txt", vectors);
    #1 rst_n = 1;
    for (int i = 0; i < {rows}; i++) begin
      t = vectors[i];
      repeat (3) begin #1 clk = 1; #1 clk = 0; end
      $display("code %0d", code);
    end
    $finish;
  end
endmodule
"""


def test_encoder_matches_the_rtl(tmp_path):
    # clean codes, one and two flips anywhere, and random rows, through Icarus
    rng = np.random.default_rng(11)
    rows = [thermometer_code(count) for count in range(32)]
    for count in range(32):
        for flips in (1, 2):
            row = thermometer_code(count)
            row[rng.choice(31, flips, replace=False)] ^= True
            rows.append(row)
    rows += list(rng.random((100, 31)) < 0.5)
    rows = np.array(rows)

    (tmp_path / "vectors.txt").write_text("".join("".join("1" if bit else "0" for bit in row[::-1]) + "\n" for row in rows))
    (tmp_path / "check.sv").write_text(ENCODER_BENCH.format(count=len(rows) - 1, rows=len(rows)))
    subprocess.run(["iverilog", "-g2012", "-o", "check.vvp", "check.sv", str(ROOT / "rtl" / "encoder.sv")],
                   cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "check.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    rtl = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("code ")]
    assert len(rtl) == len(rows)
    assert list(model.encode(rows)) == rtl


# WHOLE MODEL

def test_a_run_repeats_and_follows_the_seed():
    blocks = ideal_blocks()
    blocks["noise"]["comparator_v"] = [0.3 * LSB] * 31
    first = model.evaluate(blocks)
    assert np.array_equal(first["codes"], model.evaluate(blocks)["codes"])
    blocks["seed"] = 5
    assert not np.array_equal(first["codes"], model.evaluate(blocks)["codes"])
    assert first["breakdown_db"]["noise"] < first["breakdown_db"]["ideal"] - 1


def test_command_prints_sndr(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(ideal_blocks()))
    assert model.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["sndr_db"]) == pytest.approx(30.9, abs=0.1)
    assert float(lines["fullscale_vpp"]) == pytest.approx(1.0)


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "tt", "seed": ')
    assert model.main([str(path)]) == 1
    assert capsys.readouterr().err.startswith("Error: ")


# BAD BLOCK RESULTS

def without(key, section=None):
    blocks = ideal_blocks()
    del (blocks[section] if section else blocks)[key]
    return blocks


def changed(edit):
    blocks = ideal_blocks()
    edit(blocks)
    return blocks


@pytest.mark.parametrize("blocks, message", [
    (without("thresholds_v"), "no key thresholds_v"),
    (without("memory", "tha"), "no key memory"),
    (without("ladder_v", "noise"), "no key ladder_v"),
    (changed(lambda b: b.update(gains=[8.0] * 30)), "found 30"),
    (changed(lambda b: b["settling_v"].__setitem__(4, "0.1")), "not a finite number"),
    (changed(lambda b: b.update(thresholds_v=b["thresholds_v"][::-1])), "not ascending"),
    (changed(lambda b: b["thresholds_v"].__setitem__(20, b["thresholds_v"][19])), "not ascending"),
    (changed(lambda b: b["tha"].update(gain=0.0)), "tha.gain"),
    (changed(lambda b: b["gains"].__setitem__(3, -8.0)), "channel 4"),
    (changed(lambda b: b["noise"]["comparator_v"].__setitem__(9, -1e-4)), "negative"),
    (changed(lambda b: b["tha"].update(memory=1.0)), "not settle"),
    (changed(lambda b: b.update(seed=True)), "seed"),
    ([], "not a JSON object"),
])
def test_bad_blocks_raise(blocks, message):
    with pytest.raises(model.ModelError, match=message):
        model.evaluate(blocks)


def test_nan_in_file_raises(tmp_path):
    blocks = ideal_blocks()
    blocks["thresholds_v"][5] = math.nan
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks))
    assert "NaN" in path.read_text()
    with pytest.raises(model.ModelError, match=r"thresholds_v\[5\] is nan"):
        model.read_blocks(path)


@pytest.mark.parametrize("text", ['{"corner": "tt",', "", "thresholds_v = [0.1]", "\xff\xfe"])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "blocks.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(model.ModelError, match="not valid JSON"):
        model.read_blocks(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.evaluate(tmp_path / "blocks.json")
