#!/usr/bin/env bash
# Cold start on the model: the logic (rtl/ilcm_ctrl.sv, reset values) around the macro's real-number
# model with the parameters of PARAMS (the model's parameter file), reset released with the ring
# off, through the band search, the DAC search by counting, acquisition and tracking, to the lock
# flag. Prints
#   lock_time_us = X       reset release to the lock flag (model)
#   cold_start_band = B    band code at the lock flag
#   cold_start_dac = D     DAC code at the lock flag
#   cold_start_cycles = N  reference cycles from the sequencer's start to the lock flag
# and fails (non-zero) when there is no lock flag within 20000 reference cycles, or when the model
# stops on a bad parameter file.
# usage: bash model/run_cold_start.sh PARAMS
set -euo pipefail
[[ $# -eq 1 ]] || { echo "usage: bash model/run_cold_start.sh PARAMS" >&2; exit 2; }
params=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
[[ -f $params ]] || { echo "run_cold_start: no parameter file $1" >&2; exit 2; }
log=$(mktemp)
exe=$(mktemp)
trap 'rm -f "$log" "$exe"' EXIT
bash "$(dirname "$0")/build_model.sh" "$exe"
"$exe" +params="$params" +mode=cold +max_cycles=20000 > "$log" 2>&1 || { cat "$log" >&2; exit 1; }
grep -E "^(lock_time_us|cold_start_band|cold_start_dac|cold_start_cycles) = " "$log"
[[ $(grep -cE "^(lock_time_us|cold_start_band|cold_start_dac) = [0-9.]+$" "$log") -eq 3 ]] \
  || { echo "run_cold_start: figures missing from the model's output" >&2; cat "$log" >&2; exit 1; }
