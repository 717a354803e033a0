# latch_track_margin, attempt 2: lighter output gates on the StrongARM outputs

The set and clear gates hang on outa and outb, and their pfets (XMja, XMjb, W = 2 um at L = 0.18 um) were the largest gate load there, beside about 4 fF of drawn wiring that the schematic did not have. Both were drawn at W = 1 um, which the latch's own configuration still passed (DRC, LVS, latch_resolve 736 ps at ss_cold against 800 ps, no wrong decision).

Result: the margin read -102 ps at ss_hot and -128 ps at ss_cold against -136 ps and +67 ps before; the worst decision in each run is one whose input lies just above the 10 mV counted, and the warm-up of the T/H testbench was lengthened from three to six samples in the same change, which moved the inputs that land near a threshold. Run: `signoff sim signoff/murflash.toml tha --corner ss_hot,ss_cold` outside CI, every quantiser block extracted. Not kept: a 400 mV decision then took 333 ps to q at ss_cold against 272 ps, which eats the encoder's timing, for no margin at the inputs that set the row.
