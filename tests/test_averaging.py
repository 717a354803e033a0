import math

import pytest

from murflash import averaging

# Hand values of eqs. (8) and (9) of Lin, Chang and Liu, Sect. 3.1, worked on paper at gamma = 0.3
HAND = {
    # R0/R1: (C, B/R1, k)
    0.5: (0.267949, 0.0773503, 1.514747),
    2.0: (0.5, 0.333333, 1.916965),
}


@pytest.mark.parametrize("ratio", sorted(HAND))
def test_hand_values(ratio):
    c, b, k = HAND[ratio]
    r1 = 1000.0
    r0 = ratio * r1
    assert averaging.c_factor(r0, r1) == pytest.approx(c, rel=1e-5)
    assert averaging.b_factor(r0, r1) / r1 == pytest.approx(b, rel=1e-5)
    assert averaging.efficiency(r0, r1, 0.3) == pytest.approx(k, rel=1e-5)


def test_resistor_order_matters():
    swapped = averaging.efficiency(1000.0, 2000.0, 0.3)
    right = averaging.efficiency(2000.0, 1000.0, 0.3)
    assert right == pytest.approx(HAND[2.0][2], rel=1e-5)
    assert swapped == pytest.approx(HAND[0.5][2], rel=1e-5)


def test_non_saturated_count():
    assert averaging.non_saturated_pairs(0.3) == 3
    assert averaging.non_saturated_pairs(0.25) == 3
    assert averaging.non_saturated_pairs(0.109) == 9


def test_averaged_gain_scales_with_gm():
    gain = averaging.averaged_gain(1e-3, 2000.0, 1000.0, 0.3)
    # gm0 B sum: 1e-3 * 333.333 * 4.692307
    assert gain == pytest.approx(1.564102, rel=1e-5)
    assert averaging.averaged_gain(2e-3, 2000.0, 1000.0, 0.3) == pytest.approx(2 * gain)


def test_edge_error_falls_with_dummies():
    design = averaging.Design(r0=1.0)
    errors = [averaging.edge_error_lsb(design, m) for m in range(5)]
    assert all(later < earlier for earlier, later in zip(errors, errors[1:]))
    assert errors[4] < 0.02 < 0.2 < errors[1]


def test_design_point():
    result = averaging.calculate(averaging.Design())
    assert result["dummies"] == 4
    assert result["a1"] == pytest.approx(2.0)
    assert result["unit_area_plain_um2"] == pytest.approx(36.0)
    assert result["preamp2_area_um2"] == pytest.approx(4.5)


@pytest.mark.parametrize("bad", [0.0, 1.0, -0.2, math.nan])
def test_garbled_gamma_fails(bad):
    with pytest.raises(ValueError):
        averaging.non_saturated_pairs(bad)


def test_garbled_command_line_fails():
    with pytest.raises(SystemExit):
        averaging.main(["--v-ov", "fast"])
