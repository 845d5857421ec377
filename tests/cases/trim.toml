# The channel with the temperature-correction stage, logsense_afe_corrected, and its trim bench at the
# locked corners and at the crossings of tests/cases/crossed_corners.toml. `make trim-record` runs it.
include = "signoff/logsense.limits.toml"
name = "logsense_corrected"

[vars]
pr_layout = "build/gds/logsense_pr.gds"
bias_layout = "build/gds/logsense_bias.gds"

[library]
cells = ["logsense_pr", "logsense_bias", "logsense_tc", "logsense_buf"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "logsense_pr"
layout = "$pr_layout"
bench = "trim"
reason = "an analog photoreceptor with no logic function, judged here by the trimmed channel"

[[cell]]
name = "logsense_bias"
layout = "$bias_layout"
bench = "trim"
reason = "a bias generator with no logic function, judged here by the trimmed channel"

[[cell]]
name = "logsense_tc"
bench = "trim"
reason = "an analog correction stage with no logic function, judged by its trim rows"

[[cell]]
name = "logsense_buf"
bench = "trim"
reason = "an analog follower with no logic function, judged here by the trimmed channel"

[spice]
# Magic leaves the body of each extracted rhigh bar as a node reached only through capacitors.
# rshunt gives it a DC path, and at 1e13 ohm it moves the 100 pA point by less than 0.05 mV.
options = "method=gear reltol=1e-4 rshunt=1e13"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"
cell = ["logsense_pr", "logsense_bias", "logsense_tc", "logsense_buf"]

[[spec]]
name = "trimmed_slope"
figure = "trim.slope_error_percent"
max = 3
unit = "%"
about = "slope fitted from 100 pA to 1 uA at the corner's temperature and supply, both modes, against S0 = 75 mV/decade, with the codes found at 27 C and 1.20 V"

[[spec]]
name = "trimmed_reading"
figure = "trim.reading_error_decade"
max = 0.1
unit = "decade"
about = "largest distance of the output from 0.58 vdda + S0 log10(I / 10 nA), 100 pA to 1 uA, both modes, in decades, with the same codes"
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
