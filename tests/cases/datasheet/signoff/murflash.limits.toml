kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddd = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"
params = {vddd = 1.62}

[[spec]]
name = "dnl"
figure = "thresholds.dnl_max_lsb"
max = 0.5
samples = 2
corners = ["tt", "ss_cold"]
unit = "LSB"

[[spec]]
name = "psr"
figure = "psr.psr_db"
min = 40
unit = "dB"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 27
samples = 2
corners = ["tt"]
unit = "dB"

[[spec]]
name = "no_missing_code_400"
figure = "ramp400.missing_codes"
max = 0
stretch = true
unit = "codes"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 40
corners = ["tt"]
unit = "mW"
