#!/usr/bin/env bash
# Run one block deck (benches/blocks/NAME.sp) at one corner, in its own folder build/blocks/NAME/CORNER.
# The deck starts with '.include header.sp' (written here from the specification's corner) and
# includes its cells as ip/NAME.sp (found through ngspice's sourcepath, set to the project root);
# kit standard cells are in kitcells.sp, written here.
# usage: bash benches/run_block.sh NAME [CORNER] [--temp T] [--vdd V]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
name=$1; corner=${2:-tt}; shift $(( $# < 2 ? $# : 2 ))
dir=$root/build/blocks/$name/$corner${SUFFIX:-}
mkdir -p "$dir"
python3 "$root/benches/header.py" "$corner" "$@" > "$dir/header.sp"
cat > "$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
setcs sourcepath = ( \$sourcepath '$root' )
INIT
# the kit's standard cells a block deck may use (drivers and loads), copied by benches/kitcells.py
python3 "$root/benches/kitcells.py" "$dir/kitcells.sp" INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L \
  INVx4_ASAP7_75t_L BUFx2_ASAP7_75t_L AND2x2_ASAP7_75t_L XOR2xp5_ASAP7_75t_L
cp "$root/benches/blocks/$name.sp" "$dir/deck.sp"
cd "$dir"
SPICE_USERINIT_DIR=$dir ngspice -b deck.sp > run.log 2>&1 || { tail -n 30 run.log; echo "run_block: ngspice failed, see $dir/run.log" >&2; exit 1; }
if grep -qiE "^\s*(error|fatal)|simulation\(s\) aborted|Timestep too small" run.log; then
  grep -iE "^\s*(error|fatal)|aborted|Timestep too small" run.log | head; echo "run_block: errors in $dir/run.log" >&2; exit 1
fi
cat run.log
