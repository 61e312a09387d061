# Flow bench: where its time goes, and what was changed for it

Aim: the flow bench (`python3 benches/flow.py`: ilcm_ctrl through OpenROAD-flow-scripts, asap7, one
core, then flow/sta.tcl at the slow and fast Liberty) at about 10 core-minutes, every row met with
the same constraints (periods, derate, corners, crossing constraints and RTL unchanged).

## Where the time goes (the flow's own logs)
Each step's log ends on `Elapsed time ... CPU time: user U sys S`; benches/flow.py now prints them
as comments, and the router's log gives each of its phases (`DRT-0267 cpu time`). Run "before":
`FLOW_OUT=build/flow-base bash flow/run.sh` on commit db721ee (flow/config.mk as committed there),
2026-12-20 from 02:15 UTC, on this machine carrying other work (load about 7 on 8 cores). It was
stopped in the router's third pass, after 27.2 minutes of the router's CPU (the figures below are its
logs; the rows of that state are those of the note "The logic through the kit's stock OpenROAD flow
(bench "flow")", section "The runs and figures": three identical runs).

| step | CPU s before | note |
|---|---|---|
| synthesis (1_1, 1_2, 1_synth) | 37 | |
| floorplan (2_1 to 2_4) | 49 | 2_2 (no macros) and 2_3 (tap cells) about 9 s each: each step's start-up (both corners' Liberty, LEF, database) is 8 to 9 s |
| placement (3_1 to 3_5) | 126 | |
| clock tree (4_1) | 45 | its repair: no setup or hold violation (20 ps hold margin) |
| global route (5_1) | 236 | 193 of them the router's pin access; its repair found nothing to do |
| detailed route (5_2) | over 1633 | pin access again (193), pass 0 (654, 1062 violations left), pass 1 (691, 70 left), stopped in pass 2 |
| finish (6_*), timing | not reached | |

The detailed router is most of the cost, and within it three things:
- Pin access, run twice: the global-route step runs `pin_access` (ORFS's global_route.tcl) and the
  detailed router computes it again from scratch (3.2 minutes each).
- Full passes: the router's schedule rips up and reroutes everything in passes 0, 1 and 2 (size 7,
  offsets 0, -2, -5, RipUpMode::ALL); a worker (7 by 7 gcells, 4 um a side here) is skipped in a later
  pass only when it holds no violation. Pass 0 leaves about 700 violations and some 360 rechecks at
  worker edges spread over the die (mostly M2 end-of-line keep-out and spacing), so pass 1 runs on
  nearly every worker and costs as much as pass 0; pass 2 (some 60 violations left) costs about
  half of one in the run after. Passes 3 and on work near the few that are left and are short.
- A pass costs about 10 minutes of one core on this loaded machine (that note's runs of commit
  8ca950f, on a machine carrying other work too, took 1131 s for the whole router with six
  passes: the same work runs about twice as slow under today's load). A profile (perf, 15 s of
  pass 0) puts 72 % in each worker's set-up (fixed shapes' costs on its grid 30 %, its design-rule
  checker's polygons 23 %, the grid 10 %) and 27 % in the maze routing; per worker (verbose 2) set-up
  took 1.2 to 3 s and routing 0.6 to 4.5 s, workers in the core margin next to nothing.

## What was tried (each a run of the detailed router alone, or of the global and detailed router,
## from the database of a run above; build/exp*, not kept)
| change | pass 0: time to 20 % / 40 % of its workers, violations then | kept |
|---|---|---|
| none (run "before") | 105 s / 201 s, 224 | - |
| detailed router on M2 to M5 (M6, M7 unused by the global routes) and reusing the global route's pin access | 93 s / -, - | yes |
| the power grid's M1 to M2 vias at 4x their pitch (147,000 V1 cuts -> 37,000), on that | 90 s / -, - | no: no gain, and a weaker grid |
| 55 % utilisation, density 0.72, one site of padding, M2 to M5 (whole flow) | 89 s / 174 s, 184 | yes |
| the same, M2 derated by 0.6 in the global route | 80 s / 155 s, 131 | yes |
| the same, gcells of 1140 nm instead of 570 (workers 8 um a side) | 84 s / 138 s, 110 | no: a change to the router's own grid, for about 10 % |

The percentages are of each pass's workers, so the smaller die's rows (fewer, fuller workers)
compare only roughly. The smaller die (55 % against 40 % utilisation) did not make a pass cheaper
(a pass's cost follows the cells and nets, not the area); it stays because the runs after were made
with it (40 % with padding was not run). The padding's gain is in the pin access: with a site
between neighbours it analyses 4848 single cells instead of 3297 groups of abutting ones, 41 to
45 s instead of 193 s.

## What was changed (flow/config.mk, flow/grt_layers.tcl)
- CORE_UTILIZATION 40 -> 55, PLACE_DENSITY 0.60 -> 0.72, CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
  CELL_PAD_IN_SITES_DETAIL_PLACEMENT 0 -> 1 (the density counts the padding).
- MAX_ROUTING_LAYER M7 -> M5 (the platform's default), MIN_CLK_ROUTING_LAYER stays M4.
- PRE_GLOBAL_ROUTE_TCL = flow/grt_layers.tcl: M2 derated by 0.6 (the platform's fastroute.tcl
  derates M2 to M5 by 0.25).
- SKIP_INCREMENTAL_REPAIR = 1 and DETAILED_ROUTE_ARGS with -no_pin_access: the router reuses the
  access points that the global-route step's pin_access saved in the database. Valid only while
  nothing moves a cell between the two, hence the global route's repair is skipped (it moved no
  cell in the run before: no setup, hold or design violation after the clock tree's repair). The
  clock tree step's repair (setup; hold with HOLD_SLACK_MARGIN = 20 ps at the fast corner) stays.
  In a test run the router with -no_pin_access built the same track assignment as with its own
  pin access (the same wire counts) on the same database.
- Unchanged: the SDC (periods, derate, crossings), the corners, synthesis, the RTL, the power grid,
  the tap cells, the router's iteration limit (64) and its design rules, flow/sta.tcl.

## The run after, and the figures before and after
Run "after": `signoff sim signoff/ilcm.toml flow --corner tt -j 1 --out build/signoff-flow` (the
bench through the sign-off command, run folder build/flow), flow settings of commit bec88b6,
2026-12-20 from 03:38 UTC, the machine at a load of about 7.5 on 8 cores. Every row met (its
spec/table.md; "Not a sign-off": the whole sign-off run was not made).

Each step's CPU seconds (the logs' closing lines; "before" as above):

| step | before | after |
|---|---|---|
| synthesis (3 steps) | 37 | 37 |
| floorplan (4 steps) | 49 | 52 |
| placement (5 steps) | 126 | 128 |
| clock tree | 45 | 46 |
| global route | 236 (pin access 193) | 78 (pin access 41) |
| detailed route: pin access | 193 | 0 (reused) |
| detailed route: pass 0 | 654 (1062 violations left) | 554 (912 left) |
| detailed route: pass 1 | 691 (70 left) | 632 (57 left) |
| detailed route: pass 2 and on | not finished (stopped about 80 s into pass 2) | 331 (22, then 0) |
| detailed route in all | over 1633 | 1554 |
| fill cells, density fill, merge, final report | not reached | 11, 10, 6, 43 |
| the bench in all (run.sh's cpu_seconds) | not reached; at least 37 (estimate) | 2024 s = 33.7 minutes |

"At least 37" for the run before: its steps to the router's stop (35.4 minutes), with the finish
steps of the run after (1.2 minutes) and no more of the router; its passes 2 to 5 (70, 59, 1, 1,
then 0 violations in the runs of commit 8ca950f) would add some minutes more. Those runs took 24.4
to 24.9 minutes in all under the load of their day; the router alone costs about twice as much
under today's.

The rows, like for like (the bench's figures from the routed layout and its extraction, flow/sta.tcl
at each Liberty with the 5 % derate; before: the runs of commit 8ca950f, three identical runs):

| figure | before | after | row |
|---|---|---|---|
| setup_slack_slow_ns | 0.6599 | 0.6487 | met (at least 0) |
| hold_slack_slow_ns | 0.0517 | 0.0513 | met (at least 0) |
| setup_slack_fast_ns | 1.1752 | 1.1711 | met (at least 0) |
| hold_slack_fast_ns | 0.0228 | 0.0224 | met (at least 0) |
| derate_pct | 5.00 | 5.00 | met (at least 5) |
| ref_period_ns | 3.3330 | 3.3330 | met (at most 3.3334) |
| div_period_ns | 1.6660 | 1.6660 | met (at most 1.6667) |
| route_violations | 0 | 0 | met (at most 0) |

The slacks move by 0.4 to 11 ps: a design change of the layout (smaller die, padded cells, routing
on M2 to M5), not of the logic. Worst setup at both corners is still the div8 counter's top bit
(u_count.bin8[15]); worst hold at both corners is still a clk_ref synchroniser stage of the Gray
word, now bit 14 (u_count.u_sync.q[14]) instead of bit 0. After the flow: 618 um2 of cells, 60 %
of the core (before 621 um2, 44 %); 14,650 um of routed wire (M2 4133, M3 6973, M4 3233, M5 309;
before, after pass 1: 14,471, M2 5107, M4 1954). The final report's power-grid analysis: worst IR
drop 0.70 mV on VDD and 0.79 mV on VSS at the slow corner's 0.63 V (the run before did not reach it).

Cost: 33.7 core-minutes against an estimated 42 (at least 37) for the run before under the same load:
the aim of about 10 is missed. What is left is the router's passes 0 and 1 (about 20 minutes):
pass 0 leaves some 900 violations spread over every worker of the die, so pass 1 reroutes them all.

## The small benches' own cost line
Since commit d011ef3 benches/logic.py, monitor.py, band_check.py and tail_dac_check.py print
`cpu_minutes = N` (benches/cpu_cost.py: the CPU time, user and system, of the bench's process and
of every process it started and waited for), and benches/reset.sh prints the same from bash's
`times` (itself and its children). A figure under that name is judged only where a row names it:
`signoff sim signoff/ilcm.toml logic --corner tt -j 1 --out build/signoff-logic` printed it beside
the case figures and judged logic_bench and logic_cases as before (met). Runs on 2026-12-20, each
held to one core (taskset), benches of commit d011ef3:

| bench | cpu_minutes | wall |
|---|---|---|
| logic (through the sign-off command; Verilator build and 13 cases) | 1.674 | 103 s |
| monitor (`python3 benches/monitor.py`, 39 points) | 1.020 | 61 s |
| reset (`bash benches/reset.sh`) | 0.002 | 0.1 s |
| tail_dac_check (`python3 benches/tail_dac_check.py`) | 0.005 | 0.3 s |
| band_check (`python3 benches/band_check.py`, the ring bench at tt for two bands) | 2.149 | 129 s |

tests/test_flow_cost.py holds the cost line to known amounts of CPU spent in the process and in a
child, and runs reset.sh.

## What was not done
- Each step's start-up (8 to 9 s: both corners' Liberty read again by every step; about 3 of the
  33.7 minutes over 19 steps) was not reduced: reading the ten Liberty files took 8.2 s in one
  openroad session, and 8.5 s from uncompressed copies (parsing, not decompression, costs).
- The router's own schedule (worker size, passes) was not changed: `detailed_route -single_step_dr`
  and `drt::step_dr` could run another schedule, but the source calls them a development aid.
- No run on an idle machine: every figure here comes from a machine at a load of about 7 on 8
  cores, where the router runs about twice as slow as in the runs of that note.

## Three threads: the same layout in a third of the wall time (2026-12-21)
The flow is the last job the sign-off queues (the order of the specification's rows) and ran on one
core while cores stood idle at the run's end (it started about 67 minutes into the CI-style run of
commit 0b38ea8 and took 28.8 core-minutes). Run: `FLOW_CORES=3 FLOW_OUT=build/flow3 python3
benches/flow.py` (the tree of commit 89c5f7c, this machine carrying 6 to 8 other runs): 539 s of
wall time, 17.4 core-minutes (1041 s, every thread summed); the figures as in every earlier run
(setup 0.6487 / 1.1711 ns, hold 0.0513 / 0.0224 ns slow / fast, 0 violations, 0.798 / 1.27 mW), and
its 6_final.def byte for byte the DEF of the 1-thread CI-style run of commit c06bf94 (SHA-256
61b37728..., the one that docs/plots/logic_layout.png carries). The detailed router's result does not
depend on its thread count here. Taken: flow/run.sh runs the flow on FLOW_CORES threads, default 3
(nproc where fewer), every step at nice 10 so that the threads beyond the first take idle cores only;
report.txt records num_cores.

## One thread under the sign-off (2026-12-22)
Seen: in the CI-style run of commit 20e4907 the flow's report said NUM_CORES=1 (1384 s of flow, 1396 s
with the timing; the detailed route 983 s), and it was the last job the sign-off started, about 74
minutes in. Cause: the sign-off sets OMP_NUM_THREADS=1 in every job's environment, and coreutils'
nproc honours it, so run.sh's `nproc` gave 1 and the three threads above never ran there.
Fix: run.sh counts the cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset (the same default of
three, at nice 10). Run: `OMP_NUM_THREADS=1 FLOW_OUT=... python3 benches/flow.py` on this tree, beside
three ngspice runs: NUM_CORES=3, 788 s of wall time (the route 418 s), 25.6 core-minutes, the same
slacks, derate, clock periods, violations and power as the CI-style run, and its 6_final.def byte for
byte that run's (SHA-256 1b6ac14b...).

## Six threads (2026-12-22)
The flow is still the last job the sign-off starts (about 66 to 74 minutes in), when the other jobs
leave some cores idle. Run: `FLOW_CORES=6 OMP_NUM_THREADS=1 FLOW_OUT=... python3 benches/flow.py` on
the tree of commit ca9b553, alone on the machine: NUM_CORES=6, 273 s of wall time (the detailed route
124 s), 11.6 core-minutes; setup 0.6761 / 1.1854 ns and hold 0.0512 / 0.0222 ns slow / fast (the
logic of the hand-over, as in the CI-style run of commit cfc4a29), and its 6_final.def byte for byte
the 3-thread run's above (SHA-256 1b6ac14b...). Taken: the default is six threads (nproc where
fewer), still at nice 10, so on a machine whose cores are all busy it takes no more than before.
