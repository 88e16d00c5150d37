name = "cases"

[[bench]]
name = "tap"
deck = "benches/tap.sp"

[[spec]]
name = "tap_leakage"
figure = "tap.leak_pa"
max = 1
unit = "pA"
cell = "TAP"

[[spec]]
name = "tap_rail_cap"
figure = "tap.rail_cap_ff"
stretch = true
unit = "fF"
cell = "TAP"

[[spec]]
name = "mutex_exclusion"
figure = "mutex.overlap_pct"
max = 50
unit = "% of VDD"
