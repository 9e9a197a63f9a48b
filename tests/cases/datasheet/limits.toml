# The specification of the datasheet's test run: two corners and rows of every kind.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "sf"
process = "sf"
vdd = 1.08
temp = -40

[[spec]]
name = "peak_error"
figure = "dc.peak_error_pct"
min = -10
max = 10
unit = "%"
about = "peak output current against Ix = 10 nA, at both width settings"

[[spec]]
name = "width_ratio"
figure = "dc.width_ratio"
min = 3
about = "half-maximum width at the widest over the narrowest Ib setting, Ix fixed"

[[spec]]
name = "supply"
figure = "dc.supply_na"
max = 150
unit = "nA"
about = "current from VDD plus the IB and IX reference currents, at m = 4"

[[spec]]
name = "offset_wide"
figure = "mc.centre_offset_wide_mv"
min = -15
max = 15
unit = "mV"
samples = 4
statistic = "3sigma"
about = "centre offset, mean plus and minus three sigma, at the widest setting"

[[spec]]
name = "offset_narrow"
figure = "mc.centre_offset_narrow_mv"
min = -15
max = 15
unit = "mV"
samples = 4
statistic = "3sigma"
about = "centre offset, mean plus and minus three sigma, at the narrowest setting"

[[spec]]
name = "area"
figure = "similarity.area_um2"
max = 2500
unit = "um2"
about = "bounding box of the whole cell, guard rings included"

[[spec]]
name = "square_error"
figure = "square.fit_error_pct"
max = 4
stretch = true
unit = "%"
about = "strong-inversion output against the best-fit parabola, largest error over full scale"

[[spec]]
name = "peak_error_mc"
figure = "mc.peak_error_pct"
min = -10
max = 10
stretch = true
unit = "%"
samples = 4
statistic = "3sigma"
about = "peak output current against Ix at m = 4, mean plus and minus three sigma over mismatch"
