#!/usr/bin/env bash
# Build the model bench (model/tb_model.sv: the logic rtl/ilcm_ctrl.sv around the macro's model)
# under Verilator into build/model/tb/, and copy the binary to DEST for the caller to run, so that
# a later build never replaces a binary that is running. Callers running side by side (one a corner)
# take turns on a lock (flock); the build is skipped when the binary is newer than every source.
# Used by run_cold_start.sh, run_step.sh, run_fstep.sh. Fails (non-zero) when Verilator is missing
# or the build fails.
# usage: bash model/build_model.sh DEST
set -euo pipefail
[[ $# -eq 1 ]] || { echo "usage: bash model/build_model.sh DEST" >&2; exit 2; }
dest=$1
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/model/tb
mkdir -p "$out"
rtl=(ilcm_pkg ilcm_sync ilcm_edge_count ilcm_win_count ilcm_lock_det ilcm_monitor ilcm_regs
     ilcm_handover ilcm_seq ilcm_track ilcm_ctrl)
mdl=(ilcm_ring_model ilcm_pulse_model ilcm_bbpd_model ilcm_div_model ilcm_dcd_model ilcm_analog_model
     ilcm_closed_loop tb_model)
srcs=()
for f in "${rtl[@]}"; do srcs+=("$root/rtl/$f.sv"); done
for f in "${mdl[@]}"; do srcs+=("$root/model/$f.sv"); done
command -v verilator > /dev/null || { echo "build_model: verilator not found" >&2; exit 1; }
command -v flock > /dev/null || { echo "build_model: flock not found" >&2; exit 1; }
exe=$out/obj/Vtb_model
exec 9> "$out/build.lock"
flock 9
stale=1
if [[ -x $exe ]]; then
  stale=0
  for s in "${srcs[@]}" "$0"; do [[ $s -nt $exe ]] && stale=1; done
fi
if (( stale )); then
  rm -f "$exe"
  verilator --binary --timing -j 2 -Wno-fatal -Wno-BLKSEQ -Wno-PROCASSINIT --top-module tb_model \
    -Mdir "$out/obj" "${srcs[@]}" > "$out/build.log" 2>&1 \
    || { tail -n 20 "$out/build.log" >&2; echo "build_model: verilator build failed" >&2; exit 1; }
  [[ -x $exe ]] || { echo "build_model: no binary after the build" >&2; exit 1; }
fi
cp "$exe" "$dest"
chmod u+x "$dest"
