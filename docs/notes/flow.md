# The logic through the kit's stock OpenROAD flow (bench "flow")

## What it does
`bash flow/run.sh` puts ilcm_ctrl through OpenROAD-flow-scripts ($FLOW_HOME, platform asap7) out
of tree: make runs in the run folder (build/flow, or FLOW_OUT) with `-f $FLOW_HOME/Makefile`,
DESIGN_CONFIG = flow/config.mk, WORK_HOME = the run folder (results/, logs/, reports/, objects/
there), NUM_CORES = 1, to the target `finish` (synthesis, floorplan, placement, clock tree,
global and detailed route, fill, final report with OpenRCX extraction to 6_final.spef). Nothing is
written under $FLOW_HOME. `make lvs` is not used (it fails as installed), nor `make drc`.

Then flow/sta.tcl times the routed database (6_final.odb) with its extraction (6_final.spef) in
one openroad session a corner: the slow Liberty (WC: SS, 0.63 V, 100 C) alone, then the fast one
(BC: FF, 0.77 V, 25 C) alone, the lists that the flow itself used (`make print-SLOW_LIB_FILES`,
`print-FAST_LIB_FILES`). Each session reads flow/ilcm_ctrl.sdc, propagates the clocks, applies
the derate (early 0.95, late 1.05, on cell and net delays), counts recovery and removal with
setup and hold, and appends a section to report.txt: the time unit, the derates, the periods
loaded, worst setup and hold slack and their end points, total negative slacks, both slacks once
more with no derate (a check that the derate acts), and the count of unconstrained end points
(check_setup). run.sh adds the detailed router's last "Number of violations" from its log
(5_2_route.log) and the count of entries in its final DRC report (5_route_drc.rpt).

`python3 benches/flow.py` runs run.sh (or, with FLOW_RUN_DIR=DIR, only parses the run in DIR) and
prints `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns`,
`derate_pct`, `ref_period_ns`, `div_period_ns` (from the create_clock lines of the flow's final
SDC, 6_final.sdc, which must equal the periods the timer loaded) and `route_violations` (log and
report must agree). Every number in the report is converted from the unit the report states (ps
on asap7). A failed flow or timing session, a missing report, section, corner or line, a slack
with no path, an unconstrained end point or a derate that did not act: exit 1 with one line.
tests/test_flow_bench.py holds its parsing to hand-written reports (tests/cases/flow/).

## Settings and why
- Synthesis reads the RTL in its source order through yosys's slang front end
  (SYNTH_HDL_FRONTEND = slang, which this ORFS supports and this yosys has built in).
- CORNER = WC: synthesis and the single-corner steps use the slow Liberty (the platform's default
  is the fast one). CORNERS = slow fast with SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) and
  FAST_LIB_FILES = $(BC_NLDM_LIB_FILES): placement, tree and route repair see both, setup is
  repaired at the slow corner and hold at the fast one.
- HOLD_SLACK_MARGIN = 20 (ps): the flow repairs hold on placement and global-route parasitics;
  the figures come from the extraction of the routed layout, one corner a session.
- Floorplan: CORE_UTILIZATION 55 %, aspect ratio 1, 2 um core margin, PLACE_DENSITY 0.72, one site
  of padding each side of every cell in global and detailed placement (the density counts it). The
  logic is small (573 um2 of cells after synthesis, 4252 instances, 596 of them tie cells: every
  flop with an asynchronous reset maps to DFFASRHQNx1, whose unused set input is tied high); the
  room left takes hold buffers; the padding makes the router's pin access four times cheaper.
  (Until commit bec88b6: 40 %, density 0.60, no padding; the note "Flow bench: where its time goes,
  and what was changed for it" has both states' runs.)
- Routing on M2 to M5 (MAX_ROUTING_LAYER; the global routes used no M6 or M7), M2 derated by 0.6 in
  the global route (flow/grt_layers.tcl). The global route's repair is skipped
  (SKIP_INCREMENTAL_REPAIR; it moved no cell) so that the detailed router reuses its pin access
  (-no_pin_access). The clock tree step's repair stays.
- SDC (ps and fF, asap7's units): clk_ref at 3333 ps (300 MHz, the top of the reference range),
  div8 at 1666 ps (600 MHz, 4.8 GHz / 8).
  - div8 to clk_ref (ilcm_edge_count's Gray-coded count into ilcm_sync's two flops):
    set_max_delay -ignore_clock_latency of one div8 period on the data path, with the hold check
    dropped (set_false_path -hold): a bus-skew bound (OpenSTA has no set_bus_skew), so that a
    sample reads the count before or after one edge. div16's single-bit synchroniser is covered by
    the same bound. No clock-group or full false path, which would leave the crossing unbounded.
    No path runs from clk_ref into div8, so no exception is written for that direction.
  - bb, dcd_hi, dcd_lo and rst_n are asynchronous (two-flop synchronisers in ilcm_track,
    ilcm_monitor, and the reset synchronisers in ilcm_ctrl and ilcm_edge_count): an input delay of 0
    on clk_ref, a max delay of one reference period to the first stage, hold / removal dropped.
  - The register port (reg_addr, reg_wdata, reg_we in; reg_rdata out) and every other output
    (each a flop or a multiplexer of flops on clk_ref): 20 % of the clk_ref period outside the
    block (666.6 ps), for setup and hold; the block keeps 80 %. The budgets count from the clock
    at its port, not from the mean arrival at the registers.
  - Inputs driven by BUFx2_ASAP7_75t_R, outputs loaded with 2 fF.
  - The derate stands in the SDC as well, so the flow repairs against it (it survives in the SDC
    that each step writes); flow/sta.tcl applies it again before reading the slacks.
  - No clock uncertainty is set; the 5 % derate is the only on-chip margin.

## The runs and figures
The settings of commit bec88b6 (the floorplan, layers and router arguments above), one run on
2026-12-20 through the sign-off command (`signoff sim signoff/ilcm.toml flow --corner tt -j 1 --out
build/signoff-flow`, run folder build/flow), every row met: setup 0.6487 ns (slow) and 1.1711 ns
(fast), hold 0.0513 ns (slow) and 0.0224 ns (fast), derate 5.00 %, periods 3.3330 and 1.6660 ns,
0 route violations (the router's passes ended on 912, 57, 22, 0). Worst setup at both corners the
div8 counter's top bit (u_count.bin8[15]), worst hold at both corners u_count.u_sync.q[14]. Before
them and after, like for like: the note "Flow bench: where its time goes, and what was changed for
it", section "The run after, and the figures before and after".

The state before (commit 8ca950f: 40 % utilisation, density 0.60, no padding, routing to M7, the
router's own pin access): three runs on 2026-12-19, each the whole flow and both timing sessions, gave the
same figures (the flow is deterministic here: runs 2 and 3 show equal database hashes at every
step that writes one):
1. `bash flow/run.sh` (run folder build/flow, measured with /usr/bin/time);
2. `FLOW_OUT=build/flow-standalone python3 benches/flow.py` (the bench standalone);
3. `signoff sim signoff/ilcm.toml flow --corner tt -j 1 --out build/signoff-flow` (the bench
   through the sign-off command, run folder build/flow; runs 2 and 3 side by side).
run.sh's guard against an empty, root or project run folder was added after these runs.

| figure | value | row |
|---|---|---|
| setup_slack_slow_ns | 0.6599 | met (at least 0) |
| hold_slack_slow_ns | 0.0517 | met (at least 0) |
| setup_slack_fast_ns | 1.1752 | met (at least 0) |
| hold_slack_fast_ns | 0.0228 | met (at least 0) |
| derate_pct | 5.00 | met (at least 5) |
| ref_period_ns | 3.3330 | met (at most 3.3334) |
| div_period_ns | 1.6660 | met (at most 1.6667) |
| route_violations | 0 | met (at most 0) |

The verdicts are those of run 3 (its spec/table.md; `signoff sim` says "Not a sign-off": the
whole sign-off run was not made). Worst setup at both corners: the div8 counter's top bit
(u_count.bin8[15], the binary count's carry chain at 1666 ps); worst hold at both corners:
clk_ref's second synchroniser stage of the Gray word (u_count.u_sync.q[0], flop to flop through
one inverter). Underated, the same slacks were 0.7098 / 0.0610 ns (slow) and 1.1998 / 0.02765 ns
(fast). No end point was unconstrained. The router's iterations ended on 1062, 70, 59, 1, 1, 0
violations. The flow's own final report (two corners in one session) gave the same worst setup
slack, 659.86 ps. After the flow: 621 um2 of cells, 44 % of the core.
No slack was negative, so neither the constraints nor the floorplan were changed after the first
run, and the RTL needs no timing fix.

## Cost
One core (NUM_CORES = 1 and one openroad thread a timing session). The runs above, on a machine
carrying other work (load about 7 to 8 on 8 cores): run 1 took 1478 s wall (24.6 minutes; user
1402 s, system 74 s; peak resident 3.6 GB, in the detailed router), of which the flow 1467 s and the
two timing sessions about 11 s; run 2, 1494 s (24.9 minutes); run 3, 24.4 minutes. The detailed
router took most of it (1131 s of the flow's 1428 s in run 1), global route with its repair 119 s,
everything else under a minute a step.
Since commit bec88b6 the bench prints its own cost, `cpu_minutes` (the CPU time of flow/run.sh and
all it ran, as run.sh measured it), and each step's CPU and wall time as comments. Its run through
the sign-off command on 2026-12-20 (load about 7.5): 33.7 core-minutes, 2090 s wall, the detailed
router 25.9 minutes of it (four passes); the same state as the runs above cost an estimated 42 under
that load (the note "Flow bench: where its time goes, and what was changed for it"). The [[bench]]
entry allows 60 minutes.

## What was not done
- `make lvs` and `make drc` were not run; route_violations is the detailed router's own count.
- asap7 has one extraction rule set: both corners read the same 6_final.spef.
- The flow's two-corner sessions warn about the fast Liberty's XOR, XNOR and half-adder arcs
  (flow-fast-liberty-arcs.md); the figures come from one-corner sessions.
- The signoff command's own block timing (port budgets from the mean arrival, pulse width, clock
  slew and skew checks) is not run on this logic: the configuration is of kind models, and the
  logic's flow rows are this bench's figures.
