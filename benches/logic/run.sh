#!/bin/sh
# =============================================================================
# run.sh : trim logic bench and reset test in Icarus
# =============================================================================

set -eu
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

iverilog -g2012 -Wall -o "$folder/ltia_trim_tb.vvp" rtl/ltia_trim.sv benches/logic/ltia_trim_tb.sv
vvp -n "$folder/ltia_trim_tb.vvp" > "$folder/ltia_trim_tb.log"

# both figures must be there, or the bench did not finish
for figure in failures unknown_outputs; do
  grep -q "^$figure = [0-9][0-9]*$" "$folder/ltia_trim_tb.log" || {
    echo "run.sh: the bench printed no $figure" >&2
    exit 1
  }
done
grep -E '^(failures|unknown_outputs|longest_search_ns|worst_noisy_code_error|worst_noisy_residual_mv) = ' "$folder/ltia_trim_tb.log"
