# murflash

murflash is a 5-bit, 300 MS/s flash ADC hard macro on SKY130 for the receive path of an optical-link chip. It digitises the equalised PAM4 eye for the DSP's adaptation loops. A bottom-plate track-and-hold feeds an array of four-input preamplifiers whose outputs are joined by a resistive averaging network, a second preamplifier per code, a StrongARM latch with an output latch per code, and a registered thermometer-to-Gray-to-binary encoder in SystemVerilog.

```
 vinp,vinn -->[ T/H ]--vhp,vhn (crossed)--> [ array: 31 + 2x4 averaging units ] --> [ preamp2 x31 ] --> [ StrongARM + SR x31 ] --LS--> t[30:0] --> [ encoder ] --> code[4:0]
 vcm ---------^                                ^ 78 taps                                                   ^ clk_latch                          ^ clk_dig
 vrefh,vrefl --> [ ladder: two res_generic_po strings of 40 segments ]
 clk --> [ clockgen ] --> phi1, phi1e, phi2, clk_latch, clk_dig --LS--> VDDD
 pd --LS--> [ beta-multiplier bias, start-up, boost ] --> nbias to every tail; pd also grounds every tail gate and resets every output latch
```

Every analog block is a hand-written SPICE subcircuit in cells/, and cells/adc.spice joins them into `adc_analog`. Testbenches place the encoder beside it, either as its Verilator model through ngspice's d_cosim or as its Yosys netlist on the kit's sky130_fd_sc_hd cells where supply current counts.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines (`signoff help`). It is a tool this project needs but does not contain. `signoff run signoff/murflash.toml` runs every bench at every corner of the locked limits and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is on the open list, signoff/pending, which CI prints.

```
make            # encoder co-simulation library and cell netlist
make test       # pytest, then signoff run on every configuration in signoff/ (CI runs this)
make histogram  # ramp and sine at typical, with the code histogram
make averaging  # averaging calculation and stage sizes
```

## Results

Figures from `signoff run signoff/murflash.toml` through `.ci/run` on a clean clone of the first commit of this version (the CI run), except where the run column says otherwise. Every analog figure is from the schematic (no layout is drawn yet), with junction areas and estimated wire loads. Mismatch rows hold six fixed-seed samples at each of the four locked corners (tt, ss_cold, ss_hot, ff_hot).

| row | limit | worst figure | where | source | run |
|---|---|---|---|---|---|
| ramp_codes_typical (missing codes) | 0 | 0 (code error 1, a quarter of full scale gives code 23) | tt | schematic, encoder in d_cosim | CI |
| sine_codes_typical (missing codes) | 0 | 0 (128 samples, 59 cycles, at least 2 hits a code) | tt | schematic, encoder in d_cosim | CI |
| no_missing_code | 0 at every corner | 0 at every corner, at least 3 hits a code | all four | schematic | CI |
| dnl | 0.5 LSB | 0.31 LSB | ss_cold sample 3 | schematic, DC sweep and latch bisection | CI |
| inl | 0.6 LSB | 0.36 LSB | ss_cold sample 1 | schematic | CI |
| psr | 40 dB min | 58.0 dB | ss_cold sample 6 | schematic, AC | CI |
| wakeup | 100 ns | 23.3 ns | ss_cold and ss_hot | schematic | CI |
| powerdown_current | 10 uA | 7.33 uA (VDDA 7.22, VDDD 0.11) | ff_hot | schematic, encoder cells | `signoff sim signoff/murflash.toml powerdown --corner ff_hot` |
| power | 40 mW | 13.93 mW (VDDA 11.80, VDDD 1.13, references 1.00) | tt | schematic, encoder cells | `signoff sim signoff/murflash.toml power --corner tt`, 10-cycle record |
| bias_startup_release | 100 ns | 25.6 ns | ss_cold | schematic | CI |
| bias_startup_ramp | 0.99 min | 1.000 | every corner | schematic | CI |
| encoder_bench (failures) | 0 | 0 of 21093 vectors | | RTL, Verilator | CI |
| encoder_reset (unknown bits) | 0 | 0 | | RTL, Icarus | CI |
| encoder_setup_slack | 0 ns min | +0.453 ns | ss_n40C_1v60, 5 % derate | routed netlist | CI |
| encoder_hold_slack | 0 ns min | +0.211 ns | ff_n40C_1v95, 5 % derate | routed netlist | CI |
| encoder_route (violations) | 0 | 0 | | routed netlist | CI |
| sndr, model_thresholds | 27 dB min, 0.15 LSB | not built | | model | open (signoff/pending) |
| no_missing_code_400 (stretch) | 0 | not run | | | open (signoff/pending) |
| sndr_stretch (stretch) | 29 dB min | not built | | model | open (signoff/pending) |

The design's own rows, held at every corner:

| row | limit | worst figure | where |
|---|---|---|---|
| tha_common_mode | 30 mV | 18.0 mV | ff_hot, high end of the range |
| tha_hd3 | -40 dBc | -46.9 dBc | ss_cold, 136 MHz through 50 ohm |
| clock_nonoverlap_sample | 0 ps min | 92 ps | ff_hot |
| clock_nonoverlap_track | 0 ps min | 141 ps | ff_hot |
| latch_decisions | 0 | 0 | every corner |

The CI run missed two rows for a fault in their testbenches, not in the circuit: ngspice printed the power-down figure as failed, and the power run was stopped for the same fault. Both testbenches were mended, and these two rows come from single runs with `signoff sim` at the named corner on this version. Every other figure comes from that CI run, whose circuits and other testbenches are unchanged in this version. The sine overdrives the converter slightly (0.86 V peak against a full scale of about 0.78 V) so that every code is reached. Its SNDR from the codes is 27.1 dB, a transistor figure that includes the clipping. The specification's SNDR comes from the model.

![Ramp at typical](doc/ramp_tt.png)
![INL at typical](doc/inl_tt.png)

## Testbenches

CPU times were read in the CI run, where eight runs share eight cores and each runs about 2.5 times slower than alone. Thresholds and PSR times are wall times of one mismatch sample.

| testbench | rows | runs | CPU time at tt |
|---|---|---|---|
| ramp | ramp_codes_typical, no_missing_code | 4 corners | 71 min |
| sine | sine_codes_typical | tt | 66 min |
| power | power | tt | 19 min alone (10-cycle record) |
| wakeup | wakeup | 4 corners | 17 min |
| powerdown | powerdown_current | ff_hot | 3.4 min at ff_hot |
| thresholds | dnl, inl | 4 corners x 6 samples | 1.1 min a sample |
| psr | psr | 4 corners x 6 samples | under 10 s a sample |
| bias | bias_startup_release, bias_startup_ramp | 4 corners | under 15 s |
| tha | tha_common_mode, tha_hd3 | 4 corners | 46 s |
| clockgen, latch | clock_nonoverlap_sample, clock_nonoverlap_track, latch_decisions | 4 corners | under 15 s each |
| encoder | encoder_bench, encoder_reset | once | 16 s, mostly the Verilator build |
| flow | encoder_setup_slack, encoder_hold_slack, encoder_route | once | about 160 s on 2 cores |

The whole CI run took 81 minutes on 8 cores, against an aim of 30 minutes. This is listed in signoff/pending.

## Ports

| pin | direction | domain | function |
|---|---|---|---|
| vinp, vinn | input | analog | differential input, full scale about 1.43 Vpp (1 Vpp at the array over a T/H gain of 0.70), common mode 0.9 V |
| vcm | input | analog | 1.25 V, bottom plates of the T/H and array input common mode |
| vrefh, vrefl | input | analog | 1.5625 V and 0.9375 V, ladder ends (vcm plus and minus 20 steps of 15.625 mV) |
| clk | input | VDDA | sample clock, 300 MHz, 50 % duty, falling edge samples |
| pd | input | VDDD | power-down, active high |
| rst_n | input | VDDD | encoder reset, active low |
| code[4:0] | output | VDDD | binary code, registered, three clk_dig cycles after the sample |
| vdda, vddd, vss | supply | | 1.62 to 1.98 V each, one ground |

A positive input difference gives a high code. The T/H inverts, so its outputs cross into the array.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | analog blocks, one subcircuit per file, and the top level adc.spice |
| rtl/ | encoder and its co-simulation wrapper |
| benches/ | ngspice testbenches, one per row of the limits |
| murflash/ | averaging calculation, measurements, threshold search, spectrum helpers |
| tb/, flow/ | encoder testbench and reset test, OpenROAD flow on sky130hd |
| signoff/ | sign-off configuration, the copy of the locked limits, open items |
| doc/ | averaging calculation record, design review, design notes |
| tests/ | pytest for the Python code, test cases |
