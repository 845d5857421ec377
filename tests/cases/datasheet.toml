# Sweeps and transients for the datasheet, beside the locked set. These benches are not rows of it.
# `make plots` runs the sweeps with transfer and wake_up and draws doc/datasheet_*.png, and
# `make datasheet-corners` records the light steps, the supply rejection and the currents on pd.
include = "signoff/logsense.toml"
name = "logsense_datasheet"

[[bench]]
name = "bandwidth_sweep"
deck = "benches/bandwidth_sweep.sp"

[[bench]]
name = "noise_density"
deck = "benches/noise_density.sp"

# 1 uA to 1 nA and back in each mode, settling to 5 mV and the excursion past the final value
[[bench]]
name = "light_step"
deck = "benches/light_step.sp"
post = """
dim=$(sed -n 's/^dim_start_s = //p' $SIGNOFF_DIR/run.log)
brighten=$(sed -n 's/^brighten_start_s = //p' $SIGNOFF_DIR/run.log)
end=$(sed -n 's/^end_s = //p' $SIGNOFF_DIR/run.log)
for mode in fast low_power; do
    python3 benches/measure.py step light_step_$mode.dat --signal vout --start "$dim" --stop "$brighten" \
        --band 0.005 --name dim_$mode || exit 1
    python3 benches/measure.py step light_step_$mode.dat --signal vout --start "$brighten" --stop "$end" \
        --band 0.005 --name brighten_$mode || exit 1
done
"""

# gain from vdda to vout at 10 nA in each mode
[[bench]]
name = "supply_rejection"
deck = "benches/supply_rejection.sp"

# each device current on pd at 10 pA in each mode
[[bench]]
name = "pd_leakage"
deck = "benches/pd_leakage.sp"
