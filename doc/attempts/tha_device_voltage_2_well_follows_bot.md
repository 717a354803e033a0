# tha_device_voltage, attempt 2: switch well on bot and a cancelling capacitor

With the p-well of the bootstrapped switch on the input, its gate sat in accumulation in hold, and a full-scale input step pulled the grounded gate to -0.19 V for 150 ps, which put 2.07 V across xo1, xr2 and xg at ff_hot. The well now follows bot, and a 20 fF capacitor from the opposite input cancels the differential part of the overlap feedthrough, because a wider gate pull-down raised the held common mode by 30 to 40 mV.

Result: the 2.07 V case left. Run: T/H testbench outside CI at ff_hot, schematic. Kept.
