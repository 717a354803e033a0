# tha_device_voltage, attempt 3: drivers hold their rails harder

At ff_hot the bootstrap switching pushed ck about 40 mV over VDDA for 100 ps at the start of track, and cka and the hold-switch pfet gate about 20 mV past a rail. xa2, xa5 and xd5 were made stronger on the side that holds the rail.

Result: ck 20 mV over VDDA. tha.device_v_max read 2.003 V at ff_hot in the CI run of 9213b03 and 2.001 V in the CI run of 344101c, against 1.98 V. Kept.
