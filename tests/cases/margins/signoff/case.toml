include = "signoff/case.limits.toml"

[[spec]]
name = "swing"
figure = "ring.swing_pct"
min = 90.0
