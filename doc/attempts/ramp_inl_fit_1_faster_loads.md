# ramp_inl_fit, attempt 1: faster array and preamp2 loads

The array loads and averaging resistors went from 6 to 3 kohm and the preamp2 loads from 12 to 6 kohm, each at twice the tail current (80 uA), so both settle within the hold. With an ideal held step to each threshold, 0.29 LSB was left at the latch decision at ss_cold before and 0.02 LSB after.

| corner | best-fit INL before (LSB) | after (LSB) |
|---|---|---|
| tt | 0.40 | 0.186 |
| ss_cold | 0.65 | 0.289 |
| ss_hot | 0.62 | 0.360 |
| ff_hot | 0.27 | 0.194 |

Run: ramp bench in the CI run of 9213b03, extracted array. The change was kept. ss_hot still missed 0.3 LSB.
