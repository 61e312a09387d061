#!/usr/bin/env bash
# Build and run the loop model (model/tb_loop_model.sv around rtl/ilcm_track.sv) under Verilator,
# and the settle study once more under Icarus as a cross-check of the two simulators.
# usage: bash model/run_loop_model.sh [plusargs...]   e.g. +kdac=2.0e6 +fref=300e6 +mode=lin
# Writes build/model/loop_model.log (Verilator, all studies) and build/model/loop_model_icarus.log.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/model
mkdir -p "$out"
srcs=("$root/model/tb_loop_model.sv" "$root/model/ilcm_ring_bb_model.sv" "$root/rtl/ilcm_track.sv")
verilator --binary --timing -Wno-fatal -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND -Wno-REALCVT -Wno-ZERODLY \
  --top-module tb_loop_model -Mdir "$out/verilator" "${srcs[@]}" > "$out/verilator_build.log" 2>&1 \
  || { tail -n 20 "$out/verilator_build.log"; exit 1; }
"$out/verilator/Vtb_loop_model" "$@" | tee "$out/loop_model.log"
grep -q "^loop model: done" "$out/loop_model.log" || { echo "run_loop_model: the model did not finish" >&2; exit 1; }
iverilog -g2012 -o "$out/tb_loop_model.vvp" -s tb_loop_model "${srcs[@]}"
vvp -n "$out/tb_loop_model.vvp" +mode=settle "$@" > "$out/loop_model_icarus.log"
if diff <(grep "^settle" "$out/loop_model.log") <(grep "^settle" "$out/loop_model_icarus.log") > /dev/null; then
  echo "run_loop_model: Icarus and Verilator settle results agree"
else
  echo "run_loop_model: Icarus and Verilator settle results differ" >&2; exit 1
fi
