[[spec]]
name = "spur"
figure = "spur.spur_dbc"
max = -35.0

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 2.0
max = 10.0

[[spec]]
name = "jitter_stretch"
figure = "jitter.jitter_ps"
max = 4.0
stretch = true

[[spec]]
name = "logic_reset"
figure = "reset.unknown"
max = 0
