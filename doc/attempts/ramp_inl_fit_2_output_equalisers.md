# ramp_inl_fit, attempt 2: output equalisers

A PMOS switch across each array and preamp2 output pair, closed in track, was added so that every hold starts from equal outputs. In block runs after ideal held steps at ss_cold it only halved the shift at the decision, to 0.12 LSB, because the array's common settling mode still started from the saturated units at the ends.

Run: block runs of array, preamp2 and latch outside CI at ss_cold, schematic. The switches were left out in favour of the faster loads, which need no extra clock phase.
