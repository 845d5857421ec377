#!/bin/sh
# Stock ORFS flow on the sequencer, from the RTL as it stands to the routed and checked layout.
# Usage: flow/run.sh WORK_FOLDER, a folder under build/. It is emptied first, so no report of an earlier run is read.
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

root=$(realpath "$(dirname "$0")/..")
work=$(realpath -m "$1")
case $work in
    "$root"/build/?*) ;;
    *) echo "flow: $1 is not a folder under $root/build" >&2; exit 2 ;;
esac
mkdir -p "$work"
log=$work/flow.log
reports=$work/reports/ihp-sg13g2/logsense_seq/base
results=$work/results/ihp-sg13g2/logsense_seq/base
deck=$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc

fail() {
    tail -n 40 "$log" >&2
    echo "flow: $1, see $log" >&2
    exit 1
}

# The design's CLOCK_PERIOD_NS from config.mk and the clock period of the constraints must agree, since the
# minimum waits are counted in clocks of the parameter. period.py reads both and fails when they differ.
python3 "$root/flow/period.py" "$root/flow/config.mk" "$root/flow/logsense_seq.sdc" > /dev/null \
    || { echo "flow: CLOCK_PERIOD_NS and the clock period of flow/logsense_seq.sdc differ or can't be read" >&2; exit 1; }

find "$work" -mindepth 1 -delete
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$log" 2>&1 \
    || fail "the ORFS flow stopped"

# The kit's density rules judge the filled chip, not a block, so they are left out. Every other rule of the deck runs.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_klayout_drc.lyrdb" \
    -rd densityRules=false -rd threads=2 -r "$deck" >> "$log" 2>&1 \
    || fail "the KLayout DRC run stopped"
