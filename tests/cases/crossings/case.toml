[[spec]]
name = "dead_zone_low"
figure = "pfd.deadzone_ps"
min = 150.0
unit = "ps"
about = "dead zone of the PFD difference-pulse filter, above half a ring period plus handover overshoot"

[[spec]]
name = "dead_zone_high"
figure = "pfd.deadzone_ps"
max = 833.0
unit = "ps"
about = "dead zone of the PFD difference-pulse filter, below a quarter reference period at 300 MHz"

[[spec]]
name = "wide_flag"
figure = "pfd.wide_ok"
min = 1
about = "a difference pulse 100 ps over the dead zone sets wide, one 100 ps under does not, and a toggle of wide_clr clears it"

[[spec]]
name = "jitter"
figure = "jitter.rms_fs"
max = 400.0
about = "integrated jitter"

[[spec]]
name = "jitter_stretch"
figure = "jitter.rms_fs"
max = 300.0
stretch = true
about = "integrated jitter"
