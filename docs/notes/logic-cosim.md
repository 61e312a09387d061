# Co-simulating the loop logic in ngspice (d_cosim): what worked, what failed

## Build and deck syntax that worked (ngspice 45, Icarus 13, Verilator 5.046)
- Build: `bash benches/build_cosim.sh --name NAME --band B --preset P --gain G [--trk-wait N]
  [--en-at-reset 1] [--delay-ps D] [--sim verilator]`. It compiles rtl/ilcm_loop_core.sv,
  ilcm_track.sv, ilcm_div2.sv into build/cosim/NAME.vvp (`iverilog -g2012 -s ilcm_loop_core
  -P ilcm_loop_core.BAND=B ...`) or build/cosim/NAME.so (`ngspice vlnggen -- --top-module
  ilcm_loop_core -GBAND=B ...`), writes build/cosim/NAME.model.sp (the `.model` line, absolute path)
  and build/cosim/kit_cells.sp (BUFx2 and INVx1 from the kit's netlist, see below).
- Per-run settings are module parameters, fixed when the object is built: `-P top.X=V` (Icarus) and
  `-GX=V` (Verilator, passed through vlnggen) both work.
- Model: `.model NAME d_cosim simulation="ivlng" sim_args=["/abs/build/cosim/NAME.vvp"] delay=25p`,
  or `simulation="/abs/build/cosim/NAME.so"` for Verilator (a bare relative .so name is looked up on
  the library path, not in the working folder). d_cosim's own `delay` (output delay) defaults to 1 ns.
- Instance: `Acore [trk_en div8 bb rst_n clk_ref] [bb_sync sat_hi sat_lo div16 inj_en en b4..b0
  d7..d0] NAME`. Both Icarus and Verilator map the first listed port to the vector's top bit: list
  the ports MSB first, as the vectors are declared. Seen in a scratch deck: listed LSB first, the
  band read back as 21 instead of 5 and the clock landed on trk_en.
- Bridges: `adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p`;
  `dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p` into kit BUFx2.
- `.csparam` carries deck parameters into `.control` (a `.param` is not a vector there).

## Failures met
- Kit cells as shipped do not load: their devices are `M*` with `W=`; the OSDI BSIM-CMG models bind
  to `N*` devices only and refuse `W=` ("incorrect model type", then "unknown parameter (w)").
  Fix: the build script prefixes N and drops W= in its copy (build/, not committed).
- Operating point of one BUFx2 + INVx1 did not converge (gmin and source stepping failed, 170k
  iterations, 17 s before a 3 ns transient): the extracted cells carry 0.03-0.7 ohm resistors.
  Fix: resistors below 1 ohm raised to 1 ohm in the copy; op then converges at once (0.5 s in all),
  buffer delay 14.770 -> 14.771 ps (tt, scratch deck).
- "Timestep too small (2.5e-24 s), trouble with node vdd#branch" at a div8 falling edge (16.13 ns):
  a breakpoint set by d_cosim next to a pulse source's corner. Fix: `.option minbreak=1e-14`.
  With `.option klu` the same deck still stopped at its final time point: the deck keeps the default
  solver (ngspice chose SPARSE 1.3 here).
- Time-0 race: a reset asserted at time 0 in a bench can be missed by always blocks that have not
  yet reached their event control (Icarus), and Verilator (2-state, flops start at 0) sees no
  negedge at all. Fix: the bench asserts reset 0.5 ns after time 0; Verilator runs with
  `--x-initial-edge`.
- Icarus 13: `$isunknown({a, b, c})` on a concatenation returned 1 with every bit known (checked in
  a 3-line test); through a function argument (a variable) it is right. The bench uses `known()`.
- vlnggen names its object after the first `*.v` argument; with `*.sv` sources it writes `.so` and
  `_obj_dir` in the working folder. The build script runs it in its own folder and renames.
- A reset released only after two reference edges keeps en low for 2-3 cycles: a transistor run that
  should start with the ring running builds the object with `--en-at-reset 1`.

## Cost
benches/blocks/cosim_smoke.sp at tt (24 kit buffers, 19 kit inverters, 4 ps steps, 48 cycles):
5 min 52 s wall for the whole run (run_block, machine shared with other runs); it printed
cosim_smoke.code_mismatches = 0 and cosim_smoke.ok = 1.
`bash benches/cosim_overhead.sh 12 tt` (12 reference cycles, same deck, ngspice's analysis time):
91.2 s with d_cosim (Icarus), 74.7 s with XSPICE stand-ins in its place: ratio 1.22. Most of the
time is the kit cells' transistors (matrix load 37 of 58 s in a 20 ns scratch run), not the logic.
The Verilator object (`--sim verilator`) was checked only in a digital-only scratch deck (same codes
as Icarus), not timed in the smoke deck.
