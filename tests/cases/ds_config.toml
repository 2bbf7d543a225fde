# datasheet table test: a made-up configuration including tests/cases/ds_limits.toml
include = "tests/cases/ds_limits.toml"
[[spec]]
name = "power"
figure = "power.nw"
max = 260
unit = "nW"
corners = ["tt"]
about = "Power"
