"""Resistive averaging and cascaded preamplifier sizing.

Equations (7) to (11) and (4) of Lin, Chang and Liu, "A 5-bit 4.2-GS/s Flash ADC
in 0.13-um CMOS Process", IEICE Trans. Electronics, Sect. 2.2 and 3.1.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

V_SAT_ELECTRON = 1e5  # m/s at 300 K


@dataclasses.dataclass
class Design:
    v_r: float = 0.015625          # reference step seen by one pair, V
    v_ov: float = 0.1              # overdrive of the array input devices, V
    r_ratio: float = 1.0           # R1/R0
    r0: float = 0.0                # load resistance, ohm; 0 means sized for a1_target
    a1_target: float = 2.0
    i_tail: float = 40e-6          # one pair's tail, A
    length: float = 0.65e-6        # array input device L, m
    mobility: float = 0.03         # low-field electron mobility, m^2/Vs
    t_ox: float = 4.15e-9          # nfet_01v8 gate oxide, m
    a_vt: float = 4.5e-3 * 1e-6    # V m
    sigma_stage: float = 1.5e-3    # input-referred share of each stage, V
    a2: float = 4.0
    k_prime: float = 180e-6        # A/V^2, nfet_01v8 near L = 0.7 um in moderate inversion
    dummy_cap: int = 4             # headroom at the low end of the ladder
    lsb: float = 0.03125           # differential LSB at the array, V


def short_channel_x(design):
    theta = 1e-9 / design.t_ox
    return (design.mobility / (2 * V_SAT_ELECTRON * design.length) + theta) * design.v_ov


def saturation_range(design):
    """V'_Sat of eq. (11): the input at which one pair steers its whole tail."""
    x = short_channel_x(design)
    return (x + math.sqrt(1 + (1 + x) ** 2)) / (1 + x) * design.v_ov


def balanced_gm(design):
    """g'_m0 of eq. (11)."""
    x = short_channel_x(design)
    return design.i_tail / (2 * design.v_ov) * (1 + 1 / (1 + x))


def gamma(design):
    return design.v_r / saturation_range(design)


def non_saturated_pairs(g):
    """N_NS: the integer immediately below 1/gamma."""
    if not 0 < g < 1:
        raise ValueError(f"gamma must lie between 0 and 1, not {g}")
    inverse = 1 / g
    return math.ceil(inverse) - 1


def b_factor(r0, r1):
    ratio = r0 / r1
    return r1 / 2 * ((1 + 2 * ratio) / math.sqrt(1 + 4 * ratio) - 1)


def c_factor(r0, r1):
    ratio = r0 / r1
    return 2 * ratio / (1 + 2 * ratio + math.sqrt(1 + 4 * ratio))


def _pair_weights(g, n_ns):
    t = np.arange(-n_ns, n_ns + 1)
    u = t * g
    return t, (1 - u ** 2) / np.sqrt(1 - u ** 2 / 2)


def averaged_gain(gm0, r0, r1, g):
    """A of eq. (8)."""
    n_ns = non_saturated_pairs(g)
    t, weight = _pair_weights(g, n_ns)
    c = c_factor(r0, r1)
    return gm0 * b_factor(r0, r1) * float(np.sum(c ** (np.abs(t) - 1.0) * weight))


def efficiency(r0, r1, g):
    """k of eq. (9)."""
    n_ns = non_saturated_pairs(g)
    t, weight = _pair_weights(g, n_ns)
    c = c_factor(r0, r1)
    terms = c ** (np.abs(t) - 1.0) * weight
    return float(np.sum(terms) / math.sqrt(np.sum(terms ** 2)))


def pair_current(v_in, design):
    """Differential drain current of one square-law pair, saturating at the tail."""
    v_sat = saturation_range(design)
    v = np.clip(v_in, -v_sat, v_sat)
    u = v / v_sat
    return design.i_tail * u * np.sqrt(2 - u ** 2)


def edge_error_lsb(design, dummies, units=31):
    """Shift of the outermost active threshold, by a DC solve of the whole network."""
    r0 = design.r0 or 1.0
    r1 = r0 * design.r_ratio
    n = units + 2 * dummies
    conductance = np.zeros((n, n))
    for i in range(n):
        conductance[i, i] += 1 / r0
        if i + 1 < n:
            conductance[i, i] += 1 / r1
            conductance[i + 1, i + 1] += 1 / r1
            conductance[i, i + 1] -= 1 / r1
            conductance[i + 1, i] -= 1 / r1
    resistance = np.linalg.inv(conductance)
    step = 2 * design.v_r
    thresholds = (np.arange(n) - (n - 1) / 2) * step
    edge = dummies

    def output(v_in):
        # Each unit holds two pairs, each seeing half of the differential difference.
        currents = 2 * pair_current((v_in - thresholds) / 2, design)
        return float(resistance[edge] @ currents)

    low, high = thresholds[edge] - step, thresholds[edge] + step
    for _ in range(80):
        middle = (low + high) / 2
        if output(middle) > 0:
            high = middle
        else:
            low = middle
    return abs((low + high) / 2 - thresholds[edge]) / design.lsb


def dummy_count(design, limit_lsb=0.1):
    """Dummies per end: N_NS, capped by headroom, and the least count that meets the edge limit."""
    n_ns = non_saturated_pairs(gamma(design))
    chosen = min(n_ns, design.dummy_cap)
    least = next((m for m in range(chosen + 1) if edge_error_lsb(design, m) < limit_lsb), None)
    if least is None:
        raise ValueError(f"{chosen} dummies leave an edge error above {limit_lsb} LSB")
    return chosen, least


def area_for_sigma(sigma, a_vt, devices_in_series):
    """Gate area (m^2) of each device so that `devices_in_series` mismatched devices give sigma."""
    return (math.sqrt(devices_in_series) * a_vt / sigma) ** 2


def device_size(area, i_drain, v_ov, k_prime):
    aspect = 2 * i_drain / (k_prime * v_ov ** 2)
    return math.sqrt(area * aspect), math.sqrt(area / aspect)


def calculate(design):
    g = gamma(design)
    gm0 = balanced_gm(design)
    b_unit = b_factor(1.0, design.r_ratio)
    n_ns = non_saturated_pairs(g)
    t, weight = _pair_weights(g, n_ns)
    c = c_factor(1.0, design.r_ratio)
    gain_per_ohm = gm0 * b_unit * float(np.sum(c ** (np.abs(t) - 1.0) * weight))
    r0 = design.r0 or design.a1_target / gain_per_ohm
    r1 = r0 * design.r_ratio
    sized = dataclasses.replace(design, r0=r0)
    a1 = averaged_gain(gm0, r0, r1, g)
    k = efficiency(r0, r1, g)
    dummies, least = dummy_count(sized)

    # Eq. (4): each stage adds the same input-referred offset
    unit_area_plain = area_for_sigma(design.sigma_stage, design.a_vt, 4)
    array_area = unit_area_plain / k ** 2
    preamp2_area = area_for_sigma(design.sigma_stage * a1, design.a_vt, 2)
    latch_area = area_for_sigma(design.sigma_stage * a1 * design.a2, design.a_vt, 2)
    array_w, array_l = device_size(array_area, design.i_tail / 2, design.v_ov, design.k_prime)
    preamp2_w, preamp2_l = device_size(preamp2_area, design.i_tail / 2, design.v_ov, design.k_prime)
    return {
        "v_sat_v": saturation_range(design),
        "gamma": g,
        "n_ns": n_ns,
        "gm0_ms": gm0 * 1e3,
        "b_over_r1": b_factor(r0, r1) / r1,
        "c": c_factor(r0, r1),
        "r0_ohm": r0,
        "r1_ohm": r1,
        "a1": a1,
        "k": k,
        "dummies": dummies,
        "dummies_least": least,
        "edge_error_lsb": edge_error_lsb(sized, dummies),
        "unit_area_plain_um2": unit_area_plain * 1e12,
        "array_area_um2": array_area * 1e12,
        "preamp2_area_um2": preamp2_area * 1e12,
        "latch_area_um2": latch_area * 1e12,
        "array_w_um": array_w * 1e6,
        "array_l_um": array_l * 1e6,
        "preamp2_w_um": preamp2_w * 1e6,
        "preamp2_l_um": preamp2_l * 1e6,
        "power_ratio_array": 1 / k ** 2,
        "power_ratio_preamp2": 1 / a1 ** 2,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="averaging array and stage sizes")
    for field in dataclasses.fields(Design):
        parser.add_argument(f"--{field.name.replace('_', '-')}", type=type(field.default), default=field.default)
    args = parser.parse_args(argv)
    design = Design(**{field.name: getattr(args, field.name) for field in dataclasses.fields(Design)})
    for name, value in calculate(design).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
