# datasheet table test: a made-up configuration including tests/cases/ds_limits.toml
include = "tests/cases/ds_limits.toml"
[[spec]]
name = "power"
figure = "power.nw"
max = 260
unit = "nW"
corners = ["tt"]
about = "Power"

[[spec]]
name = "offset"
figure = "cmp.offset_mv"
min = -10
max = 10
samples = 30
statistic = "3sigma"
unit = "mV"
about = "Offset"
