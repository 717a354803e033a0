# Design notes

Each entry is a failure met while building the first converter, with its cause and the fix that went in. Figures are from the schematic at the corner named.

## Track-and-hold

- **Transmission-gate input switch too weak.** An lvt gate of W 100/200 um was 50 ohm mid-range at ss_cold and gave HD3 of -38 dBc with a full scale 0.4 LSB long. Reaching 20 ohm that way needs about 1000 um of gate and 1 pC of channel charge. The input switch is now a bootstrapped lvt NMOS whose p-well follows the input.
- **Slow bootstrap turn-on.** The bootstrap capacitor's bottom plate floated at the start of track and fell to -0.4 V, so the switch took about 1 ns to close. The bottom plate is now held at ground until three gates after ck rises, and xg and xi were widened.
- **Bottom-plate dummies moved the common mode.** Half-size PMOS dummies pulled the held common mode down 31 mV, because vcm absorbs most of the bottom-plate switch charge, and they added 0.1 pF to Cp. They were removed.
- **Forward-biased hold-switch wells.** Wells tied to the top plates conducted in track, when the plates are up to 0.7 V apart, and gave HD2 of -42 dBc at ff_hot. The wells now sit on the rails.
- **Common-mode spread over corners.** A PMOS-heavy hold switch spread the held common mode by 26 mV. The hold switch is now mostly NMOS, so its charge tracks the input switches, and a 22 fF capacitor driven by a falling clock edge removes the rest.
- **Bench artefact at -FS.** Power-up samples and a DC step inside the measured hold made the held common mode look asymmetric. The bench now runs three warm-up cycles and reads the second-to-last sample of each level.

## Bias

- **Slow release (116 ns).** The first boost mirrored the core PMOS line and hung about 1 pF of gate on it. The boost slices are now fed from ngate through their own short PMOS diode.
- **300 ns start-up at ss_cold.** The kick device shorted pgate to ngate, which held the loop in a low-current state. The kick now pulls pgate to ground and is cleared by ngate.
- **Tail current 12 % high during boost.** The extra diodes were switched in their drain path and the switch dropped voltage. They are now switched at the source with full gate drive and widened to W = 28 um.
- **Numerical ripple in the release figure.** Trapezoidal integration of the capacitive currents gave 0.6 % ripple on the tail current, which upset the 1 % release figure. The bias testbench uses Gear integration.

## Latch and level shifter

- **Hysteresis from the SR latch.** Every +30 mV decision came out wrong because a NAND SR latch loaded the two StrongARM outputs differently depending on its state (more than 30 mV of hysteresis). Matched inverters now sit between the StrongARM and the output latch.
- **Power-down leakage.** One latch drew 0.35 uA at ff_hot, 11 uA over 31 latches. pfet_01v8 at L = 0.15 um leaks about 52 nA/um at ff_hot against 2.5 nA/um at L = 0.18 um, so every PMOS that is off in power-down is L = 0.18 um.
- **Slow level-shifter fall at ss_cold (400 ps).** The cross-coupled load was too weak. The load on the falling side is wider (W = 3 um against 1 um) and so is the input inverter.

## Encoder

- **All codes read 0 in co-simulation.** With one 33-bit input vector, the vlnggen shim set bits with a plain int shift, so bits 31 and 32 overwrote each other. The wrapper now takes two vectors (2 and 31 bits) and a testbench checks the bit order.
- **vlnggen exits 0 when Verilator fails.** A comment starting with "Verilator" was read as a pragma and the library was never written. The make target now removes the library first and fails when it is missing afterwards.
- **Setup missed by 0.68 ns at ss_n40C_1v60.** The synthesis speed script built the Gray OR trees from or4_1 cells (1.3 ns each there). ABC_AREA = 1 gives +0.45 ns of slack.
- **rst_n removal missed by 0.27 ns.** One buf_4 drove 36 RESET_B pins with a 0.87 ns edge. set_max_transition 0.4 and set_max_fanout 10 fixed it.
- **Reset test blind to one register.** With the clock running during reset, a missing reset on gray_q was not seen. The test now also asserts reset with the clock stopped and checks every edge after release.

## Converter

- **Benches too slow.** A transient step of 10 ps capped ngspice's internal step, and 80 ns of the whole converter took over 9 CPU-minutes. The benches now give a 100 ps step and leave the step to the truncation-error control, about 3 CPU-seconds per ns at tt.
- **Operating points on every DC point.** With the latches attached, each point of the PSR bench's DC sweep needed gmin stepping and six samples took eight minutes. The PSR bench has no latches (they load nothing at 10 MHz) and finds the mid-scale threshold from two operating points.
- **Full scale wider than planned.** With the real array as its load the T/H gain is about 0.64, not the 0.70 that the T/H testbench gives with its stand-in load, because the 39 input devices of each side add more capacitance than the stand-in. The ramp first spanned 1.52 V and barely reached the end codes. The ramp now spans 1.70 V (4.1 samples per code) and the sine peak is 0.86 V.
- **Power-down figure read as failed.** A `.meas ... param=` card is evaluated a second time when the control block runs the analysis, and fails there, so ngspice printed the figure once as a number and once as failed. The power and powerdown testbenches now measure mean currents and voltages only, and murflash.measure forms the figures.
- **CI far over its time aim.** Under a full load of eight runs on eight cores each ngspice run is about 2.5 times slower than alone (the kit's model set is large and the runs are limited by memory traffic). A whole-converter ramp of 507 ns then takes about 70 CPU-minutes, so CI takes about 80 minutes against an aim of 30. The cure is fewer devices in the repeated channel (the latch has 26 transistors and each level shifter 8) and shorter records.
- **Power testbench too long for CI.** With the encoder as 107 kit cells (about 1,300 transistors) beside the converter, 40 clock cycles took about an hour of CPU even alone. The testbench now averages over 10 cycles after a 10 ns settling time, which covers 4.6 periods of the input sine.
