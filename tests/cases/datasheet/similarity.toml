# The project's side of the datasheet's test run, read from the repository's root.
include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "similarity"
parasitics = "rc"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "mc"
deck = "benches/mc.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[spec]]
name = "tail"
figure = "dc.tail_pct"
max = 2
unit = "%"
about = "Io at Vin 200 mV either side of the centre over the peak, at every setting"

[[spec]]
name = "width_drift"
figure = "dc.width_drift_pct"
stretch = true
unit = "%"
about = "half-maximum width change against the typical corner"

[[spec]]
name = "overshoot"
figure = "step.overshoot_pct"
max = 10
unit = "%"
about = "overshoot of Io after an Ib or Ix step, over the step of Io"

[[spec]]
name = "settling"
figure = "step.settling_ms"
max = 1
unit = "ms"
about = "time from an Ib or Ix step until Io stays within 1 % of its final value"

[[spec]]
name = "glitch"
figure = "step.glitch_pct"
stretch = true
unit = "%"
about = "largest excursion of Io after an Ib step at Vin = 0, over its final value"
