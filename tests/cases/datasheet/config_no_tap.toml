name = "cases"

[[spec]]
name = "mutex_exclusion"
figure = "mutex.overlap_pct"
max = 50
unit = "% of VDD"
