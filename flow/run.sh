#!/bin/sh
# =============================================================================
# run.sh : ltia_trim through OpenROAD-flow-scripts
# =============================================================================

set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:-${SIGNOFF_DIR:-$root/build/flow}}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME

# abc of the synthesis step needs TMPDIR at /tmp on this machine
export TMPDIR=/tmp

mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
rm -rf "$folder/logs" "$folder/objects" "$folder/reports" "$folder/results"
: > "$folder/flow.log"

# -----------------------------------------------------------------------------
# Flow and KLayout deck
# -----------------------------------------------------------------------------

start=$(date +%s)
for target in finish drc; do
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" \
    NUM_CORES="${NUM_CORES:-2}" "$target" >> "$folder/flow.log" 2>&1 || {
    tail -n 20 "$folder/flow.log" >&2
    echo "run.sh: make $target failed, see $folder/flow.log" >&2
    exit 1
  }
done
seconds=$(( $(date +%s) - start ))

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

reports=$folder/reports/ihp-sg13g2/ltia_trim/base
logs=$folder/logs/ihp-sg13g2/ltia_trim/base
python3 "$root/tools/flow_report.py" \
  --route "$logs/5_2_route.json" \
  --deck "$reports/6_drc.lyrdb" \
  --slack "$reports/6_corner_slack.rpt"
echo "flow_seconds = $seconds"
