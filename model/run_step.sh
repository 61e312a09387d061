#!/usr/bin/env bash
# Reference phase step on the model: the logic (rtl/ilcm_ctrl.sv) starts from the preset codes
# BAND, DAC and TRIM (CTRL.preset, no calibration), locks, settles 1024 reference cycles, and the
# reference takes a phase step of STEP_PS (positive: the reference later). From the step on, one line
# a reference cycle:  k phase_ps
#   phase_ps: the output's phase against the reference, i.e. the delay from reference edge k to the
#   next rising clk_i edge, less its mean over the 64 cycles before the step, wrapped into one output
#   period (ps); it starts near -STEP_PS and settles back to 0. With each, one line
#   pre k e_ps: the ring's timing error just before reference edge k's pulse, less its mean over
#   the 64 cycles before the step (ps, negative: the ring early).
# It stops once the phase has stayed within max(2 % of |STEP_PS|, 3 bb_sigma_ps, 0.5 ps, 1.25 x the
# locked loop's own wander over the 64 cycles before the step) of 0 for 64 cycles, then prints
# step_settled_cycles = N, step_tolerance_ps = T and step_lock = 0|1. Fails (non-zero) when there is no
# lock from the presets, or no settling, within 20000 cycles, or on a bad parameter file.
# usage: bash model/run_step.sh PARAMS STEP_PS BAND DAC TRIM
set -euo pipefail
[[ $# -eq 5 ]] || { echo "usage: bash model/run_step.sh PARAMS STEP_PS BAND DAC TRIM" >&2; exit 2; }
params=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
[[ -f $params ]] || { echo "run_step: no parameter file $1" >&2; exit 2; }
[[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "run_step: STEP_PS must be a number: $2" >&2; exit 2; }
for v in "$3" "$4" "$5"; do
  [[ $v =~ ^[0-9]+$ ]] || { echo "run_step: BAND, DAC, TRIM must be whole numbers: $v" >&2; exit 2; }
done
log=$(mktemp)
exe=$(mktemp)
trap 'rm -f "$log" "$exe"' EXIT
bash "$(dirname "$0")/build_model.sh" "$exe"
"$exe" +params="$params" +mode=step +step_ps="$2" +band="$3" +dac="$4" +trim="$5" +max_cycles=20000 \
  > "$log" 2>&1 || { cat "$log" >&2; exit 1; }
grep -E "^(-?[0-9]+ -?[0-9.]+|pre [0-9]+ -?[0-9.]+|step_settled_cycles = [0-9]+|step_tolerance_ps = [0-9.]+|step_lock = [01])$" "$log"
grep -q "^step_settled_cycles = " "$log" || { echo "run_step: no settling line" >&2; cat "$log" >&2; exit 1; }
