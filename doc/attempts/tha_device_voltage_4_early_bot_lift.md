# tha_device_voltage, attempt 4: early lift of the bootstrap bottom plate

An nfet on ck from the input to bot was added to keep bot above ground at the start of track, with the pull-up pfets on x twice as wide. It lifted top before xg had joined it to the gate.

Result: xr2 and xg saw 2.04 V at ff_hot, and the first-sample error rose to 0.11 LSB at ss_hot against 0.1. Run: T/H testbench outside CI, schematic. Both changes were taken out again.
