# A study configuration for tests/test_crossings.py, which includes limits.toml
include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "tail"
figure = "dc.tail_pct"
max = 2
unit = "%"

[[spec]]
name = "vds_mi1"
figure = "headroom.vds_mi1_mv"
stretch = true
unit = "mV"
