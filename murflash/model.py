import json
import math
import numbers
import sys
from pathlib import Path

import numpy as np

from murflash import spectrum

CHANNELS = 31
CODES = 32
POINTS = 4096
CYCLES = 1911               # odd, so the record is coherent over 4096 points
RATE = 300e6
FREQUENCY = CYCLES / POINTS * RATE   # 139.97 MHz
JITTER = 1e-12              # rms sampling jitter, s
LEVEL_DB = -0.5             # input below the corner's own DC full scale

LISTS = ("thresholds_v", "gains", "settling_v")
NOISE_LISTS = ("comparator_v", "ladder_v")
THA_KEYS = ("gain", "tau_s", "frequency_hz", "c3_per_v2", "memory")


class ModelError(ValueError):
    pass


# READING THE BLOCK RESULTS

def read_blocks(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        blocks = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from None
    return check_blocks(blocks)


def entry(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} is not a JSON object")
    if key not in table:
        raise ModelError(f"{where} has no key {key}")
    return table[key]


def number(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    return float(value)


def channel_list(value, name):
    sequence = isinstance(value, (list, tuple)) or (isinstance(value, np.ndarray) and value.ndim == 1)
    if not sequence or len(value) != CHANNELS:
        count = len(value) if sequence else "no list"
        raise ModelError(f"{name} must list {CHANNELS} numbers, found {count}")
    return np.array([number(item, f"{name}[{index}]") for index, item in enumerate(value)])


def check_blocks(blocks):
    """The block results as numbers and arrays, or a ModelError naming the first fault."""
    if not isinstance(blocks, dict):
        raise ModelError("the block results are not a JSON object")

    seed = entry(blocks, "seed", "blocks")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0):
        raise ModelError(f"seed is {seed!r}, not a non-negative integer or null")
    corner = entry(blocks, "corner", "blocks")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"corner is {corner!r}, not a name")

    checked = {
        "corner": corner,
        "seed": None if seed is None else int(seed),
        "temperature_c": number(entry(blocks, "temperature_c", "blocks"), "temperature_c"),
        "lsb_v": number(entry(blocks, "lsb_v", "blocks"), "lsb_v"),
    }
    for key in LISTS:
        checked[key] = channel_list(entry(blocks, key, "blocks"), key)
    tha = entry(blocks, "tha", "blocks")
    checked["tha"] = {key: number(entry(tha, key, "tha"), f"tha.{key}") for key in THA_KEYS}
    noise = entry(blocks, "noise", "blocks")
    checked["noise"] = {key: channel_list(entry(noise, key, "noise"), f"noise.{key}") for key in NOISE_LISTS}
    timing = entry(blocks, "timing", "blocks")
    checked["timing"] = {"decision_s": number(entry(timing, "decision_s", "timing"), "timing.decision_s")}

    if checked["lsb_v"] <= 0:
        raise ModelError(f"lsb_v is {checked['lsb_v']}, not positive")
    steps = np.diff(checked["thresholds_v"])
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0)) + 1
        raise ModelError(f"thresholds_v is not ascending at channels {k} and {k + 1}")
    if np.any(checked["gains"] <= 0):
        k = int(np.argmax(checked["gains"] <= 0)) + 1
        raise ModelError(f"gains of channel {k} is {checked['gains'][k - 1]}, not positive")
    for key in NOISE_LISTS:
        if np.any(checked["noise"][key] < 0):
            raise ModelError(f"noise.{key} holds a negative rms value")
    tha = checked["tha"]
    if tha["gain"] <= 0:
        raise ModelError(f"tha.gain is {tha['gain']}, not positive")
    if tha["tau_s"] < 0 or tha["frequency_hz"] <= 0:
        raise ModelError("tha.tau_s is negative or tha.frequency_hz is not positive")
    if not abs(tha["memory"]) < 1:
        raise ModelError(f"tha.memory is {tha['memory']}, so the held samples would not settle")
    if checked["timing"]["decision_s"] <= 0:
        raise ModelError("timing.decision_s is not positive")
    clocked = clocked_thresholds(checked)
    if clocked[-1] <= clocked[0]:
        raise ModelError("the clocked end thresholds leave no full scale")
    return checked


# FULL SCALE AND INPUT

def clocked_thresholds(blocks):
    return blocks["thresholds_v"] + blocks["settling_v"]


def dc_input(level, tha):
    """The DC level at the pins whose held value is level, through the model's own DC transfer
    G (u + c3 u^3) / (1 - mu), the real root nearest the linear answer."""
    scale = tha["gain"] / (1 - tha["memory"])
    linear = level / scale
    c3 = tha["c3_per_v2"]
    if c3 == 0:
        return linear
    roots = np.roots([c3, 0.0, 1.0, -linear])
    real = roots[np.abs(roots.imag) < 1e-9].real
    return float(real[np.argmin(np.abs(real - linear))])


def full_scale(thresholds, tha):
    """DC full scale at the pins, V peak to peak: the end thresholds referred to the pins through the
    DC transfer, 30 codes apart, stretched to 32."""
    return (dc_input(thresholds[-1], tha) - dc_input(thresholds[0], tha)) * CODES / (CHANNELS - 1)


def input_amplitude(fullscale, level_db=LEVEL_DB):
    return fullscale / 2 * 10 ** (level_db / 20)


def random_seed(seed):
    return 0 if seed is None else seed


def sampling_instants(rng, jitter):
    n = np.arange(POINTS)
    return n / RATE + jitter * rng.standard_normal(POINTS)


def sampled_input(amplitude, instants):
    """u = A sin(2 pi f t) at the pins, at each sampling instant."""
    return amplitude * np.sin(2 * np.pi * FREQUENCY * instants)


# TRACK AND HOLD

def track_magnitude(tau, frequency=FREQUENCY):
    return 1 / math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)


def held_samples(u, tha):
    """held[n] = G |H| (u[n] + c3 u[n]^3) + mu held[n-1], in the periodic steady state of the record."""
    g = tha["gain"] * track_magnitude(tha["tau_s"])
    fresh = g * (u + tha["c3_per_v2"] * u ** 3)
    mu = tha["memory"]

    # The record repeats, so the sample before the first is the steady-state
    # last one: the sum of mu^m fresh[-1-m] over every earlier period.
    previous = np.dot(mu ** np.arange(fresh.size), fresh[::-1]) / (1 - mu ** fresh.size)
    held = np.empty_like(fresh)
    for n, value in enumerate(fresh):
        previous = value + mu * previous
        held[n] = previous
    return held


# COMPARATORS

def threshold_noise(rng, comparator_v, ladder_v):
    """Fresh comparator and ladder noise of every channel at every sample, as a threshold shift."""
    comparator = np.asarray(comparator_v) * rng.standard_normal((POINTS, CHANNELS))
    ladder = np.asarray(ladder_v) * rng.standard_normal((POINTS, CHANNELS))
    return comparator + ladder


def thermometer(held, thresholds, noise):
    """t[n, k] is high where the held sample lies above threshold k plus its noise."""
    return held[:, None] > np.asarray(thresholds)[None, :] + noise


# ENCODER

# Gray bit windows as in the encoder RTL: tm[low] & ~tm[high], ORed per bit
GRAY_WINDOWS = {
    3: ((7, 23),),
    2: ((3, 11), (19, 27)),
    1: ((1, 5), (9, 13), (17, 21), (25, 29)),
    0: ((0, 2), (4, 6), (8, 10), (12, 14), (16, 18), (20, 22), (24, 26), (28, 30)),
}


def encode(thermometer_bits):
    """Codes from thermometer rows (channel 1 first), through the encoder's bubble vote, Gray windows and Gray to binary."""
    t = np.asarray(thermometer_bits, dtype=bool)
    rows = t.shape[0]

    # bubble vote, one below the first tap and zero above the last
    ends = np.concatenate([np.ones((rows, 1), bool), t, np.zeros((rows, 1), bool)], axis=1)
    below, above = ends[:, :-2], ends[:, 2:]
    tm = (below & t) | (t & above) | (below & above)

    gray = {4: tm[:, 15]}
    for bit, windows in GRAY_WINDOWS.items():
        gray[bit] = np.zeros(rows, bool)
        for low, high in windows:
            gray[bit] |= tm[:, low] & ~tm[:, high]

    # Gray to binary, MSB first
    codes = np.zeros(rows, dtype=int)
    binary = np.zeros(rows, bool)
    for bit in range(4, -1, -1):
        binary = binary ^ gray[bit]
        codes += binary.astype(int) << bit
    return codes


# SNDR

def sndr(codes):
    return spectrum.sndr_db(codes.astype(float), CYCLES)


# WHOLE CONVERTER

def convert(amplitude, thresholds, tha, jitter, comparator_v, ladder_v, seed):
    """Codes of the coherent sine. The draws come in a fixed order, so runs with one seed share them."""
    rng = np.random.default_rng(seed)
    u = sampled_input(amplitude, sampling_instants(rng, jitter))
    held = held_samples(u, tha)
    noise = threshold_noise(rng, comparator_v, ladder_v)
    return encode(thermometer(held, thresholds, noise))


def evaluate(blocks, level_db=LEVEL_DB, jitter=JITTER):
    """Figures of the converter for one set of block results (a dict or the path of blocks.json)."""
    blocks = read_blocks(blocks) if isinstance(blocks, (str, Path)) else check_blocks(blocks)
    seed = random_seed(blocks["seed"])
    thresholds = clocked_thresholds(blocks)
    tha = blocks["tha"]
    noise = blocks["noise"]
    fullscale = full_scale(thresholds, tha)
    amplitude = input_amplitude(fullscale, level_db)

    codes = convert(amplitude, thresholds, tha, jitter, noise["comparator_v"], noise["ladder_v"], seed)

    # each error alone, on a quantiser with straight thresholds between the same ends
    straight = np.linspace(thresholds[0], thresholds[-1], CHANNELS)
    plain_tha = {"gain": tha["gain"], "tau_s": 0.0, "c3_per_v2": 0.0, "memory": 0.0}
    quiet = np.zeros(CHANNELS)
    cases = {
        "ideal": (straight, plain_tha, 0.0, quiet, quiet),
        "thresholds": (thresholds, plain_tha, 0.0, quiet, quiet),
        "tha": (straight, tha, 0.0, quiet, quiet),
        "jitter": (straight, plain_tha, jitter, quiet, quiet),
        "noise": (straight, plain_tha, 0.0, noise["comparator_v"], noise["ladder_v"]),
    }
    breakdown = {name: sndr(convert(amplitude, *case, seed)) for name, case in cases.items()}

    return {
        "sndr_db": sndr(codes),
        "level_dbfs": level_db,
        "output_dbfs": 20 * math.log10(spectrum.tone_amplitude(codes.astype(float), CYCLES) / (CODES / 2)),
        "amplitude_v": amplitude,
        "fullscale_vpp": fullscale,
        "frequency_hz": FREQUENCY,
        "thresholds_v": thresholds,
        "codes": codes,
        "breakdown_db": breakdown,
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m murflash.model blocks.json", file=sys.stderr)
        return 2
    try:
        result = evaluate(Path(arguments[0]))
    except (ModelError, spectrum.SpectrumError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result['sndr_db']:.3f}")
    for name, value in result["breakdown_db"].items():
        print(f"sndr_{name}_db = {value:.3f}")
    print(f"level_dbfs = {result['level_dbfs']:.2f}")
    print(f"output_dbfs = {result['output_dbfs']:.3f}")
    print(f"amplitude_v = {result['amplitude_v']:.5f}")
    print(f"fullscale_vpp = {result['fullscale_vpp']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
