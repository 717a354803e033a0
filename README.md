# murflash

murflash is a 5-bit, 300 MS/s flash ADC hard macro on SKY130 for the receive path of an optical-link chip. It digitises the equalised PAM4 eye for the DSP's adaptation loops. A bottom-plate track-and-hold feeds an array of four-input preamplifiers whose outputs are joined by a resistive averaging network, a second preamplifier per code, a StrongARM latch with an output latch per code, and a registered thermometer-to-Gray-to-binary encoder in SystemVerilog.

The datasheet, doc/datasheet.md, gives the pins, the operating conditions, every row with its worst figure, the power by block and the figure of merit, all generated from the last full sign-off run.

```
 vinp,vinn -->[ T/H ]--vhp,vhn (crossed)--> [ array: 31 + 2x4 averaging units ] --> [ preamp2 x31 ] --> [ StrongARM + SR x31 ] --LS--> t[30:0] --> [ encoder ] --> code[4:0]
 vcm ---------^                                ^ 78 taps                                                  ^ clk_latch                                ^ clk_dig
 vrefh,vrefl --> [ ladder: two res_generic_po strings of 40 segments ]       array, ladder, preamp2, latch and LS drawn
 clk --> [ clockgen ] --> phi1, phi1e, clk_latch, clk_dig --LS--> VDDD
 pd --LS--> [ beta-multiplier bias, start-up, boost ] --> nbias to every tail; latch_reset holds every output latch reset in power-down and, after pd falls, until the tails are up
```

## Results

Figures from `signoff run signoff/murflash.toml` through `.ci/run` on a clean clone of commit 405181e with ../shared beside it (the CI rehearsal), except where the run column says otherwise. That run ended SIGNOFF OPEN: every row is met except tha_device_voltage, which is listed as out of reach with its attempts, and latch_track_margin, which is open with two attempts. Every bench simulates the capacitance extraction of each drawn block that it holds (array, ladder, preamp2, latch and level shifter, with joined fingers), and the T/H, clock generator and bias are schematics with junction areas and estimated wire loads. Mismatch rows hold six fixed-seed samples at each of the four locked corners (tt, ss_cold, ss_hot, ff_hot).

| row | limit | worst figure | where | source | run |
|---|---|---|---|---|---|
| ramp_codes_typical (missing codes) | 0 | 0 (code error 1) | tt | extracted quantiser, encoder in d_cosim | CI |
| sine_codes_typical (missing codes) | 0 | 0 (128 samples, 59 cycles, at least 2 hits a code) | tt | extracted quantiser, encoder in d_cosim | CI |
| no_missing_code | 0 at every corner | 0 at every corner, at least 4 hits a code | all four | extracted quantiser | CI |
| dnl | 0.5 LSB | 0.33 LSB | ff_hot sample 3 | extracted quantiser, DC sweep and latch bisection | CI |
| inl | 0.6 LSB | 0.37 LSB | ss_cold sample 2 | extracted quantiser | CI |
| sndr | 27 dB min | 30.49 dB (30.49 to 31.15 over the 24 samples) | ss_cold sample 3 | model, parameters from same-corner block runs of each sample, comparator noise an estimate | CI |
| model_thresholds | 0.15 LSB | 0.10 LSB (bins of 0.05 LSB) | tt | model against the clocked converter, extracted quantiser | CI |
| psr | 40 dB min | 67.3 dB | ss_cold sample 2 | extracted array and preamp2, AC | CI |
| wakeup | 100 ns | 43.3 ns | ss_hot | extracted quantiser | CI |
| powerdown_current | 10 uA | 7.44 uA | ff_hot | extracted quantiser, encoder cells | CI |
| power | 40 mW | 24.8 mW (VDDA 22.5) | tt | extracted quantiser, encoder cells | CI |
| bias_startup_release | 100 ns | 43.3 ns | ss_cold | schematic | CI |
| bias_startup_ramp | 0.99 min | 0.9995 | ss_cold | schematic | CI |
| encoder_bench (failures) | 0 | 0 | | RTL with reset synchroniser, Verilator | CI |
| encoder_reset (unknown bits) | 0 | 0 | | RTL with reset synchroniser, Icarus | CI |
| encoder_setup_slack | 0 ns min | +0.457 ns | ss_n40C_1v60, 5 % derate | routed netlist | CI |
| encoder_hold_slack | 0 ns min | +0.161 ns | ff_n40C_1v95, 5 % derate | routed netlist | CI |
| encoder_route (violations) | 0 | 0 | | routed netlist | CI |
| sndr_stretch (stretch) | 29 dB min | 30.49 dB | ss_cold sample 3 | model | CI |
| no_missing_code_400 (stretch) | 0 | 0 in simulation, but the encoder misses 2.5 ns by 0.373 ns at ss_n40C_1v60, so the mode fails | ss_cold, ss_hot | extracted array, encoder in d_cosim, routed encoder netlist | make ramp400 on 03cbaa4, outside CI |

The design's own rows, held at every corner:

| row | limit | worst figure | where |
|---|---|---|---|
| ramp_code_error | 1 code | 1 | every corner |
| ramp_inl_fit (best-fit INL at the pins) | 0.3 LSB | 0.252 LSB (tt 0.188, ss_cold 0.192, ff_hot 0.183), each threshold read to within about 0.12 LSB | ss_hot |
| wakeup_final_code | 1 code | 0 | every corner |
| wakeup_stray_codes | 0 codes | 0 | every corner |
| wakeup_entry_codes | 0 codes | 0 | every corner |
| bias_entry_reset_lead (reset up before the tails lose a tenth) | 0 ps min | 240 ps (240 to 380 over the corners) | tt |
| tha_common_mode | 30 mV | 17.5 mV | ss_cold |
| tha_hd3 | -40 dBc | -44.8 dBc | ss_cold, 136 MHz through 50 ohm |
| tha_step_settling | 0.1 LSB | 0.096 LSB | ss_hot |
| tha_device_voltage | 1.98 V | 2.032 V, missed, out of reach after four recorded attempts | ff_hot |
| clock_sampling_order (gb before ck and ckb) | 0 ps min | 45 ps | ff_hot |
| clock_hold_after_bottom (hold switch on after the bottom-plate switches are off, at their own levels) | 0 to 300 ps | 120 to 238 ps | ff_hot, ss_cold |
| clock_hold_release (g2n after gb and ck) | 100 to 500 ps | 181 to 298 ps | ff_hot, ss_cold |
| latch_track_margin (regeneration before the next track reverses the input) | 0 ps min | -381 ps (tt -109, ss_cold +119, ff_hot +146), missed, open with two recorded attempts | ss_hot |
| lshift_delay_apart | 400 ps | 271 ps | ss_cold |
| bias_tail_current_* (six samples, each corner's own window) | within 10 % | 85.3 to 89.6 uA at tt, 61.1 to 64.7 at ss_cold, 78.9 to 82.5 at ss_hot, 122.6 to 127.9 at ff_hot | each corner |
| latch_decisions | 0 | 0 | every corner |

The ramp decks run without ngspice's device bypass, which moved the last threshold of the ss_hot ramp in an earlier rehearsal. Every converter deck reads its input at the sources, ahead of the 50 ohm resistors, because at the slow corners the pins have not recovered from the track start's kickback by the sampling edge and read up to 3 % low, which had narrowed the ramp's full scale against DC levels (R26).

The SNDR comes from the error and noise model (murflash/model.py), which the model testbench (murflash/modelbench.py) runs once for every sample and corner. Each run simulates its own seed's DC thresholds (array and second-preamplifier sweep, latch bisection), a short T/H run with the array as its load, the settling of the array and second preamplifiers at the latch decision and .noise of one channel, and the model quantises a coherent 4096-point sine at 139.97 MHz, 0.5 dB below the corner's own full scale, with 1 ps rms jitter. The threshold errors of each sample (mismatch and settling) set most of the loss. At ss_cold sample 3, the worst run, a quantiser with the same end thresholds reads 31.50 dB, its own thresholds alone 31.00 dB, the T/H's gain and distortion alone 31.26 dB, and jitter, the comparator noise (0.35 to 0.47 mV rms at the array over the runs, an estimate from .noise) and the 4kTR ladder noise (under 0.08 mV) each cost under 0.01 dB (`python3 -m murflash.model blocks.json` on that run's block results). At tt without mismatch the testbench checks the model's thresholds against the clocked converter on transistors at 300 MS/s, one input level at a time, and every channel agrees within 0.10 LSB.

The output latches are held reset by the bias's latch_reset line in power-down and until a replica tail unit on nbias carries about 70 % of its final current, so every code reads the power-down code 0 until the first right code. On entry pd sets latch_reset directly, and the bias's power-down switches take pd three slow inverters later, so the latches are reset before the tails fall and pd may rise at any phase of a running clock. The encoder's reset is asserted at once and released through two flops on clk_dig, so rst_n needs no timing from the chip.

The converter's own full scale, from the end thresholds of the CI ramps (`ramp.full_scale_vpp`), is 1.84 Vpp at tt, 1.75 Vpp at ss_cold, 1.78 Vpp at ss_hot and 1.98 Vpp at ff_hot, within 2 % of the model's full scale from each mismatch sample's DC thresholds (1.72 to 1.76 Vpp at ss_cold). Before the decks read the input at the sources, the ramps put it at 1.68 Vpp at ss_cold and 1.74 Vpp at ss_hot. The ramp spans 2.10 V in 156 steps and 160 samples are read from it (the first two of each part hold the reset code and are left out), which gives about four samples a code, so each threshold is read to within about 0.12 LSB. The sine peaks at 1.0 V, slightly above full scale at tt, so that every code is reached.

`make plots` draws the plots below, and the datasheet's, from the last full run. Each title names the corner and sample that it shows.

![Ramp at typical](doc/ramp_tt.png)
![DNL and INL of the worst mismatch sample](doc/linearity_worst.png)
![Model spectrum at the worst corner and sample](doc/model_spectrum.png)

## Design

Every analog block is a hand-written SPICE subcircuit in cells/, and cells/adc.spice joins them into `adc_analog`. The array, the ladder, preamp2, the latch and the level shifter are also drawn, each by a Magic script from the kit's device generators (layout/), and every testbench that holds a drawn block simulates its capacitance extraction, with the parallel fingers that Magic writes one by one joined into one device each (scripts/merge_fingers.py). The schematics are written with the fingers as drawn (w and nf on one line), because two drawn 4 um fingers carry about 7 % less current than one 8 um device in the kit's models. Testbenches place the encoder beside it, either as its Verilator model through ngspice's d_cosim or as its Yosys netlist on the kit's sky130_fd_sc_hd cells where supply current counts.

### Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines (`signoff help`). It is a tool this project needs but does not contain. `signoff run signoff/murflash.toml` runs every bench at every corner of the locked limits and prints a verdict on its last line, and the configurations of the drawn blocks (array, ladder, preamp2, latch, lshift) hold each to DRC, LVS and rows of its own. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is on the open list, signoff/pending, which CI prints. Magic, netgen and KLayout must be on the path besides ngspice, Yosys, Verilator and Icarus.

```
make             # encoder co-simulation library and cell netlist
make layout      # every drawn block from layout/BLOCK.tcl into build/layout
make extracted   # each drawn block's extraction with its fingers joined, into build/extracted
make test        # pytest, then signoff run on every configuration in signoff/, side by side (CI runs this)
make histogram   # ramp and sine at typical, with the code histogram
make averaging   # averaging calculation and stage sizes
make crossed     # block testbenches at the crossings of the ranges, into doc/crossed_corners.md
make supplies    # power-down and wake-up with VDDA and VDDD apart, into doc/supplies_apart.md
make mismatch    # thresholds over 100 seeds at ss_cold, into doc/mismatch.md
make layout-png  # doc/array_layout.png and doc/quantiser_layout.png
make plots       # the plots of the README and the datasheet from the last full run (build/signoff/murflash)
make datasheet   # the plots, then the tables of figures in doc/datasheet.md from the same run
make slack-report  # encoder flow, then its slack at 3.33 and 2.5 ns into doc/encoder_slack.md
make ramp400     # ramps at 400 MS/s at ss_cold and ss_hot, into doc/ramp400.md
```

## Runs outside CI

- Mismatch (doc/mismatch.md, `make mismatch`): over 100 seeds at ss_cold, with the array, ladder, preamp2 and latch simulated from their joined extractions, the worst DNL is 0.42 LSB and the worst INL 0.42 LSB, so all 100 meet the specification's limits. The record says "schematic" because signoff names a run after its schematic cells, and it also names the extractions that every sample's cells.spice holds.
- Supplies apart (doc/supplies_apart.md, `make supplies`, every quantiser block extracted, run on the state of 405181e): with VDDA and VDDD at 1.62 and 1.98 V both ways, at ff_hot and ss_cold, every wake-up holds the power-down code 0 until the code is right, wakes within 26.7 to 40.0 ns and reads no code after the entry other than 0 and the awake code. The power-down current is 3.46 uA at ff_hot with VDDA at 1.62 V, but the power-down deck with VDDA at 1.98 V and VDDD at 1.62 V found no operating point (timestep too small in ngspice's transient fallback), so that case is unmeasured and listed under op_transient_fallback in signoff/pending.
- Crossed corners (doc/crossed_corners.md, `make crossed`): every block row held at the six crossings except tha_device_voltage (2.07 to 2.11 V wherever VDDA is 1.98 V at the slow corner) and tha_common_mode (31.6 mV at ss_cold_hv), both listed in signoff/pending. This record was also committed in bee90f5, before the quantiser was drawn, and was not run again.
- 400 MS/s (doc/ramp400.md, `make ramp400`): the ramps at 2.5 ns read no missing code at ss_cold and ss_hot, and the encoder misses 2.5 ns by 0.373 ns at the slow Liberty corner (doc/encoder_slack.md), so the mode needs one more register stage in the encoder. The ramps were committed in 03cbaa4, before the quantiser was drawn, and were not run again.

## Layout

Every analog block of the quantiser is drawn, each by its own short Magic script under layout/ from the kit's device generators, and each has its own sign-off configuration (signoff/BLOCK.toml, kind analog) with zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, a capacitance extraction and rows of its own at the four corners. The converter's configuration gives each drawn block its extraction, with the parallel fingers joined, so every testbench that holds a drawn block simulates it as drawn. The T/H, the clock generator and the bias are still schematics with junction areas and estimated wire loads, and the top level keeps its route loads on the shared lines until the macro is assembled.

The ladder lies along the array's bottom edge and a column of preamp2, latch and level shifter stands over each of the 31 channel outputs, at the array's unit pitch of 11 um. Each column cell takes its inputs on metal 3 at fixed x from the cell's left edge and runs its supplies and shared lines across its full width, so neighbouring columns join by abutment. The picture places the blocks as they will be assembled, with each column mirrored to face the array (`make layout-png`).

![Quantiser layout](doc/quantiser_layout.png)

| block | size (um) | area (um2) | drawn devices | matching | own rows |
|---|---|---|---|---|---|
| array | 436 x 41 | 17,885 | 1,092 transistors, 154 resistors | each pair eight fingers of 3.75 / 0.65 um in AABBBBAA with a dummy gate at each end, the two pairs of a unit on its centre line, all resistors res_high_po of 0.69 um, vertical | array_gain, array_edge_error |
| ladder | 454 x 70 | 31,795 | 80 res_generic_po | each string one poly strip 26.8 um tall, tapped by a contact column at every unit pitch, so every segment is 26.8 x 10.83 um with the same wiring | ladder_tap_error, ladder_kick_recovery |
| preamp2 | 11 x 29 | 319 | 14 transistors, 2 resistors | input pair in eight fingers of 2.5 / 0.45 um in AABBBBAA with end dummies, tail in two 4 um fingers as the array's, loads side by side | preamp2_gain, preamp2_settling |
| latch | 11 x 25.9 | 285 | 26 transistors | input, cross-coupled and reset pairs and the output gates mirrored about the centre line, outa and outb drawn as mirror images with one crossing | latch_resolve, latch_small_decisions |
| lshift | 11 x 19.8 | 218 | 8 transistors | separate n-wells for the two supplies | lshift_apart_delay |

The ladder's segments are whole poly strips because the kit's res_generic_po generator puts a row of contacts 1.9 um from the body at each head, which added about 58 ohm of poly and contact to each 19.5 ohm segment that neither the model nor a capacitance extraction sees. Magic extracts no capacitance under the resistor layer, so the converter's testbenches miss about 32 fF a tap of the ladder's poly bodies; the ladder's own kick row adds it, and the item is open in signoff/pending.

Each drawn block has a planted layout slip that its LVS catches: an averaging resistor on the wrong output line (array), the n taps' lines stopping over the p string (ladder), outn's load on the outp drain bus (preamp2) and the StrongARM's cross-coupled gates on their own drains (latch).

![Array layout](doc/array_layout.png)

## Testbenches

Each ngspice run is one thread. Every simulation runs with the KLU solver and without gmin stepping, and with device bypass unless its deck turns it off (signoff/murflash.toml): bypass ran a 30 ns converter transient three times faster with the same time points and codes. The ramp decks, the model's clocked check and its T/H and settling decks turn bypass off, because it moved the ramp's last threshold at ss_hot and the T/H's fitted terms (the clocked check at tt read the same 0.10 LSB without it, outside CI, for 14 % more CPU), and every deck takes a hundred source steps to its operating point, as ten left the tt ramp's second part and a model T/H deck at ss_cold in ngspice's transient operating point (doc/notes.md). Where source stepping still fails, the transient operating point starts from a .nodeset of the bias's running values in cells/bias.spice, without which a T/H deck with the drawn latches stalled there for over 20 minutes. The model's .noise deck uses the sparse solver, which .noise needs. Wherever the encoder runs in d_cosim, ngspice sets trtol to 1, as it does beside any XSPICE device, and the converter decks keep that: trtol 3 ran a ramp about 22 % faster but moved codes at code edges. Each converter run holds about 1.3 GB. The minutes below are those of the CI rehearsal of 405181e on this machine (8 cores of an Intel Xeon at 2.0 GHz, 23 GB), taken from the first and last file that signoff wrote in each run's folder (`python3 scripts/bench_minutes.py build/signoff/murflash`), so they are wall minutes under load. The ramp, the sine and the model's clocked check run as two parts side by side, so up to 13 ngspice runs share the 8 cores for the first 20 minutes. The ramp, sine and model commands print the CPU time of their ngspice runs (`cpu_minutes`), which the last column gives for them; for the other benches it gives the wall minutes.

| testbench | rows | runs | wall minutes a run | CPU minutes |
|---|---|---|---|---|
| ramp | ramp_codes_typical, no_missing_code, ramp_code_error, ramp_inl_fit | 4 corners x 2 parts | 18.4 to 19.3 | 93 (22 to 24 a corner) |
| model | sndr, sndr_stretch, model_thresholds | 4 corners x 6 samples, and tt without mismatch | 1.3 to 8.6 (8.6 with the clocked check) | 43 (1.0 to 1.3 a sample, 14.5 for the run with the clocked check) |
| sine | sine_codes_typical | tt, 2 parts | 14.6 to 14.8 | 18 |
| tha | tha_common_mode, tha_hd3, tha_step_settling, tha_device_voltage, latch_track_margin | 4 corners | 6.3 to 7.1 | 27 or less |
| thresholds | dnl, inl | 4 corners x 6 samples | 0.7 to 1.0 | 20 or less |
| wakeup | wakeup, wakeup_final_code, wakeup_stray_codes, wakeup_entry_codes | 4 corners | 3.5 to 3.8 | 15 or less |
| clockgen | clock_sampling_order, clock_hold_after_bottom, clock_hold_release | 4 corners | 1.5 to 1.8 | 6 or less |
| psr | psr | 4 corners x 6 samples | 0.1 to 0.2 | 4 or less |
| power | power | tt | 2.7 | 3 or less |
| flow | encoder_setup_slack, encoder_hold_slack, encoder_route | once | 2.6 | 3 |
| powerdown | powerdown_current | ff_hot | 1.5 | 2 or less |
| bias | bias_startup_release, bias_startup_ramp, bias_tail_current_*, bias_entry_reset_lead | 4 corners x 7 runs | under 0.1 | 1 |
| latch, lshift | latch_decisions, lshift_delay_apart | 4 and 2 runs | 0.1 or less | under 1 |
| encoder | encoder_bench, encoder_reset | once | 0.3 | under 1 |
| all | | 133 runs | | 313 or less |
| drawn blocks (signoff/array.toml, ladder, preamp2, latch, lshift) | each block's own rows, with DRC, LVS, extraction and its planted fault | 4 corners each | | beside the converter's configuration; the array's takes longest (DRC 53 s, rows 177 s) |

The whole CI rehearsal of 405181e took 2205 s (37 minutes) on this machine's 8 cores, within the budget of 50 minutes and over the aim of 30. signoff runs the command benches (ramp, sine, model, thresholds) first, for about 22 minutes, and then the decks, of which the T/H testbench with its 31 latches and level shifters is the longest, and the three planted faults of the converter took 330 s. The rehearsal of b368f6f, before the bias carried its nodeset, stalled in the T/H deck at tt for over 20 minutes (doc/notes.md). The aim is listed in signoff/pending.

## Ports

| pin | direction | domain | function |
|---|---|---|---|
| vinp, vinn | input | analog | differential input, common mode 0.9 V, full scale 1.83 Vpp at tt (1.68 to 1.98 Vpp over the four corners), read from the ramp's end thresholds (1 Vpp at the array over a T/H gain of about 0.54) |
| vcm | input | analog | 1.25 V, bottom plates of the T/H and array input common mode |
| vrefh, vrefl | input | analog | 1.5625 V and 0.9375 V, ladder ends (vcm plus and minus 20 steps of 15.625 mV) |
| clk | input | VDDA | sample clock, 300 MHz, 50 % duty, falling edge samples |
| pd | input | VDDD | power-down, active high |
| rst_n | input | VDDD | encoder reset, active low and asynchronous: asserting it clears every register at once, and the registers leave reset on the second rising edge of clk_dig after it rises |
| code[4:0] | output | VDDD | binary code, registered, three clk_dig cycles after the sample |
| vdda, vddd, vss | supply | | 1.62 to 1.98 V each, one ground |

A positive input difference gives a high code. The T/H inverts, so its outputs cross into the array.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | analog blocks, one subcircuit per file, and the top level adc.spice |
| layout/ | Magic scripts of the drawn blocks (array, ladder, preamp2, latch, lshift) |
| rtl/ | encoder and its co-simulation wrapper |
| benches/ | ngspice testbenches, one per row of the limits |
| murflash/ | error and noise model and its testbench, averaging calculation, measurements, threshold search, the ramp and sine run as parts side by side, spectrum helpers |
| tb/, flow/ | encoder testbench and reset test, OpenROAD flow on sky130hd |
| signoff/ | sign-off configurations (murflash.toml and one for each drawn block), the copy of the locked limits, open items, the crossed corners in signoff/crossed/ and the 400 MS/s ramps in signoff/stretch/ |
| doc/ | datasheet, averaging calculation record, design review, design notes, records of the runs outside CI, and the attempt records of the out-of-reach row |
| scripts/ | encoder netlist and synthesis, finger joining of the extractions, layout pictures, plots, datasheet tables, slack report, run records and bench minutes |
| tests/ | pytest for the Python code, test cases |
