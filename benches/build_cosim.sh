#!/usr/bin/env bash
# Build the co-simulation object of the loop logic (rtl/ilcm_loop_core.sv) for ngspice's d_cosim,
# and the kit cells that the co-simulation decks include. Everything goes to build/cosim/ (never
# committed).
#
# usage: bash benches/build_cosim.sh [--name NAME] [--preset P] [--gain G] [--trk-wait N]
#            [--window W] [--step-cycles S] [--hist H] [--min-toggles M] [--trk-min T] [--delay-ps D]
#            [--sim icarus|verilator] [--trace 0|1]
#   NAME         object name (default cosim_smoke): build/cosim/NAME.vvp (Icarus) or NAME.so
#                (Verilator), and build/cosim/NAME.model.sp, the .model line that a deck includes
#   P            preset DAC code (0 .. 2^ND - 1, ND from rtl/ilcm_pkg.sv)
#   G            integrator gain (2^-F LSB a reference cycle); default: the tracking gain's reset
#                value in rtl/ilcm_pkg.sv (R_GAIN_TRK), which the module takes when G is not given
#   N            reference cycles from the reset's release to the start of tracking
#   W, S, H, M, T  the run's sequencing (rtl/ilcm_loop_core.sv): lock window, cycles after the step,
#                the settled flag's history, its least count of decision changes and its least
#                count of cycles at the tracking gain
#   D            d_cosim output delay in ps (the logic's clock-to-output; the XSPICE default is 1 ns)
#   --trace      1 (default): the module prints one progress line a reference cycle ("loop: cycle N dac
#                D phase_ps P settled S step T", rtl/ilcm_loop_core.sv TRACE), which the loop bench
#                copies to the terminal while ngspice runs; 0: silent
# The per-run settings are given to the module as parameters at compile time (iverilog -P
# ilcm_loop_core.X=V, or verilator -GX=V through ngspice's vlnggen).
#
# What a deck then writes (ports are listed MSB first, as the vectors are declared; both Icarus and
# Verilator map the first listed port to the vector's top bit):
#   .include build/cosim/NAME.model.sp                   (defines model NAME)
#   Acore [div8 bb rst_n clk_ref] [done step_n step settled bb_sync sat_hi sat_lo div16
#   + d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] NAME
# The generated .model line is, for Icarus:
#   .model NAME d_cosim simulation="ivlng" sim_args=["<root>/build/cosim/NAME.vvp"] delay=25p
# and for Verilator:
#   .model NAME d_cosim simulation="<root>/build/cosim/NAME.so" delay=25p
# (the loop bench copies the object into its run folder and names it by a lowercase relative
# path: ngspice lowercases sim_args).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/cosim
name=cosim_smoke preset=512 gain="" trk_wait=1 window=32 step_cycles=16 hist=16 min_toggles=2 trk_min=6
delay_ps=25 sim=icarus trace=1
while (( $# )); do
  case $1 in
    --name) name=$2; shift 2 ;;
    --preset) preset=$2; shift 2 ;;
    --gain) gain=$2; shift 2 ;;
    --trk-wait) trk_wait=$2; shift 2 ;;
    --window) window=$2; shift 2 ;;
    --step-cycles) step_cycles=$2; shift 2 ;;
    --hist) hist=$2; shift 2 ;;
    --min-toggles) min_toggles=$2; shift 2 ;;
    --trk-min) trk_min=$2; shift 2 ;;
    --delay-ps) delay_ps=$2; shift 2 ;;
    --sim) sim=$2; shift 2 ;;
    --trace) trace=$2; shift 2 ;;
    *) echo "build_cosim: unknown option $1" >&2; exit 2 ;;
  esac
done
for v in "$trace" "$preset" "$trk_wait" "$window" "$step_cycles" "$hist" "$min_toggles" "$trk_min" "$delay_ps" ${gain:+"$gain"}; do
  [[ $v =~ ^[0-9]+$ ]] || { echo "build_cosim: '$v' is not a whole number" >&2; exit 2; }
done
pkg=$root/rtl/ilcm_pkg.sv
[[ -f $pkg ]] || { echo "build_cosim: $pkg is missing (widths and reset values)" >&2; exit 1; }
nd=$(sed -n 's/^ *localparam int ND *= *\([0-9]*\);.*/\1/p' "$pkg")
gw=$(sed -n 's/^ *localparam int GW *= *\([0-9]*\);.*/\1/p' "$pkg")
[[ $nd =~ ^[0-9]+$ && $gw =~ ^[0-9]+$ ]] || { echo "build_cosim: no ND or GW in $pkg" >&2; exit 1; }
(( preset < (1 << nd) && delay_ps >= 1 && hist >= 2 && window >= 1 && step_cycles >= 1 )) \
  || { echo "build_cosim: preset < 2^$nd, delay >= 1 ps, hist >= 2, window and step cycles >= 1" >&2; exit 2; }
[[ $trace == 0 || $trace == 1 ]] || { echo "build_cosim: --trace 0 or 1" >&2; exit 2; }
[[ -z $gain ]] || (( gain < (1 << gw) )) || { echo "build_cosim: gain < 2^$gw" >&2; exit 2; }
mkdir -p "$out"
srcs=("$pkg" "$root/rtl/ilcm_handover.sv" "$root/rtl/ilcm_loop_core.sv" "$root/rtl/ilcm_track.sv" "$root/rtl/ilcm_div2.sv")
params=(PRESET="$preset" TRK_WAIT="$trk_wait" WINDOW="$window" STEP_CYCLES="$step_cycles" HIST="$hist"
        MIN_TOGGLES="$min_toggles" TRK_MIN="$trk_min" TRACE="$trace")
[[ -z $gain ]] || params+=(GAIN="$gain")

case $sim in
  icarus)
    pargs=()
    for p in "${params[@]}"; do pargs+=(-P "ilcm_loop_core.$p"); done
    iverilog -g2012 -o "$out/$name.vvp" -s ilcm_loop_core "${pargs[@]}" "${srcs[@]}"
    model=".model $name d_cosim simulation=\"ivlng\" sim_args=[\"$out/$name.vvp\"] delay=${delay_ps}p"
    ;;
  verilator)
    # vlnggen names its object after the first *.v file; these are *.sv, so it writes '.so' and
    # '_obj_dir' in the working folder: build in a folder of its own and rename.
    work=$out/$name.vl
    rm -rf "$work"; mkdir -p "$work"
    gargs=()
    for p in "${params[@]}"; do gargs+=("-G$p"); done
    ( cd "$work" && ngspice vlnggen -- --top-module ilcm_loop_core "${gargs[@]}" "${srcs[@]}" \
        > vlnggen.log 2>&1 )
    [[ -f $work/.so ]] || { tail -n 20 "$work/vlnggen.log"; echo "build_cosim: vlnggen failed" >&2; exit 1; }
    mv "$work/.so" "$out/$name.so"
    model=".model $name d_cosim simulation=\"$out/$name.so\" delay=${delay_ps}p"
    ;;
  *) echo "build_cosim: --sim icarus or verilator" >&2; exit 2 ;;
esac
{
  echo "* generated by benches/build_cosim.sh: ${params[*]} sim=$sim"
  echo "$model"
} > "$out/$name.model.sp"

# Kit standard cells for the bridges' buffers and loads, copied by benches/kitcells.py (which says
# what it changes in its copy and why).
python3 "$root/benches/kitcells.py" "$out/kit_cells.sp" BUFx2_ASAP7_75t_L INVx1_ASAP7_75t_L
echo "build_cosim: $out/$name.model.sp ($sim; ${params[*]}; delay ${delay_ps} ps), $out/kit_cells.sp"
