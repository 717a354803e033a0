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

RESULTS_TABLE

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
