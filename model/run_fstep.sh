#!/usr/bin/env bash
# Tracking loop's bandwidth in the time domain, on the model: from lock at the preset codes, the
# ring's free-running frequency steps by +DF_HZ and back, REPS times; the DAC code's response,
# averaged and sign-corrected, gives its 63 % time. Prints fstep_final_lsb (the code's final move),
# fstep_tau_cycles and fstep_fc_mhz = fref / (2 pi tau) (model). DF_HZ should move the code by about
# one LSB, so that the detector stays near its linear range at the noise of the parameter file.
# usage: bash model/run_fstep.sh PARAMS BAND DAC TRIM [DF_HZ [REPS]]   (defaults 0.2e6, 256)
set -euo pipefail
[[ $# -ge 4 && $# -le 6 ]] || { echo "usage: bash model/run_fstep.sh PARAMS BAND DAC TRIM [DF_HZ [REPS]]" >&2; exit 2; }
params=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
[[ -f $params ]] || { echo "run_fstep: no parameter file $1" >&2; exit 2; }
for v in "$2" "$3" "$4" "${6:-256}"; do
  [[ $v =~ ^[0-9]+$ ]] || { echo "run_fstep: BAND, DAC, TRIM, REPS must be whole numbers: $v" >&2; exit 2; }
done
df=${5:-0.2e6}
[[ $df =~ ^[0-9]+(\.[0-9]+)?([eE][0-9]+)?$ ]] || { echo "run_fstep: DF_HZ must be a positive number: $df" >&2; exit 2; }
log=$(mktemp)
exe=$(mktemp)
trap 'rm -f "$log" "$exe"' EXIT
bash "$(dirname "$0")/build_model.sh" "$exe"
"$exe" +params="$params" +mode=fstep +band="$2" +dac="$3" +trim="$4" +df_hz="$df" +reps="${6:-256}" \
  +max_cycles=20000 > "$log" 2>&1 || { cat "$log" >&2; exit 1; }
grep -E "^fstep_(final_lsb|tau_cycles|fc_mhz) = " "$log"
[[ $(grep -cE "^fstep_(final_lsb|tau_cycles|fc_mhz) = [0-9.]+$" "$log") -eq 3 ]] \
  || { echo "run_fstep: figures missing" >&2; cat "$log" >&2; exit 1; }
