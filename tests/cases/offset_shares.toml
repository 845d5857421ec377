# The offset bench on copies of the block netlists in which one group of devices keeps its mismatch.
# `make offset-shares` writes the copies with benches/offset_shares.py and names each with -D.
include = "signoff/logsense.limits.toml"
name = "logsense_offset_shares"

[vars]
share_circuits = "circuits"

[library]
cells = ["logsense_pr", "logsense_bias", "logsense_buf"]
schematic = "$share_circuits/{cell}.spice"

[[cell]]
name = "logsense_pr"
bench = "offset"
reason = "an analog photoreceptor with no logic function, judged here by its offset share"

[[cell]]
name = "logsense_bias"
bench = "offset"
reason = "a bias generator with no logic function, judged here by its offset share"

[[cell]]
name = "logsense_buf"
bench = "offset"
reason = "an analog follower with no logic function, judged here by its offset share"

[spice]
options = "method=gear reltol=1e-4"

# A small group's share is a fraction of a millivolt, which signoff would otherwise take for a
# figure printed without its unit's prefix.
[[bench]]
name = "offset"
deck = "benches/offset.sp"
as_printed = ["vout_mv"]
