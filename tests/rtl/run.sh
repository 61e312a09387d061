#!/usr/bin/env bash
# Self-checking benches of the logic's parts: the tracking integrator, the logic divide-by-2 and the
# co-simulation top (tb_ilcm_track), acquisition and its hand-over to tracking (tb_ilcm_handover),
# the sequencer's acquisition state (tb_ilcm_seq_acq) and its detector-offset calibration
# (tb_ilcm_seq_cal, with the package's NT = 5, and tb_ilcm_seq_cal@nt7, the same bench and sequencer
# with a copy of the package at NT = 7 written to the build folder), the two-flop synchroniser
# (tb_ilcm_sync), the monitor's duty flags (tb_ilcm_monitor) and the lock detector's windows on a
# slowly slipping ring (tb_ilcm_lock_det), with the lint of the whole logic and the checks of the
# model's parameter-file reader.
# usage: bash tests/rtl/run.sh [icarus|verilator|both]     (default both)
# Builds in build/tests/rtl/ (not committed). Stages:
#   lint      verilator --lint-only -Wall on rtl/ilcm_ctrl.sv and its parts (one check: no warning)
#   Icarus    each bench, 4-state (the reset checks see X; an unknown bb is reported)
#   Verilator the same benches, 2-state with --x-initial-edge, so that a reset low from the first
#             instant still fires the asynchronous resets (without it, flops start at 0, see no edge)
#   params    model/test_params.sh (the model stops on a broken parameter file)
# Each bench and stage prints its own 'N passed, M failed'; the closing line is the sum over them.
# Exits non-zero when any check fails or a tool fails.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/tests/rtl
mkdir -p "$out"
# each bench's sources (rtl/ names without .sv, the bench last); a bench NAME@VARIANT is the bench
# NAME (its module the top) with its sources, where ilcm_pkg@nt7 is the package copy at NT = 7
declare -A bench_rtl=(
  [tb_ilcm_track]="ilcm_pkg ilcm_track ilcm_div2 ilcm_handover ilcm_loop_core"
  [tb_ilcm_handover]="ilcm_pkg ilcm_handover"
  [tb_ilcm_seq_acq]="ilcm_pkg ilcm_win_count ilcm_handover ilcm_seq"
  [tb_ilcm_seq_cal]="ilcm_pkg ilcm_win_count ilcm_handover ilcm_seq"
  [tb_ilcm_seq_cal@nt7]="ilcm_pkg@nt7 ilcm_win_count ilcm_handover ilcm_seq"
  [tb_ilcm_sync]="ilcm_sync"
  [tb_ilcm_monitor]="ilcm_pkg ilcm_sync ilcm_win_count ilcm_monitor"
  [tb_ilcm_lock_det]="ilcm_pkg ilcm_lock_det"
)
benches=(tb_ilcm_track tb_ilcm_handover tb_ilcm_seq_acq tb_ilcm_seq_cal tb_ilcm_seq_cal@nt7 tb_ilcm_sync
         tb_ilcm_monitor tb_ilcm_lock_det)
bench_srcs() {  # the source files of bench $1
  local f
  for f in ${bench_rtl[$1]}; do
    if [[ $f == ilcm_pkg@nt7 ]]; then echo "$out/ilcm_pkg_nt7.sv"; else echo "$root/rtl/$f.sv"; fi
  done
  echo "$root/tests/rtl/${1%@*}.sv"
}
# the package at NT = 7 (mid code 64): both edits must apply, or the copy is not written and the
# benches that read it fail to build
rm -f "$out/ilcm_pkg_nt7.sv"
nt7=$(sed -e 's/localparam int NT = 5;/localparam int NT = 7;/' \
          -e "s/localparam logic \[NT-1:0\] R_TRIM = 5'd16;/localparam logic [NT-1:0] R_TRIM = 7'd64;/" \
          "$root/rtl/ilcm_pkg.sv")
if grep -q "localparam int NT = 7;" <<< "$nt7" && grep -q "R_TRIM = 7'd64;" <<< "$nt7"; then
  printf '%s\n' "$nt7" > "$out/ilcm_pkg_nt7.sv"
else
  echo "run.sh: the NT = 7 copy of rtl/ilcm_pkg.sv could not be made (NT or R_TRIM not found)"
fi
ctrl=()
for f in ilcm_pkg ilcm_sync ilcm_edge_count ilcm_win_count ilcm_lock_det ilcm_monitor ilcm_regs \
         ilcm_handover ilcm_seq ilcm_track ilcm_ctrl; do ctrl+=("$root/rtl/$f.sv"); done
which=${1:-both}
tp=0 tf=0
tally() {  # add the 'N passed, M failed' line of a log to the totals; a log without one fails once
  local line
  line=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$1" | tail -n 1)
  if [[ -z $line ]]; then tf=$((tf + 1)); return; fi
  tp=$((tp + $(cut -d' ' -f1 <<< "$line")))
  tf=$((tf + $(cut -d' ' -f3 <<< "$line")))
}
echo "== lint (verilator -Wall, ilcm_ctrl)"
if verilator --lint-only -Wall --top-module ilcm_ctrl "${ctrl[@]}" > "$out/lint.log" 2>&1 \
   && ! grep -q "^%Warning" "$out/lint.log"; then
  echo "1 passed, 0 failed" | tee -a "$out/lint.log"
else
  cat "$out/lint.log"; echo "0 passed, 1 failed" | tee -a "$out/lint.log"
fi
tally "$out/lint.log"
if [[ $which == icarus || $which == both ]]; then
  for tb in "${benches[@]}"; do
    echo "== Icarus $tb"
    mapfile -t srcs < <(bench_srcs "$tb")
    top=${tb%@*} name=${tb//@/_}
    log=$out/icarus_$name.log
    if iverilog -g2012 -Wall -I "$root/tests/rtl" -o "$out/$name.vvp" -s "$top" "${srcs[@]}" > "$out/icarus_build_$name.log" 2>&1; then
      vvp -n "$out/$name.vvp" > "$log" 2>&1
      grep -vE "^(VCD|WARNING: .*: \\\$fatal)" "$log" | grep -E "FAIL|MISMATCH|passed|rror" | head -n 40
    else
      cat "$out/icarus_build_$name.log"; echo "0 passed, 1 failed" > "$log"
    fi
    tally "$log"
  done
fi
if [[ $which == verilator || $which == both ]]; then
  for tb in "${benches[@]}"; do
    echo "== Verilator $tb"
    mapfile -t srcs < <(bench_srcs "$tb")
    top=${tb%@*} name=${tb//@/_}
    log=$out/verilator_$name.log
    if verilator --binary --timing --x-initial-edge -j "${RTL_JOBS:-2}" -Wno-fatal -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND \
         -Wno-ZERODLY -I"$root/tests/rtl" --top-module "$top" -Mdir "$out/verilator_$name" "${srcs[@]}" \
         > "$out/verilator_build_$name.log" 2>&1; then
      "$out/verilator_$name/V$top" > "$log" 2>&1
      grep -E "FAIL|MISMATCH|passed|rror" "$log" | head -n 40
    else
      tail -n 20 "$out/verilator_build_$name.log"; echo "0 passed, 1 failed" > "$log"
    fi
    tally "$log"
  done
fi
echo "== params (model/test_params.sh)"
bash "$root/model/test_params.sh" > "$out/params.log" 2>&1
grep -E "^FAIL|passed" "$out/params.log"
tally "$out/params.log"
echo "$tp passed, $tf failed"
[[ $tf == 0 ]]
