kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "mutex_exclusion"
figure = "mutex.overlap_pct"
max = 50
