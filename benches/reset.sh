#!/usr/bin/env bash
# Reset bench: the whole logic (rtl/ilcm_ctrl.sv) in Icarus, 4-state (benches/reset.sv says what is
# sampled). Prints `unknown_outputs = N` and its own cost, `cpu_minutes = N` (the CPU time, user and
# system, of this shell and of the compile and run, one core). Exit status non-zero only when it
# cannot run: Icarus missing, a compile that fails, or a run that does not print the figure.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/reset
mkdir -p "$out"
command -v iverilog > /dev/null || { echo "reset.sh: iverilog not found" >&2; exit 1; }
rtl=(ilcm_pkg ilcm_sync ilcm_edge_count ilcm_win_count ilcm_lock_det ilcm_monitor ilcm_regs
     ilcm_handover ilcm_seq ilcm_track ilcm_ctrl)
srcs=()
for f in "${rtl[@]}"; do srcs+=("$root/rtl/$f.sv"); done
iverilog -g2012 -o "$out/reset.vvp" -s reset_bench "${srcs[@]}" "$root/benches/reset.sv" \
  > "$out/build.log" 2>&1 || { cat "$out/build.log" >&2; exit 1; }
vvp -n "$out/reset.vvp" > "$out/run.log" 2>&1 || { cat "$out/run.log" >&2; exit 1; }
grep "^# unknown" "$out/run.log" || true
grep -E "^unknown_outputs = [0-9]+$" "$out/run.log" || { echo "reset.sh: no figure" >&2; cat "$out/run.log" >&2; exit 1; }
# bash's `times` (run in this shell, not in a pipe's subshell, whose times start at zero): user and
# system time of this shell, then of its children, as "XmY.YYYs" each.
times > "$out/times.txt"
awk '{ for (i = 1; i <= NF; i++) {
         if ($i !~ /^[0-9]+m[0-9.]+s$/) bad = 1
         split($i, p, "m"); s += p[1] * 60 + p[2]; n++ } }
     END { if (bad || n != 4) exit 1; printf "cpu_minutes = %.4f\n", s / 60 }' "$out/times.txt" \
  || { echo "reset.sh: garbled times" >&2; cat "$out/times.txt" >&2; exit 1; }
