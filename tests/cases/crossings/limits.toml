# Rows for tests/test_crossings.py, in the form of signoff/similarity.limits.toml
kind = "analog"
kit = "sky130"

[[spec]]
name = "peak_error"
figure = "dc.peak_error_pct"
min = -10
max = 10
unit = "%"

[[spec]]
name = "width_ratio"
figure = "dc.width_ratio"
min = 3

[[spec]]
name = "supply"
figure = "dc.supply_na"
max = 150
unit = "nA"

[[spec]]
name = "compliance"
figure = "dc.compliance_error_pct"
min = -10
max = 10
stretch = true
unit = "%"
