# murflash datasheet

murflash is a 5-bit, 300 MS/s flash ADC hard macro on SKY130. It digitises the equalised PAM4 eye of an optical-link receiver for the DSP's adaptation loops. A bottom-plate track-and-hold samples the differential input, an array of four-input preamplifiers joined by a resistive averaging network compares it with 31 taps of a resistor ladder, and a second preamplifier and a StrongARM latch at each code decide. A registered encoder turns the thermometer code into a 5-bit binary code. There is no trim.

## Block diagram

```
 vinp,vinn -->[ T/H ]--vhp,vhn (crossed)--> [ array: 31 + 2x4 averaging units ] --> [ preamp2 x31 ] --> [ StrongARM + SR x31 ] --LS--> t[30:0] --> [ encoder ] --> code[4:0]
 vcm ---------^                                ^ 78 taps                                                  ^ clk_latch                                ^ clk_dig
 vrefh,vrefl --> [ ladder: two res_generic_po strings of 40 segments ]       array, ladder, preamp2, latch and LS drawn
 clk --> [ clockgen ] --> phi1, phi1e, clk_latch, clk_dig --LS--> VDDD
 pd --LS--> [ beta-multiplier bias, start-up, boost ] --> nbias to every tail; latch_reset holds every output latch reset in power-down and, after pd falls, until the tails are up
```

The analog blocks run on VDDA and the encoder on VDDD. A level shifter (LS) moves each latch output and clk_dig from VDDA to VDDD, and pd from VDDD to VDDA. The quantiser is drawn: the array (436 x 41 um with its guard ring, 17,885 um2), the ladder along its bottom edge (454 x 70 um, 31,795 um2) and a column over each of the 31 channel outputs of preamp2 (11 x 29 um, 319 um2), latch (11 x 25.9 um, 285 um2) and level shifter (11 x 19.8 um, 218 um2), about 75,000 um2 together. The T/H, the clock generator, the bias and the encoder are not drawn yet, so the macro has no area figure yet.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vinp, vinn | input | analog | differential input, common mode 0.9 V, full scale in the table of corners below |
| vcm | input | analog | 1.25 V, bottom plates of the T/H and common mode of the array input |
| vrefh, vrefl | input | analog | 1.5625 V and 0.9375 V, the ladder ends (vcm plus and minus 20 steps of 15.625 mV) |
| clk | input | VDDA | sample clock, 300 MHz, 50 % duty, rail to rail, the falling edge samples |
| pd | input | VDDD | power-down, active high |
| rst_n | input | VDDD | encoder reset, active low |
| code[4:0] | output | VDDD | binary code, registered, three clk_dig cycles after the sample |
| vdda, vddd | supply | | analog and digital supplies |
| vss | supply | | one ground for both |

A positive input difference gives a high code, and the code is offset binary (code 0 at the negative end of the range). The T/H inverts, so its outputs cross into the array.

## Operating conditions

| quantity | value |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V each, independent of each other |
| temperature | -20 to 85 C |
| sample rate | 300 MS/s, clk at 50 % duty |
| input common mode | 0.9 V |
| vcm | 1.25 V |
| vrefh, vrefl | 1.5625 V and 0.9375 V, so one LSB is 31.25 mV differential at the array |
| input source | 50 ohm on each side, as in every testbench |

The full scale at the pins is 1 Vpp at the array divided by the T/H gain, so it moves with the corner. The table below gives it for each locked corner, from the end thresholds of that corner's whole-converter ramp (32 codes over the span of the 30 steps between the first and last threshold), with the input read at the source. The model's own full scale, from each sample's thresholds referred to the pins through the T/H's DC gain, cubic term and memory, agrees with it within 2 % at every corner, and the model's sine is set 0.5 dB under that figure.

<!-- BEGIN conditions -->
| corner | process | VDDA | VDDD | temperature | resistors and capacitors | input full scale |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 V | 1.8 V | 27 C | typical | 1.84 Vpp |
| ss_cold | ss | 1.62 V | 1.62 V | -20 C | high | 1.75 Vpp |
| ss_hot | ss | 1.62 V | 1.62 V | 85 C | high | 1.78 Vpp |
| ff_hot | ff | 1.98 V | 1.98 V | 85 C | low | 1.98 Vpp |
<!-- END conditions -->

### Driving the input

Each track phase starts from a zero difference, because the hold switch, which shorts the top plates of the sampling capacitors in hold, stays on for 0.18 to 0.30 ns after the input switches close. The driver therefore sees the discharged capacitors, and for that time a short between vinp and vinn, at the start of every track phase. In the T/H testbench at tt the pins dip from 1.14 to 0.58 V differential. The held sample is not affected as long as the source settles within the track phase, which the T/H rows check with 50 ohm on each side. Every input level in this note is the source's own level, which is also the level the pins settle to. At the sampling edge the pins of a 50 ohm source are still up to 3 % under it at the slow corners, so a full scale read at the pins at that instant is narrower than the converter's.

### Power-down, wake-up and reset

With pd high every tail is off and every output latch is held reset, and the code reads 0. pd may rise or fall at any phase of clk, with the clock running. On entry pd sets the latch reset directly, 0.24 to 0.38 ns before the tails have lost a tenth of their current (bias testbench, every corner, schematic), so no latch decides on falling tails. The samples decided after pd rises read 0, and the ones before it read their own codes; the wake-up testbench enters power-down 0.6 ns before a rising clock edge and reads no other code at any corner (row wakeup_entry_codes). The clock should then be stopped low, as the power-down current is specified that way, and restarted before or after pd falls. After pd falls, the bias holds the latches reset until a replica tail carries about 70 % of its final current, so the code stays at 0 until it is right. The row wakeup_stray_codes holds this at every corner, and the record of runs with VDDA and VDDD at opposite ends of their range (`make supplies`, at ff_hot and ss_cold) found no stray code either. pd must be held high while VDDA and VDDD ramp up and released once they are up. With pd low through a fast supply ramp the bias can start late and release the latches before the tails are up, and the code then reads values other than 0 until the bias is up.

rst_n clears every encoder register at once. Its release passes through two flops on clk_dig (the inverse of clk), so rst_n needs no timing from the chip. The registers leave reset on the second rising edge of clk_dig after rst_n rises, the input register first samples t on the third, and the code of that sample appears two edges later.

## Performance

Every figure below is generated by `make datasheet` from a full `signoff run signoff/murflash.toml`, named by its commit. Each row gives its worst value over the corners and fixed-seed mismatch samples at which it is held, with the corner or sample where it occurs and the run folder under the run's spec/ that produced it. The source column says what was simulated:
- extracted, with the drawn blocks that the bench holds: each is simulated from its capacitance extraction with the parallel fingers joined, and every other block (T/H, clock generator, bias) as its schematic with junction areas and estimated wire loads. signoff labels these rows "schematic", because some of their cells are, so the label is taken from the netlist that the run read.
- schematic: the bench holds no drawn block.
- model: the error and noise model, with parameters from block runs of the same corner and mismatch sample. Its comparator noise is an estimate from .noise.
- RTL and routed netlist: the encoder's self-checking bench and reset test, and its stock OpenROAD flow.

A row that is not met, or not built yet, says so in its status with the reason from the list of open items.

<!-- BEGIN run -->
Figures from a full signoff run of commit 405181e (signoff 1.6c, verdict OPEN), whose 26 tracked inputs are those of that commit. The 11 build products that it read (such as the layouts and their extractions) were not compared.
<!-- END run -->

### Specification

<!-- BEGIN specification -->
| row | limit | worst figure | where | source | run | status |
|---|---|---|---|---|---|---|
| ramp_codes_typical | at most 0 codes | 0 codes | tt | extracted ladder, array, preamp2, latch, lshift | ramp/tt | met |
| sine_codes_typical | at most 0 codes | 0 codes | tt | extracted ladder, array, preamp2, latch, lshift | sine/tt | met |
| no_missing_code | at most 0 codes | 0 codes | tt, worst of 4 | extracted ladder, array, preamp2, latch, lshift | ramp/tt | met |
| no_missing_code_400 | at most 0 codes | not measured |  |  |  | open: ramp400, ramp at 400 MS/s for the stretch row no_missing_code_400: benches/ramp400.sp runs through signoff/stretch/murflash-400.toml (make ramp400), outside CI, because two more whole-converter ramps would take CI past its time; its record (doc/ramp400.md) reads no missing code at ss_cold and ss_hot, but the encoder's netlist misses 2.5 ns by 0.373 ns at the slow corner, so the mode fails |
| dnl | at most 0.5 LSB | 0.3273 LSB | ff_hot sample 3, worst of 24 | extracted ladder, array, preamp2, latch | thresholds/ff_hot_sample_3 | met |
| inl | at most 0.6 LSB | 0.3661 LSB | ss_cold sample 2, worst of 24 | extracted ladder, array, preamp2, latch | thresholds/ss_cold_sample_2 | met |
| sndr | at least 27 dB | 30.49 dB | ss_cold sample 3, worst of 24 | model | model/ss_cold_sample_3 | met |
| sndr_stretch | at least 29 dB | 30.49 dB | ss_cold sample 3, worst of 24 | model | model/ss_cold_sample_3 | stretch, met |
| model_thresholds | at most 0.15 LSB | 0.1 LSB | tt | model | model/tt | met |
| psr | at least 40 dB | 67.28 dB | ss_cold sample 2, worst of 24 | extracted ladder, array, preamp2 | psr/ss_cold_sample_2 | met |
| wakeup | at most 100 ns | 43.34 ns | ss_hot, worst of 4 | extracted lshift, ladder, array, preamp2, latch | wakeup/ss_hot | met |
| powerdown_current | at most 10 uA | 7.441 uA | ff_hot | extracted lshift, ladder, array, preamp2, latch | powerdown/ff_hot | met |
| power | at most 40 mW | 24.77 mW | tt | extracted lshift, ladder, array, preamp2, latch | power/tt | met |
| bias_startup_release | at most 100 ns | 43.31 ns | ss_cold, worst of 4 | schematic | bias/ss_cold | met |
| bias_startup_ramp | at least 0.99 ratio | 0.9995 ratio | ss_cold, worst of 4 | schematic | bias/ss_cold | met |
| encoder_bench | at most 0 vectors | 0 vectors | tt | RTL | encoder/tt | met |
| encoder_reset | at most 0 bits | 0 bits | tt | RTL | encoder/tt | met |
| encoder_setup_slack | at least 0 ns | 0.457 ns | tt | routed netlist | flow/tt | met |
| encoder_hold_slack | at least 0 ns | 0.161 ns | tt | routed netlist | flow/tt | met |
| encoder_route | at most 0 violations | 0 violations | tt | routed netlist | flow/tt | met |
<!-- END specification -->

### Design rows

These rows hold the blocks to what the specification's rows need of them. They are judged in the same run.

<!-- BEGIN design -->
| row | limit | worst figure | where | source | run | status |
|---|---|---|---|---|---|---|
| tha_common_mode | at most 30 mV | 17.51 mV | ss_cold, worst of 4 | extracted ladder, array, preamp2, latch, lshift | tha/ss_cold | met |
| tha_hd3 | at most -40 dBc | -44.81 dBc | ss_cold, worst of 4 | extracted ladder, array, preamp2, latch, lshift | tha/ss_cold | met |
| tha_step_settling | at most 0.1 LSB | 0.09586 LSB | ss_hot, worst of 4 | extracted ladder, array, preamp2, latch, lshift | tha/ss_hot | met |
| tha_device_voltage | at most 1.98 V | 2.032 V | ff_hot, worst of 4 | extracted ladder, array, preamp2, latch, lshift | tha/ff_hot | missed, open: 2.003 V at ff_hot against 1.98 V in the CI rehearsals of d52b307, 2f26499 and b55a28f, and 2.001 V at best (CI run of 344101c, with a 20 fF load on phi2 in the T/H testbench), schematic, and up to 2.11 V at the crossings with VDDA at 1.98 V (make crossed); out of reach after four recorded attempts, each in doc/attempts and named in the row's out_of_reach list: ck rises about 20 mV over VDDA at the start of track, as the rising bottom plates couple into it through xx2, and x in each bootstrap switch follows |
| clock_sampling_order | at least 0 ps | 45.47 ps | ff_hot, worst of 4 | extracted latch, lshift | clockgen/ff_hot | met |
| clock_hold_after_bottom | 0 to 300 ps | 238.1 ps (119.9 to 238.1) | ss_cold, worst of 4 | extracted latch, lshift | clockgen/ss_cold | met |
| latch_track_margin | at least 0 ps | -380.9 ps | ss_hot, worst of 4 | extracted ladder, array, preamp2, latch, lshift | tha/ss_hot | missed, open: -381 ps at ss_hot and -109 ps at tt in the CI rehearsal of a3e1b8e (+119 ps at ss_cold, +146 ps at ff_hot), every quantiser block extracted: a drawn StrongARM with 10 to 20 mV at its inputs, 0.05 to 0.1 LSB at the array, regenerates as late as 0.2 to 0.6 ns after clk_latch, later than the 0.32 to 0.5 ns at which the next track reverses its input, so decisions within about 0.1 LSB of a threshold can be overturned; the worst figure is set by the one decision whose input lies just above the 10 mV counted, so it moves by hundreds of ps when the testbench's sequence moves; with the schematic latch the margin read 108 to 203 ps; two recorded attempts (doc/attempts/latch_track_margin_1_earlier_clk_latch.md: clk_latch 80 ps earlier, -44 ps at ss_hot but ramp_inl_fit 0.311 LSB; doc/attempts/latch_track_margin_2_lighter_output_gates.md: -102 ps at ss_hot); next, a faster drawn latch with a wider cross-coupled pair and less wiring on outa and outb |
| clock_hold_release | 100 to 500 ps | 181.2 ps (181.2 to 298) | ff_hot, worst of 4 | extracted latch, lshift | clockgen/ff_hot | met |
| ramp_code_error | at most 1 codes | 1 codes | tt, worst of 4 | extracted ladder, array, preamp2, latch, lshift | ramp/tt | met |
| ramp_inl_fit | at most 0.3 LSB | 0.252 LSB | ss_hot, worst of 4 | extracted ladder, array, preamp2, latch, lshift | ramp/ss_hot | met |
| wakeup_final_code | at most 1 codes | 0 codes | tt, worst of 4 | extracted lshift, ladder, array, preamp2, latch | wakeup/tt | met |
| wakeup_stray_codes | at most 0 codes | 0 codes | tt, worst of 4 | extracted lshift, ladder, array, preamp2, latch | wakeup/tt | met |
| wakeup_entry_codes | at most 0 codes | 0 codes | tt, worst of 4 | extracted lshift, ladder, array, preamp2, latch | wakeup/tt | met |
| bias_entry_reset_lead | at least 0 ps | 240 ps | tt, worst of 4 | schematic | bias/tt | met |
| bias_tail_current_tt | 77 to 95 uA | 89.57 uA (85.25 to 89.57) | tt sample 5, worst of 6 | schematic | bias/tt_sample_5 | met |
| bias_tail_current_ss_cold | 55 to 68 uA | 64.68 uA (61.12 to 64.68) | ss_cold sample 5, worst of 6 | schematic | bias/ss_cold_sample_5 | met |
| bias_tail_current_ss_hot | 71 to 87 uA | 82.47 uA (78.89 to 82.47) | ss_hot sample 5, worst of 6 | schematic | bias/ss_hot_sample_5 | met |
| bias_tail_current_ff_hot | 111 to 137 uA | 127.9 uA (122.6 to 127.9) | ff_hot sample 5, worst of 6 | schematic | bias/ff_hot_sample_5 | met |
| lshift_delay_apart | at most 400 ps | 271.5 ps | ss_cold, worst of 2 | extracted lshift | lshift/ss_cold | met |
| latch_decisions | at most 0 decisions | 0 decisions | tt, worst of 4 | extracted latch, lshift | latch/tt | met |
<!-- END design -->

## Dynamic performance

SNDR near Nyquist comes from the error and noise model (murflash/model.py), run once for each fixed-seed mismatch sample at each corner by the model testbench. Each run simulates the blocks on transistors at its own corner and seed: the DC threshold sweep of the extracted array and the second preamplifiers with the bisection of every latch, a short T/H run with the array as its load (DC gain, memory of the previous sample, gain and third-order term at 133 MHz), the settling of the array and second preamplifiers at the latch decision after held steps, and .noise of one channel. The model then quantises a coherent 4096-point sine at 139.97 MHz, 0.5 dB below the corner's own DC full scale, with 1 ps rms sampling jitter, ladder 4kTR noise and the comparator noise, through the encoder's bubble vote and Gray decoding. The comparator noise is an estimate, because ngspice has no periodic noise analysis. At tt without mismatch the testbench also checks the model's thresholds against the clocked converter at 300 MS/s, one input level at a time at the pins, to 0.05 LSB (row model_thresholds).

## Power

The power bench runs the whole converter at tt and 300 MS/s with a sine near 140 MHz and the encoder as its standard-cell netlist, and reads the mean power of every supply, reference and common-mode pin. The converter has one VDDA for all of its analog blocks, and no ideal meter may be placed between them, so VDDA is split by counting instead:
- the first preamplifier array has 78 tails (two in each of its 39 units) and the second preamplifiers 31, each carrying the mean tail current that the thresholds bench reads at tt from the tails' own supply;
- the bias, with its start-up and latch-reset replica, draws what the bias bench reads at tt;
- the clocked blocks (latches, level shifters on their VDDA side, clock generator and T/H switch drivers) are the rest of VDDA.

VDDD feeds the encoder and the VDDD side of the level shifters. The ladder power is that of vrefh and vrefl together.

<!-- BEGIN power -->
| block | power (mW) | taken from |
|---|---|---|
| first preamplifier array | 12.36 | 78 tails at 88.1 uA a tail, mean of 6 tt samples of the thresholds bench |
| second preamplifiers | 4.91 | 31 tails at the same current |
| bias, start-up and latch reset | 0.71 | bias bench at tt |
| latches, level shifters, clock generator, T/H drivers | 4.48 | rest of VDDA |
| VDDA | 22.47 | power bench |
| encoder and level-shifter outputs (VDDD) | 1.30 | power bench |
| ladder (vrefh and vrefl) | 1.00 | power bench |
| vcm | 0.00 | power bench |
| total | 24.77 | power bench |
<!-- END power -->

### Figure of merit

We give the Walden figure, P / (2^ENOB fs), with P the total power at tt and ENOB = (SNDR - 1.76) / 6.02 from the lowest model SNDR of the mismatch samples at tt, at an input near 140 MHz. For comparison, the 5-bit flash converter of Lin, Chang and Liu ("A 5-bit 4.2-GS/s Flash ADC in 0.13-um CMOS Process", Sect. 6 and Table 2) is given at 3.2 GS/s from its measured power and ENOB. Its effective resolution bandwidth lies above half its sample rate there, so its own figure of merit (eq. (16)) equals the Walden figure.

<!-- BEGIN merit -->
| converter | rate | power | SNDR | ENOB | energy per step |
|---|---|---|---|---|---|
| murflash, model at tt sample 3 (lowest of 6 at tt) | 300 MS/s | 24.77 mW | 30.67 dB | 4.80 | 2.96 pJ |
| Lin, Chang and Liu, Sect. 6 | 3.2 GS/s | 180 mW | | 4.44 | 2.59 pJ |
<!-- END merit -->

## Plots

`make plots` draws these from the same run. The linearity plot shows the mismatch sample nearest to a DNL or INL limit, the spectrum the model's sample with the lowest SNDR, and the wake-up the corner that wakes last.

![Ramp at typical](ramp_tt.png)
![DNL and INL of the worst mismatch sample](linearity_worst.png)
![Model spectrum at the worst corner and sample](model_spectrum.png)
![Wake-up at the slowest corner](wakeup_slowest.png)
![Quantiser layout](quantiser_layout.png)
![Array layout](array_layout.png)
