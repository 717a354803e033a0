# ramp_inl_fit, attempt 3: clk_latch two small inverters later

clk_latch rose two small inverters after clk, 145 to 160 ps before phi1e at the slow corners, so the array and preamp2 settle longer before the decision.

| corner | best-fit INL (LSB) |
|---|---|
| tt | 0.181 |
| ss_cold | 0.373 |
| ss_hot | 0.219 |
| ff_hot | 0.198 |

Run: whole-converter ramps outside CI (signoff sim, extracted array with joined fingers). ss_cold missed 0.3 LSB, so this timing was not kept.
