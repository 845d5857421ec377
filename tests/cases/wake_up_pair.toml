# Wake-up characterisation for the sequencer's minimum waits and the datasheet's wait table. These
# benches hold no row of the locked set, and runs/wake_up_pair.txt records their results.
include = "signoff/logsense.toml"
name = "logsense_wake_up_pair"

[[bench]]
name = "wake_up_pair"
deck = "benches/wake_up_pair.sp"
post = """
first=$(sed -n 's/^enable_first_s = //p' $SIGNOFF_DIR/run.log)
second=$(sed -n 's/^enable_second_s = //p' $SIGNOFF_DIR/run.log)
python3 benches/measure.py settle wake_up_pair_first.dat --signal vout --start "$first" --band 0.005 --name settle_first_us
python3 benches/measure.py settle wake_up_pair_second.dat --signal vout --start "$second" --band 0.005 --name settle_second_us
"""

[[bench]]
name = "wake_up_dark"
deck = "benches/wake_up_dark.sp"
may_fail = ["dark_settle_s"]
minutes = 60
