#!/usr/bin/env bash
# Checks of the model's parameter-file reader (model/ilcm_analog_model.sv), in Icarus: the test file
# tests/cases/model_params_typ.txt loads, and each broken copy of it (made in build/model/params/)
# stops the model with $fatal and its message: a missing key, an unknown key, a value that is not a
# number, a line with a third field, a key given twice, beta out of range, nb that does not match the
# port, a band whose codes do not raise the frequency, bands out of order.
# Prints one line a check and 'N passed, M failed'; exits non-zero when a check failed or the
# model could not be built.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/model/params
mkdir -p "$out"
good=$root/tests/cases/model_params_typ.txt
rtl=(ilcm_pkg ilcm_sync ilcm_edge_count ilcm_win_count ilcm_lock_det ilcm_monitor ilcm_regs
     ilcm_handover ilcm_seq ilcm_track ilcm_ctrl)
mdl=(ilcm_ring_model ilcm_pulse_model ilcm_bbpd_model ilcm_div_model ilcm_dcd_model ilcm_analog_model
     ilcm_closed_loop tb_model)
srcs=()
for f in "${rtl[@]}"; do srcs+=("$root/rtl/$f.sv"); done
for f in "${mdl[@]}"; do srcs+=("$root/model/$f.sv"); done
iverilog -g2012 -o "$out/tb_model.vvp" -s tb_model "${srcs[@]}" > "$out/build.log" 2>&1 \
  || { cat "$out/build.log"; echo "0 passed, 1 failed"; exit 1; }
pass=0 fail=0
expect() {  # name, file, 0 = must run to the lock flag / 1 = must stop with a message matching $4
  local name=$1 file=$2 want=$3 msg=${4:-}
  local log=$out/$name.log
  timeout 120 vvp -n "$out/tb_model.vvp" +params="$file" +mode=cold +max_cycles=3000 > "$log" 2>&1
  local rc=$?
  if [[ $want == 0 ]]; then
    if [[ $rc == 0 ]] && grep -q "^lock_time_us = " "$log"; then pass=$((pass + 1)); echo "PASS $name"
    else fail=$((fail + 1)); echo "FAIL $name (status $rc)"; fi
  else
    if [[ $rc != 0 ]] && grep -q "FATAL" "$log" && grep -q -- "$msg" "$log"; then pass=$((pass + 1)); echo "PASS $name"
    else fail=$((fail + 1)); echo "FAIL $name (status $rc, wanted a fatal: $msg)"; fi
  fi
}
mk() { local name=$1; shift; sed "$@" "$good" > "$out/$name.txt"; echo "$out/$name.txt"; }
expect good "$good" 0
expect missing_key "$(mk missing_key '/^beta_late /d')" 1 "key beta_late missing"
expect missing_band "$(mk missing_band '/^f_b17_hi_hz /d')" 1 "key f_b17_hi_hz missing"
expect unknown_key "$(mk unknown_key '$a beta_middle 0.5')" 1 "unknown key beta_middle"
expect bad_band_key "$(mk bad_band_key '$a f_b64_mid_hz 4e9')" 1 "unknown key f_b64_mid_hz"
expect not_a_number "$(mk not_a_number 's/^bb_sigma_ps .*/bb_sigma_ps 1.0ps/')" 1 "is not a number"
expect third_field "$(mk third_field 's/^seed .*/seed 1 2/')" 1 "does not parse"
expect key_only "$(mk key_only 's/^seed .*/seed/')" 1 "does not parse"
expect twice "$(mk twice '$a seed 3')" 1 "given twice"
expect beta_range "$(mk beta_range 's/^beta_early .*/beta_early 1.5/')" 1 "beta_early"
expect nb_mismatch "$(mk nb_mismatch 's/^nb .*/nb 5/')" 1 "nb = 5"
expect band_codes "$(mk band_codes 's/^f_b3_hi_hz .*/f_b3_hi_hz 1.0e9/')" 1 "not increasing with the code"
expect band_order "$(mk band_order 's/^f_b9_mid_hz .*/f_b9_mid_hz 5.9e9/; s/^f_b9_hi_hz .*/f_b9_hi_hz 6.0e9/')" 1 "mid frequency"
expect no_file "$out/does_not_exist.txt" 1 "cannot open"
echo "$pass passed, $fail failed"
[[ $fail == 0 ]]
