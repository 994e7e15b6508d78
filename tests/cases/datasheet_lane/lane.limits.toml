kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.in_na"
max = 100
unit = "nA"

[[spec]]
name = "noise_stretch"
figure = "noise.in_na"
max = 45
unit = "nA"
stretch = true

[[spec]]
name = "offset"
figure = "cal.offset_mv"
max = 8
unit = "mV"
samples = 2

[[spec]]
name = "comparator"
figure = "comp.offset_mv"
max = 2
unit = "mV"
samples = 2
statistic = "sigma"

[[spec]]
name = "untrimmed"
figure = "cal.untrimmed_mv"
unit = "mV"
samples = 2
stretch = true

[[spec]]
name = "idd"
figure = "idd.idd_ma"
max = 5
unit = "mA"
corners = ["tt"]
reason = "typical corner only"

[[spec]]
name = "model_hd3"
figure = "model.hd3_error_db"
max = 3
unit = "dB"
