# Rows for the wire-load table's tests
[[spec]]
name = "delay"
figure = "bench.delay_ps"
max = 5
unit = "ps"

[[spec]]
name = "range"
figure = "bench.range_ps"
min = 10
unit = "ps"

[[spec]]
name = "gain"
figure = "bench.gain"
min = 0.7
max = 1.3
