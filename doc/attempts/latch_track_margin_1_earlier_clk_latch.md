# latch_track_margin, attempt 1: clk_latch two inverters earlier

With the drawn latch, a StrongARM with 10 to 20 mV at its inputs (0.05 to 0.1 LSB at the array) regenerates 0.2 to 0.56 ns after clk_latch at ss_hot, while the next track reverses such an input 0.32 to 0.43 ns after it. The two last inverters of clk_latch's rise delay (xl0c, xl0d) were taken out, so that clk_latch rises about 80 ps earlier against the end of hold (latch_lead_ps 94 ps at ss_cold and 110 ps at ss_hot, against 14 and 31 ps).

Result: the margin rose from -136 ps to -44 ps at ss_hot and read +270 ps at ss_cold, but the preamps then settle 80 ps less before the decision and ramp_inl_fit read 0.311 LSB at ss_hot against 0.3 (0.252 LSB with the four inverters). Run: `signoff sim signoff/murflash.toml tha ramp clockgen --corner ss_hot,ss_cold` outside CI, with the array, ladder, preamp2, latch and level shifter extracted. Not kept: a clock shift that closes the margin at ss_hot would need about 120 ps, which the ramp's settling cannot give, so the latch itself must regenerate faster.
