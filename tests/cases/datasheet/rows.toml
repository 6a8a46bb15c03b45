[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 70
unit = "dB"

[[spec]]
name = "spread"
figure = "bench.offset_mv"
max = 2.5
unit = "mV"
samples = 30
statistic = "sigma"
