# Configuration for the wire-load table's tests
include = "limits.toml"

[[spec]]
name = "spur"
figure = "bench.spur_dbc"
max = -40
unit = "dBc"
stretch = true
