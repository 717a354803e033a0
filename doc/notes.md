# Design notes

Each entry is a failure met while building the first converter, with its cause and the fix that went in. Figures are from the schematic at the corner named.

## Track-and-hold

- **Transmission-gate input switch too weak.** An lvt gate of W 100/200 um was 50 ohm mid-range at ss_cold and gave HD3 of -38 dBc with a full scale 0.4 LSB long. Reaching 20 ohm that way needs about 1000 um of gate and 1 pC of channel charge. The input switch is now a bootstrapped lvt NMOS whose p-well follows the input.
- **Slow bootstrap turn-on.** The bootstrap capacitor's bottom plate floated at the start of track and fell to -0.4 V, so the switch took about 1 ns to close. The bottom plate is now held at ground until three gates after ck rises, and xg and xi were widened.
- **Bottom-plate dummies moved the common mode.** Half-size PMOS dummies pulled the held common mode down 31 mV, because vcm absorbs most of the bottom-plate switch charge, and they added 0.1 pF to Cp. They were removed.
- **Forward-biased hold-switch wells.** Wells tied to the top plates conducted in track, when the plates are up to 0.7 V apart, and gave HD2 of -42 dBc at ff_hot. The wells now sit on the rails.
- **Common-mode spread over corners.** A PMOS-heavy hold switch spread the held common mode by 26 mV. The hold switch is now mostly NMOS, so its charge tracks the input switches, and a 22 fF capacitor driven by a falling clock edge removes the rest.
- **Bench artefact at -FS.** Power-up samples and a DC step inside the measured hold made the held common mode look asymmetric. The bench now runs three warm-up cycles and reads the second-to-last sample of each level.
- **Testbench kinder than the converter.** A stand-in array without averaging resistors, an ideal bias, 1.4 Vpp of input and settled samples gave a gain of 0.70 and hid the memory of the previous sample. The testbench now loads the T/H with the bias, ladder, array and second preamplifiers of the converter, drives 1.6 Vpp (1.2 times that for the device voltages) and reads the first sample after each step.
- **First sample after a full-scale step short by up to 1.4 LSB at ss_cold.** Of the 1.45 ns between phi2 falling and the sampling edge, about 0.65 ns went to the clock non-overlap, the driver chains and a bootstrap that waited three gates before releasing its bottom plate, and the 50 ohm source with 3 pF then settles with 0.3 ns at ss_cold. ck now comes two gates from phi1, xp lifts the bootstrap bottom plate to the input, and the hold switch stays on until the bottom plates are shorted, so each track starts from a zero difference, which brings the error to 0.55 LSB at ss_cold and 0.11 LSB at tt (still above the 0.1 LSB limit).
- **Bootstrap overstress at ff_hot.** The gate was pulled down while top was still near vin + 0.8 VDDA, so xr2 and xg saw 2.2 to 2.5 V. bot is now grounded by ckb together with the gate pull-down and xg stays on until cka falls, which brings the largest lasting voltage on those devices to 2.08 V (still above 1.98 V).
- **Held common mode moved by the later hold-switch release.** With the hold switch opening as the input switches close, its channel charge goes to the source and the held common mode fell by about 20 mV. The compensation capacitors and their drivers were removed.
- **Input switch well tied to the input.** With the p-well of the bootstrapped switch on the input, its gate sat in accumulation over the well in hold, so a full-scale input step pulled the grounded gate to -0.19 V for 150 ps and put 2.07 V across xo1, xr2 and xg at ff_hot. The well now follows bot, which is the input in track and ground in hold.
- **Overlap feedthrough into the bootstrap gate.** The overlap of xs and xi still pulled the gate 0.09 V below ground for longer than a 50 ps input step. A 20 fF capacitor from the opposite input cancels the differential part, because a wider gate pull-down that held the gate instead raised the held common mode by 30 to 40 mV at ff_hot.
- **Track too slow for 3 pF at ss_cold.** The 50 ohm source, the input switch and the bottom-plate short charged 3 pF with about 0.27 ns, and a hold switch that opened as soon as the bottom plates were shorted left 0.6 LSB of the previous sample (0.3 LSB with 2.5 pF). The capacitors are now 2.2 pF, the short is 1.5 times wider and the hold switch opens about 0.1 ns later, which brings the error to 0.06 LSB at ss_cold and 0.08 LSB at ss_hot but lowers the gain to 0.54 at typical, so the testbench drives 1.9 Vpp.
- **Floating stack node in the hold-switch NOR.** gb turned off the upper pfet of the NOR while its output was still high, and phi2 rising then lifted the stack node to 2.1 V, 0.11 V over VDDA at ff_hot. phi2 always lies within gb, so an inverter from gb now drives the hold switch.
- **Driver outputs pushed past the rails.** At ff_hot the bootstrap switching pushed ck about 40 mV over VDDA for 100 ps at the start of track, and cka and the hold-switch pfet gate about 20 mV past a rail. xa2, xa5 and xd5 were made stronger on the side that holds the rail, which brings ck to 20 mV over VDDA, still above the 1.98 V limit together with bot falling below ground at the low end of the range.
- **Early lift of the bootstrap bottom plate.** An nfet on ck from the input to bot, added to keep bot above ground at the start of track, lifted top before xg had joined it to the gate, so xr2 and xg saw 2.04 V at ff_hot. With pull-up pfets on x twice as wide it also slowed the track start and raised the first-sample error to 0.11 LSB at ss_hot, so both were taken out again.

## Bias

- **Slow release (116 ns).** The first boost mirrored the core PMOS line and hung about 1 pF of gate on it. The boost slices are now fed from ngate through their own short PMOS diode.
- **300 ns start-up at ss_cold.** The kick device shorted pgate to ngate, which held the loop in a low-current state. The kick now pulls pgate to ground and is cleared by ngate.
- **Tail current 12 % high during boost.** The extra diodes were switched in their drain path and the switch dropped voltage. They are now switched at the source with full gate drive and widened to W = 28 um.
- **Numerical ripple in the release figure.** Trapezoidal integration of the capacitive currents gave 0.6 % ripple on the tail current, which upset the 1 % release figure. The bias testbench uses Gear integration.
- **Tail current 27 % high on one mismatch seed.** The core pair of 0.75 um2 worked against 0.12 V across Rdeg and the PMOS mirror ran near gm/Id = 14, so one mismatch draw gave 51 uA against 36 to 40 uA at tt. The NMOS pair is now 40 times larger, the PMOS mirror 7 times and the output diode four tail units, which brings the sigma from about 10 % to 2.3 % at tt and 2.9 % at ss_cold.
- **Corner spread from a strongly inverted core.** An NMOS pair at W/L = 2 had 0.19 V across Rdeg and half the mismatch sensitivity, but it moved the tail current to 24 uA at ss_cold and 73 uA at ff_hot. The pair keeps the old inversion level (W/L = 30) and gets its matching from area.
- **Release of up to 140 ns with L = 2 um in the core.** The matched devices put about 3 pF on pgate and ngate, so the loop slewed for 35 ns and then settled with a time constant near 25 ns. The NMOS pair is now L = 1 um and the PMOS mirror L = 1.2 um at twice the core current, which gives 41 ns at most at ss_cold.
- **Overshoot of 60 % after release at ss_cold.** A kick device of W = 4 um held pgate below its final value until ngate turned the kick off. The kick device is W = 2 um, which gives 24 % at ss_cold and 48 % on the worst seed.
- **Bias figure included one tail's own mismatch.** The testbench measured a single tail, whose own threshold draw moves its current by about 2.4 % and has nothing to do with the bias. The measured tail has mult = 109, which scales only the kit's threshold draw, so it stands for the mean of the converter's 109 tails.

- **Codes swung full scale while the converter woke.** After pd fell, every preamp2 output sat at VDDA with no difference until the tails carried current, so each StrongARM decided from the memory of its precharge and all 31 latches flipped together (codes 0, 31, 0, 31 from 13 to 30 ns after the release at ss_cold). The bias now holds the latches reset until a replica tail unit on nbias draws more than a pgate mirror of about 0.7 of its final current, so the codes stay at the power-down code until they are right.
- **Half-unit replica never released.** A replica of half a tail unit (W = 2 um) against a pgate mirror sized for 0.8 of it kept the latches reset for ever at tt, ss_cold and ss_hot, because the narrow device and the mirror moved about 20 % apart over the corners (mirror 0.91 to 1.10 of the replica). The replica is one whole tail unit, as drawn in the array, and the mirror 0.69 to 0.76 of it.

## Latch and level shifter

- **Hysteresis from the SR latch.** Every +30 mV decision came out wrong because a NAND SR latch loaded the two StrongARM outputs differently depending on its state (more than 30 mV of hysteresis). Matched inverters now sit between the StrongARM and the output latch.
- **Power-down leakage.** One latch drew 0.35 uA at ff_hot, 11 uA over 31 latches. pfet_01v8 at L = 0.15 um leaks about 52 nA/um at ff_hot against 2.5 nA/um at L = 0.18 um, so every PMOS that is off in power-down is L = 0.18 um.
- **Slow level-shifter fall at ss_cold (400 ps).** The cross-coupled load was too weak. The load on the falling side is wider (W = 3 um against 1 um) and so is the input inverter.

- **The track's arrival at the latch read 5 to 70 ps after clk_latch.** A latch input moving by 5 mV was taken as the arrival of the next track, but the clock edge and the regeneration kick the input by that much on their own, so the T/H testbench read margins of -205 ps at ss_hot. The arrival is now the input reversing its sign, which a kick of a few mV cannot do to an input of 10 mV or more, and the margin reads 114 to 204 ps over the corners.

- **The latch margin read -170 ps at ss_hot with the drawn latch.** The first figure timed each decision at q, which with the drawn wiring comes 0.1 to 0.3 ns after the StrongARM has regenerated, because the set and clear path and its wiring follow. The track can only overturn a decision before regeneration, so the figure now times the StrongARM's two outputs reaching half VDDA apart.
- **The model bench lost the latch's input device.** Its latch noise deck read the transconductance of xminp by name, which the extraction numbers, so every sample failed. The deck now finds the nfet whose gate is on inp in the netlist that it runs.

## Encoder

- **All codes read 0 in co-simulation.** With one 33-bit input vector, the vlnggen shim set bits with a plain int shift, so bits 31 and 32 overwrote each other. The wrapper now takes two vectors (2 and 31 bits) and a testbench checks the bit order.
- **vlnggen exits 0 when Verilator fails.** A comment starting with "Verilator" was read as a pragma and the library was never written. The make target now removes the library first and fails when it is missing afterwards.
- **Setup missed by 0.68 ns at ss_n40C_1v60.** The synthesis speed script built the Gray OR trees from or4_1 cells (1.3 ns each there). ABC_AREA = 1 gives +0.45 ns of slack.
- **rst_n removal missed by 0.27 ns.** One buf_4 drove 36 RESET_B pins with a 0.87 ns edge. set_max_transition 0.4 and set_max_fanout 10 fixed it.
- **Reset test blind to one register.** With the clock running during reset, a missing reset on gray_q was not seen. The test now also asserts reset with the clock stopped and checks every edge after release.
- **rst_n needed timing from the chip.** Every register took rst_n on its RESET_B pin, so the flow timed rst_n as an input clocked by clk_dig and the chip had to release it on that clock. Two flops on clk_dig now release the registers, and the flow times only this synchronised reset (recovery and removal from the second flop), with the paths from rst_n false. The input register first samples t on the third rising edge of clk_dig after rst_n rises, and the converter testbenches release rst_n 2 ns in, so their first two samples read the reset code 0. The second half of the ramp starts at mid-scale, where those two read 0 instead of 15 or 16, so the ramps now leave out their first two samples. Each half holds its first level for 10 ns, which covers them. The sine keeps only the last 64 codes of each half, and the wake-up testbench reads the power-down code 0 before the release, the same as the reset code, so neither changed.

## Converter

- **Benches too slow.** A transient step of 10 ps capped ngspice's internal step, and 80 ns of the whole converter took over 9 CPU-minutes. The benches now give a 100 ps step and leave the step to the truncation-error control, about 3 CPU-seconds per ns at tt.
- **Operating points on every DC point.** With the latches attached, each point of the PSR bench's DC sweep needed gmin stepping and six samples took eight minutes. The PSR bench has no latches (they load nothing at 10 MHz) and finds the mid-scale threshold from two operating points.
- **Full scale wider than planned.** With the real array as its load the T/H gain is about 0.64, not the 0.70 that the T/H testbench gives with its stand-in load, because the 39 input devices of each side add more capacitance than the stand-in. The ramp first spanned 1.52 V and barely reached the end codes. The ramp now spans 1.70 V (4.1 samples per code) and the sine peak is 0.86 V.
- **Power-down figure read as failed.** A `.meas ... param=` card is evaluated a second time when the control block runs the analysis, and fails there, so ngspice printed the figure once as a number and once as failed. The power and powerdown testbenches now measure mean currents and voltages only, and murflash.measure forms the figures.
- **CI far over its time aim.** Under a full load of eight runs on eight cores each ngspice run is about 2.5 times slower than alone (the kit's model set is large and the runs are limited by memory traffic). A whole-converter ramp of 507 ns then takes about 70 CPU-minutes, so CI takes about 80 minutes against an aim of 30. The cure is fewer devices in the repeated channel (the latch has 26 transistors and each level shifter 8) and shorter records.
- **Power testbench too long for CI.** With the encoder as 107 kit cells (about 1,300 transistors) beside the converter, 40 clock cycles took about an hour of CPU even alone. The testbench now averages over 10 cycles after a 10 ns settling time, which covers 4.6 periods of the input sine.
- **Clocked transfer bowed where the DC thresholds were straight.** The ramps read 0.40 LSB of best-fit INL at tt and 0.65 LSB at ss_cold, because the array (6 kohm loads, about 75 fF a node) and the second preamplifier (12 kohm) were still settling from the zero input of track when the latch decided. With an ideal held step to each threshold, 3 kohm array loads and averaging resistors and 6 kohm second-preamplifier loads, each at twice the tail current, leave 0.02 LSB at the decision at ss_cold instead of 0.29 LSB, and the moderate-inversion pairs keep the gain.
- **Output equalisers fell short.** A PMOS switch across each array and second-preamplifier output pair, closed in track, only halved the shift (0.12 LSB at ss_cold), because the array's common settling mode still started from the saturated units at the ends. It was left out in favour of the faster loads, which need no extra clock phase.
- **Best-fit INL of 0.36 LSB at ss_hot.** With the faster array and the 2.2 pF T/H the CI ramps read 0.19 LSB at tt and ff_hot and 0.21 at ss_cold, but 0.36 at ss_hot. Block runs at ss_hot outside CI (extracted array with joined fingers, second preamplifiers, latches and clockgen, each threshold bisected in clocked operation after an ideal held step from zero) put the thresholds up to 0.41 LSB outward of their DC values about a quarter of full scale from either end, 0.32 LSB best fit, and with the real T/H 0.33 LSB, so the array and second preamplifier are still settling when the latch decides at ss_hot, where the earlier check at ss_cold left 0.02 LSB. Delaying the rise of clk_latch by four small inverters gave 0.20 LSB in the same block run at ss_hot, 0.15 LSB at tt (0.17 without it) and 0.15 LSB at ff_hot. In whole-converter ramps outside CI (signoff sim, extracted array) that clock read 0.154 LSB at tt, 0.259 at ss_cold, 0.329 at ss_hot and 0.153 at ff_hot, the same as in the CI run of 344101c; two small inverters (clk_latch 145 to 160 ps before phi1e at the slow corners) read 0.181, 0.373, 0.219 and 0.198, and a weak second inverter (clk_latch up to 56 ps after phi1e) 0.215 at ss_cold and 0.274 at ss_hot. The four-inverter clock is kept, as it has the lowest worst figure over the four corners and keeps clk_latch 33 to 80 ps ahead of phi1e, and the row stays open.
- **Top level lighter than the block testbenches.** The clockgen and T/H testbenches put 20 fF of route on phi1 and phi1e, and 20 fF on phi2, which no longer acts, while the top level had none of them. Removing phi2's load moved the T/H's held common mode at ss_cold with 1.98 V from 25.0 to 31.6 mV, which is over the 30 mV row at that crossing. The top level now carries the phi1 and phi1e loads, so phi1e ends the hold later after clk_latch rises, and the CI ramps read a best-fit INL of 0.156, 0.274, 0.183 and 0.191 LSB at tt, ss_cold, ss_hot and ff_hot, within 0.3 LSB at every corner.
- **Ramp thresholds read in quarter-LSB steps.** The ramp places each threshold halfway between the two samples on either side of it, which are 0.22 to 0.25 LSB apart, so each threshold carries up to 0.12 LSB of read error, and the best-fit INL profiles of every ramp run show it as a sawtooth of that height. The three latch clocks above differ by less than this at ss_cold and ss_hot, so the ramp cannot rank them there; a finer threshold search in clocked operation (as in the block runs) is the next step.
- **CI slowed by the extracted array.** Magic's extraction keeps every finger and dummy as a device, 1092 transistors against 234 in the schematic, so a whole-converter ramp took about 73 minutes under full load and CI 76 minutes. The parallel fingers are now joined after extraction (312 devices, nf counting the fingers), which ran a 12-sample ramp 1.7 times faster outside CI with a full tt ramp still at 0.186 LSB of best-fit INL, and the CI run took 58 minutes with 391 CPU-minutes of benches, still set by the ramps.
- **Single ramps set the length of CI.** Each of the four whole-converter ramps ran 44 to 49 minutes under full load while the other 96 runs ended within 42 minutes, so CI took 53 minutes on this machine against a budget of 50. The ramp and the sine now run as two halves side by side, each half settling for 10 ns at its first sample, and the halves are joined into one record before the figures are formed.
- **Record window ignored by the halves.** The first split put each half's window parameters ahead of the deck's own defaults, but ngspice keeps the last value of a parameter, so both halves of the sine ran the whole record and the coherence check found a repeated half. The deck's own supply line would have overridden the corner's in the same way. The corner's parameters and the window now follow the deck's lines, as signoff places them for a plain deck, and the ramp must start each half where the one before ended.
- **400 MS/s mode fails on the encoder.** Ramps at 2.5 ns outside CI (make ramp400, extracted array) read no missing code at ss_cold and ss_hot, but the encoder netlist placed for 3.33 ns misses 2.5 ns by 0.373 ns at ss_n40C_1v60 on the bubble vote and Gray logic (five cells from t_q to gray_q), and its reset recovery by 0.072 ns behind a 1.07 ns delay cell that the flow adds for removal at the fast corner. A flow placed and routed at 2.5 ns (a copy of the configuration with the SDC period and ABC_CLOCK_PERIOD_IN_PS changed, run by hand) still missed by 0.221 ns, then on the Gray-to-binary path (gray_q[3] to code[1], six cells), with recovery +0.359 ns and removal +0.095 ns. Each of the two logic stages takes about 2.5 ns at the slow corner, so the mode needs one more register stage and four cycles of latency. The same ramps read a best-fit INL of 0.355 and 0.486 LSB and a full scale of 1.49 and 1.59 Vpp, against 0.274 and 0.183 LSB and 1.68 and 1.74 Vpp at 300 MS/s in the CI rehearsal. The INL has the 300 MS/s pattern (thresholds outward about a quarter of full scale from either end), now larger, as the latches decide 0.42 ns sooner after the sample. The smaller full scale means more gain at the decision, which points to memory of the previous sample in a shorter track. It has not been split into T/H and preamplifier parts; a clocked block run like the one above, at 2.5 ns, would do it. The latch outputs settle 0.35 and 0.31 ns before clk_dig rises, 0.05 and 0.09 ns later than the flow's input delay on t assumes, which leaves about +0.03 ns of setup from t at the slow corner.
- **Charge tolerance set the time step.** A 30 ns converter run took 2658 time points with ngspice's default chgtol of 1e-14 C and 1401 with 1e-13 C, while trtol had no effect. The converter runs use chgtol = 1e-13, vntol = 10 uV and abstol = 100 pA, which moved 2 of 148 ramp codes by one code at tt.
- **Model thresholds inside the converter's.** The model bench's first clocked check at tt put 23 of 31 channels in the 0.10 LSB bin and one in the 0.15 bin, with the model's thresholds 0.05 to 0.10 LSB inside the converter's for every channel more than 3 LSB from mid-scale. Mapping the thresholds to the pins through the T/H's DC cubic rather than the sine's c3, and starting each clocked run at mid-scale where the held samples settle from the operating point soonest, brought every channel to 0.10 LSB or less (0.10 LSB in the CI rehearsal of 2f26499). A converter run at tt shows the second-preamplifier outputs at the decision matching the settling run about 80 ps earlier, and the held step overshooting twice as much as in the T/H run, which the settling run, with no latch load or reset kickback, does not see; 31 latches in the settling run moved the shifts by only 0.005 to 0.015 LSB, so they were left out.
- **Shared settling levels too coarse.** One held level on a threshold serving it and its two neighbours gave shifts up to 0.018 LSB off those measured on each channel's own threshold at tt. A level midway between each pair of thresholds stays within 0.009 LSB, with 16 levels instead of 31.
- **Device bypass in the model's T/H run.** Against a run at reltol 1e-4, bypass moved the T/H gain by 0.05 % and its cubic term by 30 %, and without gmin stepping the T/H samples started 3 mV off and took several samples to settle at ss_cold. The T/H and settling decks run without bypass and with gmin stepping.
- **Power testbench ran its transient twice.** With .meas cards beside a control block, ngspice in batch mode ran the analysis once for the cards and once for the control block's run, so the power testbench took twice its time, and with device bypass the two runs differed by 0.01 % and the post refused the figures. The measures now sit in the control block after its one run. A power run at tt then took 2.9 minutes with a light load on the machine, against 17.4 minutes under the full load of the previous CI rehearsal, and still read 22.96 mW.
- **Device bypass found a false operating point.** With ngspice's device bypass and the KLU solver a 30 ns converter run took 75 CPU-seconds against 228 and gave the same time points, but gmin stepping then ended at a bias point with nbias at 0.70 V instead of 0.82 V, and a ramp read code 0 for three samples while the bias crept back. Gmin stepping is now left out (gminsteps = 0), so source stepping or the transient operating point finds the right point, and a 40-sample ramp at tt gives the same codes as without bypass.
- **Device bypass moved the ramp's thresholds at ss_hot.** The CI rehearsal of 2f26499, with bypass in every deck, read a best-fit INL of 0.364 LSB at ss_hot against 0.183 in the rehearsal before, all of it at the last threshold, and the same ramp without bypass outside CI (signoff sim, extracted array) read 0.183 LSB, and the ss_cold ramp 0.274 LSB. Bypass keeps a device's last evaluation while its terminal voltages move less than the tolerance, which the slow tail of the preamplifiers' settling does near the decision. The ramp decks now turn bypass off, as the model's T/H and settling decks already did.
- **Looser time-step control moved the ramp's end thresholds.** ngspice sets trtol to 1 wherever an XSPICE device is present, and the encoder's bridges are in every converter deck, and the same converter run without the encoder took 40 % less analysis time. With trtol back at 7 (`set xtrtol=7`) the thermometer words of a twelve-sample ramp window at tt came out with bubbles up to two codes from the input. At 3 the words matched those at 1 over that window with 25 % less analysis time, but the full ramp at ss_cold then read 3 of 160 codes one code off, each at a code edge, which moved the full scale from 1.675 to 1.667 Vpp and the best-fit INL from 0.275 to 0.307 LSB (`signoff sim` of both, extracted array, outside CI). The converter decks keep ngspice's trtol of 1.
- **Four parts of each ramp ran the machine out of memory.** Each converter run holds about 1.3 GB, as the kit's models are expanded for every transistor instance, and with each ramp in four parts the start of a CI rehearsal held 20 ngspice runs and 20 GB of the machine's 23 GB, so the kernel killed three of them within two minutes. The ramps and the sine run as two parts each again (ten converter runs, about 13 GB, at the start), and the model's clocked check, which starts while the ramps still run, as two runs.
- **CI stopped at its 120-minute limit.** The landing CI of ada94ae ran out of time with the converter's sign-off still running. After device bypass was turned off in the ramp decks, with gmin stepping already left out of every deck, ten source steps no longer found the operating point of the tt ramp's second part, whose input starts at zero, and the transient operating point that ngspice then falls back to had not ended after 33 minutes in the CI rehearsal of ed36148, against a bound of 120 minutes on the ramp. The ramp and clocked decks now take a hundred source steps, which find the point (nbias 0.820 V, as gmin stepping and bypass also give), and the converter benches are bound to 40 or 60 minutes, so a stalled run fails its bench within CI.
- **Reset codes in the ramp plot.** The plot of the tt ramp joined the parts without leaving out the first samples of each part, which hold the reset code, so a code 0 stood at mid-scale where the second part starts. The plot now leaves them out as the ramp's figures do, and a pytest case holds it.

- **The sample before the power-down entry read 0.** The wake-up post took every sample taken before pd rose as awake, but a sample taken less than a period before the entry is decided after it, when the latches are already reset. The awake record now ends one period before the entry, and that sample counts as an entry code only if it is neither 0 nor within a code of the awake code.
- **The ramp read the full scale 3 % narrow at the slow corners.** The decks read the input at the pins, behind the 50 ohm source resistors, and each track starts from zero difference, so at the sampling edge the pins were still 2.7 % under the source at ss_hot. The decks now read the sources, and a pytest case fails on a deck that reads the pins.

- **The T/H testbench stalled at tt for over 20 minutes.** Source stepping failed and ngspice's transient operating point did not end once the latches and level shifters were drawn, and at ss_cold the same fallback left the first held samples 10 to 25 mV off, which read as a step error of 0.158 LSB. The bias carries a .nodeset of its running values, with which the transient operating point of the same deck ended within a minute.

## Array layout

- **Contact cuts collided between device instances.** Each pair and tail strip and its end dummies were separate generator cells that share a diffusion contact, and Magic cut the shared contacts in each cell on its own grid, which gave thousands of licon and mcon spacing errors. The unit is now drawn from instances and flattened, so each shared contact is cut once.
- **Dummy gate contacts too close to the strip's diffusion.** The generators centre a device on its outline including the gate contact, so a device contacted on one side has its diffusion 0.155 um off its origin, and the dummies sat 0.31 um out of line with their strips (licon.14, poly.4). Every device is now placed by its diffusion centre.
- **Latch-up rule LU.2 failed in the middle of the row.** The pairs and upper tails were more than 15 um from the guard ring, because the row is about 40 um tall. A substrate tap now runs the length of the row under vhp and vhn and joins the ring at both ends.
- **Guard ring mcon and metal 1 broke the rules at the corners.** With full via coverage the ring's four mcon strips met at the corners (mcon.2, m1.1). The strips now cover 99 % of the long sides and 90 % of the short ones, and the continuous li ring joins them.
- **Edits to the script did not reach the GDS.** Magic reads a cell from the working folder when a .mag of that name is there, so each run painted over the previous layout. The make target empties build/layout before every run.
- **DC sweep of the extracted array took 3 s a point.** ngspice needed gmin stepping at every point of the sweep, so the four corners would have taken about four hours. The testbench now ramps the input over 2 us in a transient, which takes under a minute a corner and lags by about 0.1 mV.

## Quantiser layout

- **Generator heads hid most of a ladder segment's resistance.** The kit's res_generic_po generator puts one row of contacts 1.9 um from the body at each head, which adds about 58 ohm of poly and contact to a 19.5 ohm segment that neither the model nor a capacitance-only extraction sees (Magic's resistance extraction gave each string 0.18 mA against 0.8 mA). Each string is now one poly strip 26.8 um tall, contacted only at the taps and the ends, with every segment 26.8 by 10.83 um.
- **The ladder's guard ring came out at twice its size.** sky130::guard_ring records its outline from the box in the current snap units, so with no generator called before it the boundary doubled and the area read 125,066 um2. The script sets `snap internal` before the ring.
- **A vector named ne stopped the ladder deck.** ne is an operator in ngspice's control language, so the deck's vectors have whole names.
- **The extracted preamp2 settles twice as far from its final value at ss_cold as its schematic.** The latch's reset at the start of hold kicks the preamp2 outputs by about 7 mV, and the drawn wiring adds to the output capacitance that recovers from it, so a full-LSB step is 0.53 % from its final value at the decision against 0.29 % on the schematic. The output wiring is kept short and alike on both sides, and the row allows 1 %, 0.01 LSB of threshold shift.
- **The clock pulled the latch threshold 2 mV off.** The two cross-coupling tracks sat at different heights, so only the upper one faced the clock line and took 0.14 fF more of it. outa and outb are now mirror images with one crossing at the centre, and the clock reaches the tail by two spines at 1.3 um either side of the centre line.
- **34 aF on one output moved the threshold by 2 mV.** The metal 1 that outb takes at the crossing unbalanced the outputs, and lengthening the outb strip by 0.1 um brought the systematic offset under 1 mV at every corner.
- **A large decision shifted the next one by 14 mV at ss_cold.** The drawn output wiring slowed the 0.5 um reset pfets, so a 400 mV decision left the outputs unequal at the next evaluation and 5 mV decisions after it came out wrong. XMra and XMrb are now 1 um, which leaves at most 2.2 mV.
- **The drawn latch is slower than its schematic.** A 400 mV decision takes 0.27 ns to q at the slow corners against 0.185 ns on the schematic, and a 5 mV decision 0.70 ns against 0.41 ns at ss_cold, mostly in the seta, setb and setn wiring. The latch and level shifter still fit the 0.65 ns that the encoder's timing leaves them for a large input.
- **Devices were placed inside themselves.** Reading back the current cell name after loading a generator cell returned the device cell, so the script now names its parent cell explicitly.
