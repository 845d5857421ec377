# Crossings that the specification's ranges allow beyond the locked corners: slow transistors with the
# high supply, fast transistors hot at the low supply, and the passives at the opposite end from the
# transistors. `make crossed-corners` runs each block's shortest bench here.
include = "signoff/logsense.toml"
name = "logsense_crossed"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold_low"
process = "ff"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_cold_fast_passives"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "ss_hot_fast_passives"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "ff_cold_slow_passives"
process = "ff"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "bcs"

[[corner]]
name = "ff_hot_slow_passives"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "bcs"
