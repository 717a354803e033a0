include = "signoff/murflash.limits.toml"
name = "murflash"

[[spec]]
name = "bias_startup_release"
figure = "bias.release_start_ns"
max = 100
unit = "ns"

[[spec]]
name = "clock_hold_release"
figure = "clockgen.hold_release_ps"
min = 100
max = 500
unit = "ps"

[[spec]]
name = "encoder_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
corners = ["tt"]
unit = "ns"
