#!/bin/sh
# =============================================================================
# run.sh : trim logic bench on ltia_model in Icarus
# =============================================================================

set -eu
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
set -- rtl/ltia_trim.sv model/ltia_model.sv benches/logic/ltia_trim_tb.sv

# -----------------------------------------------------------------------------
# Quiet and noisy elaborations
# -----------------------------------------------------------------------------

# The model's noise density is a parameter, so the noisy searches need an
# elaboration of their own. Both run one after the other on one core.
iverilog -g2012 -Wall -o "$folder/ltia_trim_tb_quiet.vvp" "$@"
iverilog -g2012 -Wall -P ltia_trim_tb.NOISY=1 -o "$folder/ltia_trim_tb_noisy.vvp" "$@"

for run in quiet noisy; do
  if ! vvp -n "$folder/ltia_trim_tb_$run.vvp" > "$folder/ltia_trim_tb_$run.log" 2>&1; then
    echo "run.sh: the $run bench stopped, last lines of its log:" >&2
    tail -n 5 "$folder/ltia_trim_tb_$run.log" >&2
    exit 1
  fi
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# figure RUN NAME: the value printed once by that run, or a stop
figure() {
  value=$(sed -n "s/^$2 = \([0-9][0-9.]*\)\$/\1/p" "$folder/ltia_trim_tb_$1.log")
  case $value in
    ''|*[!0-9.]*)
      echo "run.sh: the $1 bench printed no single $2" >&2
      exit 1 ;;
  esac
  echo "$value"
}

quiet_failures=$(figure quiet failures)
noisy_failures=$(figure noisy failures)
quiet_unknown=$(figure quiet unknown_outputs)
noisy_unknown=$(figure noisy unknown_outputs)
quiet_search=$(figure quiet longest_search_ns)
noisy_search=$(figure noisy longest_search_ns)
code_error=$(figure noisy worst_noisy_code_error)
residual=$(figure noisy worst_noisy_residual_mv)
noise=$(figure noisy noise_output_rms_mv)
quiet_residual=$(figure quiet worst_noiseless_residual_mv)
decision=$(figure quiet longest_decision_ns)
near_trip=$(figure quiet near_trip_strobes)

grep -h '^FAIL\|^UNKNOWN' "$folder/ltia_trim_tb_quiet.log" "$folder/ltia_trim_tb_noisy.log" >&2 || true

echo "failures = $((quiet_failures + noisy_failures))"
echo "unknown_outputs = $((quiet_unknown + noisy_unknown))"
echo "longest_search_ns = $(printf '%s\n%s\n' "$quiet_search" "$noisy_search" | sort -g | tail -n 1)"
echo "worst_noisy_code_error = $code_error"
echo "worst_noisy_residual_mv = $residual"
echo "noise_output_rms_mv = $noise"
echo "worst_noiseless_residual_mv = $quiet_residual"
echo "longest_decision_ns = $decision"
echo "near_trip_strobes = $near_trip"
