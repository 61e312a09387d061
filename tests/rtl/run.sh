#!/usr/bin/env bash
# Self-checking bench of the tracking integrator, the logic divide-by-2 and the co-simulation top.
# usage: bash tests/rtl/run.sh [icarus|verilator|both]     (default both)
# Builds in build/tests/rtl/ (not committed); exits non-zero when any check fails or a tool fails.
# Each simulator prints 'N passed, M failed'. Icarus runs 4-state (the reset check sees X);
# Verilator runs 2-state with --x-initial-edge, so that a reset low from the first instant still
# fires the asynchronous resets (without it, flops start at 0 and see no edge).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/tests/rtl
mkdir -p "$out"
srcs=("$root/tests/rtl/tb_ilcm_track.sv" "$root/rtl/ilcm_track.sv" "$root/rtl/ilcm_div2.sv"
      "$root/rtl/ilcm_loop_core.sv")
which=${1:-both}
status=0
if [[ $which == icarus || $which == both ]]; then
  echo "== Icarus"
  iverilog -g2012 -Wall -o "$out/tb_ilcm_track.vvp" -s tb_ilcm_track "${srcs[@]}"
  vvp -n "$out/tb_ilcm_track.vvp" | tee "$out/icarus.log" || status=1
  grep -qE "^[0-9]+ passed, 0 failed$" "$out/icarus.log" || status=1
fi
if [[ $which == verilator || $which == both ]]; then
  echo "== Verilator"
  verilator --binary --timing --x-initial-edge -Wno-fatal -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND \
    -Wno-ZERODLY --top-module tb_ilcm_track -Mdir "$out/verilator" "${srcs[@]}" > "$out/verilator_build.log" 2>&1 \
    || { tail -n 20 "$out/verilator_build.log"; exit 1; }
  "$out/verilator/Vtb_ilcm_track" | tee "$out/verilator.log" || status=1
  grep -qE "^[0-9]+ passed, 0 failed$" "$out/verilator.log" || status=1
fi
exit $status
