# tha_device_voltage, attempt 1: bootstrap bottom plate grounded entering hold

At ff_hot the gate was pulled down while the bootstrap top plate was still near vin + 0.8 VDDA, so xr2 and xg saw 2.2 to 2.5 V. ckb now grounds bot together with the gate pull-down, and xg stays on until cka falls, so the gate and top fall with bot.

Result: the largest terminal-pair voltage lasting 50 ps fell to 2.08 V at ff_hot. Run: T/H testbench outside CI, schematic. Kept, still above 1.98 V.
