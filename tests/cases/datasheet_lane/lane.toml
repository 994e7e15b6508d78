include = "lane.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "cal"
deck = "benches/cal.sp"

[[bench]]
name = "comp"
deck = "benches/comp.sp"

[[bench]]
name = "idd"
deck = "benches/idd.sp"

[[spec]]
name = "window"
figure = "ac.cm_mv"
min = -10
max = 10
unit = "mV"

[[spec]]
name = "gain_tight"
figure = "ac.gain_db"
min = 62
unit = "dB"
