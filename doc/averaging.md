# Averaging array sizing

The array's resistor ratio, dummy count and device sizes come from the averaging calculation in murflash/averaging.py, which follows eqs. (7) to (11) and eq. (4) of Lin, Chang and Liu, "A 5-bit 4.2-GS/s Flash ADC in 0.13-um CMOS Process", Sect. 2.2 and 3.1. The figures below are the output of

```
make averaging    # python3 -m murflash.averaging
```

with the default design point (V_R = 15.625 mV per pair, V_OV = 0.1 V, R1/R0 = 1, 40 uA per pair tail, A_VT = 4.5 mV um, 1.5 mV referred offset per stage).

```
v_sat_v = 0.142777
gamma = 0.109436
n_ns = 9
gm0_ms = 0.39099
b_over_r1 = 0.17082
c = 0.381966
r0_ohm = 5212.15
r1_ohm = 5212.15
a1 = 2
k = 1.90138
dummies = 4
dummies_least = 2
edge_error_lsb = 0.0104733
unit_area_plain_um2 = 36
array_area_um2 = 9.95785
preamp2_area_um2 = 4.5
latch_area_um2 = 0.28125
array_w_um = 14.8757
array_l_um = 0.669405
preamp2_w_um = 10
preamp2_l_um = 0.45
power_ratio_array = 0.276607
power_ratio_preamp2 = 0.25
```

## Values taken into the circuit

| quantity | calculation | cells/array.spice and cells/preamp2.spice |
|---|---|---|
| dummies per end | 4 (N_NS = 9, capped by headroom; 2 would already meet 0.1 LSB) | 4 |
| R1/R0 | 1 | 1 |
| R0 | 5.2 kohm for A1 = 2 at 40 uA a tail | 3.0 kohm (res_high_po 0.69 x 5.85 um) at 80 uA a tail |
| array input devices | 14.9 / 0.67 um (9.96 um2) | 15 / 0.65 um (9.75 um2) |
| preamp2 input devices | 10 / 0.45 um (4.5 um2) | 10 / 0.45 um |

R0 was raised from the calculated 5.2 kohm because the first DC sweep of the array with a 5.2 kohm load gave A1 = 1.74 at tt. The kit's devices at 20 uA and L = 0.65 um sit in moderate inversion, where gm is about 15 % below the square-law figure that eq. (11) corrects. The same sweep gave an edge error of 0.01 LSB, as the calculation predicts for four dummies.

The loads were later halved and the tails doubled (R0 = R1 = 3 kohm, 80 uA, and 6 kohm with 80 uA in the second preamplifier), because the clocked converter needs its array and second preamplifier settled at the latch decision. The drop across R0 and the product gm R0 stay the same, so A1 and the averaging calculation above still hold. The extracted array gives A1 of 1.48 at ff_hot to 2.13 at ss_cold and an edge error of 0.015 LSB (signoff/array.toml, array_dc testbench).
