#!/usr/bin/env bash
# Build the co-simulation object of the self-test bench: the product's whole logic (rtl/ilcm_ctrl.sv
# and its parts) inside benches/selftest_cosim.sv (ilcm_selftest_top, its register script and trace),
# compiled by Icarus for ngspice's d_cosim. Output: build/cosim/NAME.vvp (never committed).
#
# usage: bash benches/build_selftest.sh --name NAME --bias-wait B --srch-win W --settle S
#            --fine-bits F --fail-tol T [--trace 0|1]
# The register values are given to the module as parameters (iverilog -P ilcm_selftest_top.X=V);
# its register script writes them through the register port before CTRL.start.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/cosim
name="" bias="" win="" settle="" fine="" tol="" trace=1
while (( $# )); do
  case $1 in
    --name) name=$2; shift 2 ;;
    --bias-wait) bias=$2; shift 2 ;;
    --srch-win) win=$2; shift 2 ;;
    --settle) settle=$2; shift 2 ;;
    --fine-bits) fine=$2; shift 2 ;;
    --fail-tol) tol=$2; shift 2 ;;
    --trace) trace=$2; shift 2 ;;
    *) echo "build_selftest: unknown option $1" >&2; exit 2 ;;
  esac
done
[[ $name =~ ^[a-z0-9_]+$ ]] || { echo "build_selftest: --name in lowercase letters, digits, _" >&2; exit 2; }
for v in "$bias" "$win" "$settle" "$fine" "$tol" "$trace"; do
  [[ $v =~ ^[0-9]+$ ]] || { echo "build_selftest: '$v' is not a whole number" >&2; exit 2; }
done
(( bias < 1024 && win >= 1 && win < 256 && settle < 16 && fine < 4 && tol < 16 && trace < 2 )) \
  || { echo "build_selftest: a value outside its register field" >&2; exit 2; }
rtl=(ilcm_pkg ilcm_sync ilcm_edge_count ilcm_win_count ilcm_lock_det ilcm_monitor ilcm_regs
     ilcm_handover ilcm_seq ilcm_track ilcm_ctrl)
srcs=()
for f in "${rtl[@]}"; do srcs+=("$root/rtl/$f.sv"); done
srcs+=("$root/benches/selftest_cosim.sv")
mkdir -p "$out"
top=ilcm_selftest_top
iverilog -g2012 -o "$out/$name.vvp" -s $top -P $top.BIAS_WAIT_P="$bias" -P $top.SRCH_WIN_P="$win" \
  -P $top.SETTLE_P="$settle" -P $top.FINE_BITS_P="$fine" -P $top.FAIL_TOL_P="$tol" -P $top.TRACE="$trace" \
  "${srcs[@]}"
echo "build_selftest: $out/$name.vvp (BIAS_WAIT $bias, SRCH_WIN $win, SETTLE $settle, FINE_BITS $fine, FAIL_TOL $tol)"
