# ramp_inl_fit, attempt 4: clk_latch four small inverters later

clk_latch rises four small inverters after clk (a NAND of clk and the delayed clk), 33 to 80 ps before phi1e ends the hold, and still falls with clk.

| corner | best-fit INL (LSB) |
|---|---|
| tt | 0.154 |
| ss_cold | 0.259 |
| ss_hot | 0.329 |
| ff_hot | 0.153 |

Run: ramp bench in the CI run of 344101c, extracted array with joined fingers. This timing was kept, as it has the lowest worst figure over the four corners. ss_hot still misses 0.3 LSB.
