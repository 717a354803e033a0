# ramp_inl_fit, attempt 5: weak second inverter in the latch clock

A weak second inverter put clk_latch up to 56 ps after phi1e, so the latch decided just after the T/H left hold.

| corner | best-fit INL (LSB) |
|---|---|
| ss_cold | 0.215 |
| ss_hot | 0.274 |

Run: whole-converter ramps outside CI at the slow corners (signoff sim, extracted array with joined fingers). It was not run at tt and ff_hot. Each ramp threshold carries up to 0.12 LSB of read error from the 0.22 to 0.25 LSB sample step, so the ramp cannot rank this timing against attempt 4. It was not kept.
