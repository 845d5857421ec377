# Sweeps for the datasheet's plots, beside the locked set. These benches are not rows of it;
# `make plots` runs them with transfer and wake_up and draws doc/datasheet_*.png.
include = "signoff/logsense.toml"
name = "logsense_datasheet"

[[bench]]
name = "bandwidth_sweep"
deck = "benches/bandwidth_sweep.sp"

[[bench]]
name = "noise_density"
deck = "benches/noise_density.sp"
