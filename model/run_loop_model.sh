#!/usr/bin/env bash
# Build and run the loop model (model/tb_loop_model.sv around rtl/ilcm_track.sv) under Verilator,
# and the settle study (or with +mode=handover the hand-over study) once more under Icarus as a
# cross-check of the two simulators.
# usage: bash model/run_loop_model.sh [plusargs...]   e.g. +kdac=2.0e6 +fref=300e6 +mode=lin
# The hand-over study at the transistor loop's tt figures (0.0093 % of 4 GHz a code, 250 MHz):
#   bash model/run_loop_model.sh +mode=handover +kdac=0.372e6 +fref=250e6 +code0=512.3
# The hand-over study's logic settings are build parameters (HV_HOLD, HV_HOLD_MIN, HV_BACK, HV_TRK_MIN
# and the others in model/tb_loop_model.sv, defaults the package's and benches/loop.py's): this script
# builds the defaults; a sweep builds its own copy with verilator -GHV_HOLD=6 and the like.
# Writes build/model/loop_model.log (Verilator, all studies) and build/model/loop_model_icarus.log.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/model
mkdir -p "$out"
srcs=("$root/rtl/ilcm_pkg.sv" "$root/model/tb_loop_model.sv" "$root/model/ilcm_ring_bb_model.sv" "$root/rtl/ilcm_track.sv"
      "$root/rtl/ilcm_handover.sv" "$root/rtl/ilcm_div2.sv" "$root/rtl/ilcm_loop_core.sv")
verilator --binary --timing -Wno-fatal -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND -Wno-REALCVT -Wno-ZERODLY \
  --top-module tb_loop_model -Mdir "$out/verilator" "${srcs[@]}" > "$out/verilator_build.log" 2>&1 \
  || { tail -n 20 "$out/verilator_build.log"; exit 1; }
"$out/verilator/Vtb_loop_model" "$@" | tee "$out/loop_model.log"
grep -q "^loop model: done" "$out/loop_model.log" || { echo "run_loop_model: the model did not finish" >&2; exit 1; }
iverilog -g2012 -o "$out/tb_loop_model.vvp" -s tb_loop_model "${srcs[@]}"
# a +mode given comes first (the first match is read); without one, Icarus runs the settle study
vvp -n "$out/tb_loop_model.vvp" "$@" +mode=settle > "$out/loop_model_icarus.log"
if diff <(grep -E "^(settle|handover)" "$out/loop_model.log") \
        <(grep -E "^(settle|handover)" "$out/loop_model_icarus.log") > /dev/null; then
  echo "run_loop_model: Icarus and Verilator settle and hand-over results agree"
else
  echo "run_loop_model: Icarus and Verilator settle or hand-over results differ" >&2; exit 1
fi
