#!/usr/bin/env bash
# The cost of the co-simulation: benches/blocks/cosim_smoke.sp run for a fixed number of reference
# cycles twice, as it is (d_cosim with the logic in Icarus) and with the d_cosim instance replaced
# by plain XSPICE stand-ins (div16 a buffered copy of the reference, en and inj_en pulled up, every
# other output pulled down), so that the same analog network (kit buffers and loads) runs with the
# same clocks. Prints ngspice's own analysis time (rusage) for each and their ratio.
# usage: bash benches/cosim_overhead.sh [CYCLES] [CORNER]      (default 12 cycles, tt)
# Needs build/cosim/ from: bash benches/build_cosim.sh --name cosim_smoke --band 5 --preset 100 --gain 255
# Runs the two decks one after the other (one ngspice at a time), in build/cosim/overhead/.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
ncyc=${1:-12}
corner=${2:-tt}
[[ $ncyc =~ ^[0-9]+$ ]] || { echo "cosim_overhead: CYCLES must be a whole number" >&2; exit 2; }
[[ -f $root/build/cosim/cosim_smoke.model.sp ]] || { echo "cosim_overhead: run benches/build_cosim.sh first" >&2; exit 1; }
out=$root/build/cosim/overhead
declare -A took
for kind in cosim standin; do
  dir=$out/$kind
  mkdir -p "$dir"
  python3 "$root/benches/header.py" "$corner" > "$dir/header.sp"
  cat > "$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
setcs sourcepath = ( \$sourcepath '$root' )
INIT
  python3 - "$root/benches/blocks/cosim_smoke.sp" "$dir/deck.sp" "$ncyc" "$kind" <<'PY'
import re, sys
src, dst, ncyc, kind = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4]
text = open(src).read()
text, n = re.subn(r"^\.param ncyc=\d+$", f".param ncyc={ncyc}", text, flags=re.M)
if n != 1:
    sys.exit("cosim_overhead: no '.param ncyc=' line in the smoke deck")
if kind == "standin":
    inst = re.compile(r"^Acore .*\n(\+.*\n)*", re.M)
    if len(inst.findall(text)) != 1:
        sys.exit("cosim_overhead: no single Acore instance in the smoke deck")
    outs = ["q_bbs", "q_sath", "q_satl", "q_inj", "q_en", "q_b4", "q_b3", "q_b2", "q_b1",
            "q_b0", "q_d7", "q_d6", "q_d5", "q_d4", "q_d3", "q_d2", "q_d1", "q_d0"]
    lines = ["* stand-in for the co-simulation (overhead measurement only)",
             ".model sbuf d_buffer rise_delay=25p fall_delay=25p",
             ".model spu d_pullup", ".model spd d_pulldown",
             "Asdiv q_ref q_div16 sbuf"]
    for o in outs:
        lines.append(f"As_{o} {o} {'spu' if o in ('q_inj', 'q_en') else 'spd'}")
    text = inst.sub("\n".join(lines) + "\n", text)
open(dst, "w").write(text)
PY
  ( cd "$dir" && SPICE_USERINIT_DIR=$dir timeout 3600 ngspice -b deck.sp > run.log 2>&1 ) || true
  grep -q "Total analysis time" "$dir/run.log" || { echo "cosim_overhead: $kind run has no analysis time, see $dir/run.log" >&2; exit 1; }
  if grep -qiE "simulation\(s\) aborted|Timestep too small" "$dir/run.log"; then
    echo "cosim_overhead: $kind run aborted, see $dir/run.log" >&2; exit 1
  fi
  took[$kind]=$(grep "Total analysis time" "$dir/run.log" | tail -n 1 | awk '{print $NF}')
  echo "cosim_overhead.${kind}_s = ${took[$kind]}"
done
awk -v a="${took[cosim]}" -v b="${took[standin]}" -v n="$ncyc" \
  'BEGIN { printf "cosim_overhead.cycles = %d\ncosim_overhead.ratio = %.3f\n", n, a / b }'
