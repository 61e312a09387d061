#!/usr/bin/env bash
# ilcm_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, asap7), out
# of tree, on up to six threads (FLOW_CORES); then flow/sta.tcl times the routed layout at the slow and at the fast corner,
# one corner a session, and reads the detailed router's violation count.
#
#   bash flow/run.sh            run folder build/flow (emptied first)
#   FLOW_OUT=DIR bash flow/run.sh
#
# The run folder holds the flow's WORK_HOME (results/, logs/, reports/, objects/), make.log,
# sta_slow.log, sta_fast.log and report.txt (what benches/flow.py reads; its [run] section
# holds the wall time and the CPU time, user and system, of this script and all it ran). Nothing is written under
# $FLOW_HOME: make runs in the run folder with the Makefile named by its path. Exit status: 0 when
# the flow and both timing sessions ended and report.txt was written, non-zero otherwise.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${FLOW_OUT:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 2; }

case "$out" in ""|/|"$root"|"$HOME") echo "run.sh: refusing run folder '$out'" >&2; exit 2;; esac
rm -rf "$out"
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"

# Threads: FLOW_CORES, default 6 (or nproc where fewer): the router's workers, whose result does not
# depend on their number (the DEFs of 3- and 6-thread runs of this configuration are byte for byte
# that of the 1-thread run of commit c06bf94: docs/notes/flow-cost.md). The steps run at nice 10, so that the
# threads beyond the first take only the cores that the sign-off's other jobs leave idle. The cores
# are counted without OMP_NUM_THREADS: the sign-off sets it to 1 for every job, and nproc honours it,
# so the flow ran on one thread there (docs/notes/flow-cost.md, "One thread under the sign-off").
ncpu=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
cores=${FLOW_CORES:-$(( ncpu < 6 ? ncpu : 6 ))}
[[ $cores =~ ^[1-9][0-9]*$ ]] || { echo "run.sh: FLOW_CORES='$cores' is not a positive whole number" >&2; exit 2; }
orfs=(nice -n 10 make -f "$FLOW_HOME/Makefile" --no-print-directory
      FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES="$cores")

start=$(date +%s)
echo "run.sh: flow started $(date -u +%FT%TZ), run folder $out" | tee "$out/run.log"
# The stock flow to the final report (synth floorplan place cts route finish); not 'make lvs'.
if ! "${orfs[@]}" finish > "$out/make.log" 2>&1; then
    echo "run.sh: the flow failed (tail of $out/make.log):" >&2
    tail -n 20 "$out/make.log" >&2
    exit 1
fi
flow_end=$(date +%s)

results="$out/results/asap7/ilcm_ctrl/base"
logs="$out/logs/asap7/ilcm_ctrl/base"
reports="$out/reports/asap7/ilcm_ctrl/base"
for f in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef"; do
    [ -s "$f" ] || { echo "run.sh: the flow left no $f" >&2; exit 1; }
done

# The Liberty lists the flow used for each corner, from the flow's own make variables.
libs() { "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"; }
slow_libs=$(libs SLOW_LIB_FILES)
fast_libs=$(libs FAST_LIB_FILES)
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] || { echo "run.sh: no Liberty lists from the flow" >&2; exit 1; }
openroad_exe=$("${orfs[@]}" print-OPENROAD_EXE | sed -n 's/^OPENROAD_EXE: //p')
[ -x "$openroad_exe" ] || { echo "run.sh: no openroad at '$openroad_exe'" >&2; exit 1; }

rm -f "$out/report.txt"
{
    echo "# flow/sta.tcl on $results (6_final.odb, 6_final.spef), SDC flow/ilcm_ctrl.sdc"
    echo "flow_seconds = $((flow_end - start))"
    echo "num_cores = $cores"
} > "$out/report.txt"
for corner in slow fast; do
    if [ "$corner" = slow ]; then lib_list=$slow_libs; else lib_list=$fast_libs; fi
    if ! ILCM_CORNER=$corner ILCM_LIBS="$lib_list" ILCM_RESULTS="$results" \
         ILCM_SDC="$root/flow/ilcm_ctrl.sdc" ILCM_REPORT="$out/report.txt" \
         "$openroad_exe" -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
         > "$out/sta_$corner.log" 2>&1; then
        echo "run.sh: flow/sta.tcl failed at the $corner corner (tail of $out/sta_$corner.log):" >&2
        tail -n 20 "$out/sta_$corner.log" >&2
        exit 1
    fi
done

# The detailed router's count: its last 'Number of violations' in the route log, beside the count
# of entries in its final DRC report (both are kept; benches/flow.py requires them to agree).
route_log="$logs/5_2_route.log"
drc_rpt="$reports/5_route_drc.rpt"
[ -f "$route_log" ] || { echo "run.sh: no detailed-route log $route_log" >&2; exit 1; }
[ -f "$drc_rpt" ] || { echo "run.sh: no detailed-route report $drc_rpt" >&2; exit 1; }
last=$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/' || true)
[ -n "$last" ] || { echo "run.sh: no violation count in $route_log" >&2; exit 1; }
entries=$(grep -cE '^[[:space:]]*violation type:' "$drc_rpt" || true)
end=$(date +%s)
# This script's cost: bash's `times` (user and system time of this shell, then of every child it
# waited for: make and all the flow's steps, both timing sessions), summed in seconds.
times > "$out/times.txt"
cpu=$(awk '{ for (i = 1; i <= NF; i++) {
               if ($i !~ /^[0-9]+m[0-9.]+s$/) bad = 1
               split($i, p, "m"); s += p[1] * 60 + p[2]; n++ } }
           END { if (bad || n != 4) exit 1; printf "%.1f", s }' "$out/times.txt") \
  || { echo "run.sh: garbled times in $out/times.txt" >&2; exit 1; }
{
    echo "[route]"
    echo "route_log_violations = $last"
    echo "route_drc_report_entries = $entries"
    echo "[run]"
    echo "total_seconds = $((end - start))"
    echo "cpu_seconds = $cpu"
    echo "end"
} >> "$out/report.txt"
echo "run.sh: done in $((end - start)) s (flow $((flow_end - start)) s), $cpu s of CPU; $out/report.txt" | tee -a "$out/run.log"
